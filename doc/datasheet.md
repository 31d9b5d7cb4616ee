# Andelo sense channel datasheet

Andelo is the cardiac sense channel of an implantable rhythm-management chip, on IHP SG13G2 with
sg13_hv MOS, cap_cmim and rhigh. It amplifies and band-limits the electrode signal between ELECP
and ELECN and puts out one logic pulse on DET for every heartbeat whose peak crosses the threshold.
DET marks beats that are positive at ELECP against ELECN. A beat of the other sign reaches AOUT
only with its later lobe, so at tt beats of -300 uV (high range) and -1.2 mV (low range) peaked
13.7 to 14.2 mV above VREF, against the 14 mV threshold, and gave no pulse. Larger beats of that
sign were not simulated. A static RANGE pin sets the gain to 200 V/V (high range, for events from
200 uV) or 50 V/V (low range, for events up to 8 mV). The channel runs from 2.7 to 3.3 V and draws
0.86 uA (high range) or 0.98 uA (low range) at 3.0 V and 27 C, IBIAS included (rows idd_hi and
idd_lo). The current follows the PTAT bias, so at 70 C the low range draws 1.12 to 1.13 uA at
ss_hot, ff_hot and ff 2.7 V. The figures for beats of the other sign and at 70 C come from
transistor-level runs outside CI (transients and operating points) on the circuit of commit
fba8a56, schematic with the extracted filter core.

## Block diagram

```
          rhigh      gain_in           bpf (Gm-C biquad)            amp                         cmp
ELECP --[100k]--+-> 5 narrow units -> gm1 -> C1 (BP) -> gm4 -> C2   A: 5 in : 1 load (hi)       2-stage, trips
ELECN --[100k]--+   1 load, x5       gm3 damps, gm2 feeds back      or 4 loads (lo), servo A    at VTH, releases
                                     120 Hz, Q 0.91                 B: 8 wide in : 1, servo B   below it --> DET
                                                                    --> AOUT
IBIAS (20 nA PTAT) --> bias tree --> one reference current per block, 20 pA for the servos
RANGE --> inverter (in cmp) --> switches three of stage A's load slices
```

Every transconductor is the same Krummenacher OTA with a symmetric diffuser (`ota_k`), in a
narrow sizing (weak inversion, for nodes that swing at most 50 mV) and a wide one (stage B, whose
output swings 400 mV). Gains are ratios of unit counts, so they hold over process and temperature.
The input stage gains 5 V/V ahead of the filter, so the filter's noise is divided down. The
bandpass is a Gm-C biquad centred near 120 Hz with Q near 0.91. It has no DC gain, so the
electrode's and the input stage's offsets stop there. Each amplifier stage has a 5 Hz DC servo
that integrates its output against VREF, so the filter's offset is never multiplied and AOUT rests
at VREF plus servo B's offset. The comparator trips when AOUT rises through VTH and releases 5 to
9 mV below it.

A beat's peak at AOUT is 0.42 to 0.47 of the midband gain times its peak at the electrode, for
rise times of 3 and 2 ms. With VTH 14 mV above VREF, a 300 uV beat in the high range reaches 25 to
28 mV at AOUT and is detected, while a quarter beat (75 uV) reaches about 7 mV and is not. The
input-referred threshold is therefore about 150 uV in the high range and 600 uV in the low range.

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 2.7 to 3.3 V |
| VSS | supply | ground and substrate |
| ELECP | input | electrode tip, returned to VREF through half the source resistance. Beats are detected when positive here against ELECN |
| ELECN | input | electrode ring, returned to VREF through half the source resistance |
| VREF | input | mid-supply reference (VDD/2 through 10 kOhm), drives gates and capacitor plates only |
| IBIAS | input | PTAT bias current drawn out of the pin, 20 nA at 27 C |
| VTH | input | comparator threshold, VREF + 14 mV |
| RANGE | input | static logic level: high selects 200 V/V, low 50 V/V |
| AOUT | output | amplified signal about VREF, the comparator's input |
| DET | output | one pulse per detected beat, VDD logic |

## Operating conditions

| parameter | value |
|---|---|
| supply VDD | 2.7 to 3.3 V |
| temperature | 0 to 70 C |
| bias current IBIAS | 20 nA at 27 C, proportional to absolute temperature (18.2 nA at 0 C, 22.87 nA at 70 C) |
| threshold VTH | VREF + 14 mV |
| electrode source resistance | 20 kOhm, split between ELECP and ELECN |
| load on AOUT | at most 0.5 pF |
| load on DET | 100 fF |
| supply ramp at power-up | 100 us |

The corners are tt (mos_tt, 3.0 V, 27 C), ss_cold (mos_ss, 2.7 V, 0 C), ss_hot (mos_ss, 2.7 V,
70 C) and ff_hot (mos_ff, 3.3 V, 70 C). The resistors, capacitors and HBTs sit at their wcs corner
with mos_ss and at bcs with mos_ff. Corners outside this set are run once a block by `make
crossings`, and their results are in the README (Crossings).

DET is valid from 300 ms after VDD reaches its level, at power-up and after any interruption of
the supply. Before that it pulses without a beat, three times in the first 3.5 ms in every
detection run of Electrical characteristics. Transients of the whole channel outside CI (circuit
of commit fba8a56, schematic with the extracted filter core), with no signal at the electrode and
the conditions above, gave these pulses:

- 2 or 3 in the first milliseconds from the 100 us ramp, at every corner in both ranges, and 2
  to 4 from a 10 us or a 20 ms ramp
- 2 (tt) or 4 (ss_hot) more within 15 ms of the supply's return after a 2 ms drop to 0 V
- one more, 10 to 41 ms into the power-up, in 11 of 24 mismatch samples (tt, high range, 100 us
  ramp), while AOUT overshoots VREF by up to 36 mV

No run gave a pulse without a beat from 300 ms on.

## Electrical characteristics

Each row is a row of the sign-off configuration, with its limit from the specification or from
the project where the row is the project's own. The margin is the distance to the nearer limit,
negative where the limit is missed, and the first table gives it at the row's worst corner. The
netlist column says what was simulated. signoff labels every value of a configuration of kind
models "schematic", so the generator adds "bpf_core extracted" where the bench's own netlist in
the run folder took the filter core from its extracted layout. The tables are generated from the
run's spec/values.csv by `make tables`, together with the README's results table. Every figure
is the transistors' except model_gain, which compares the model with the transistor chain at the
same corner.

<!-- generated by tools/tables.py: characteristics; edit the generator or rerun it, not this table -->
Figures of .ci/run on a clean clone of commit fba8a56 (2026-12-24).

| row | what | limit | margin (worst corner) | status |
|---|---|---|---|---|
| gain_hi (V/V) | midband gain at 120 Hz, high range, ELECP-ELECN to AOUT, transistors | 170 to 230 | 24.55 (ss_hot) | met |
| gain_lo (V/V) | midband gain at 120 Hz, low range, transistors | 42.5 to 57.5 | 6.41 (ss_hot) | met |
| f_lo (Hz) | lower -3 dB corner of the biquad bandpass, loaded by the amplifier | 55 to 85 | 3.788 (ff_hot) | met |
| f_hi (Hz) | upper -3 dB corner of the biquad bandpass, loaded by the amplifier | 165 to 245 | 15.77 (ff_hot) | met |
| thd_hi (%) | THD at AOUT, 120 Hz sine of 2 mV peak at the electrode, high range, transistors | at most 1 | 0.6882 (ss_cold) | met |
| thd_lo (%) | THD at AOUT, 120 Hz sine of 8 mV peak at the electrode, low range, transistors | at most 1 | 0.6701 (ss_cold) | met |
| thd_hi_stretch (%) | stretch: THD of at most 0.3%, high range | at most 0.3 | -0.01178 (ss_cold) | missed at ss_cold (stretch) |
| thd_lo_stretch (%) | stretch: THD of at most 0.3%, low range | at most 0.3 | -0.02985 (ss_cold) | missed at ss_cold (stretch) |
| noise (uVrms) | input-referred noise integrated over 70 to 200 Hz, .noise, high range; every corner, so the worst holds | at most 20 | 11.97 (ff_hot) | met |
| det_hi_pulses | 6 beats of 300 uV peak (2 to 3 ms rise, 13 ms fall, 250 ms apart) through rsrc, high range | 6 | 0 (every corner) | met |
| det_hi_latency (ms) | longest onset-to-detection time of those 6 beats, high range | at most 8 | 5.144 (ss_cold) | met |
| det_hi_quarter | 6 beats of 75 uV peak give no pulse, high range | 0 | 0 (every corner) | met |
| det_lo_pulses | 6 beats of 1.2 mV peak, low range | 6 | 0 (every corner) | met |
| det_lo_latency (ms) | longest onset-to-detection time of those 6 beats, low range | at most 8 | 5.353 (ss_cold) | met |
| det_lo_quarter | 6 beats of 300 uV peak give no pulse, low range | 0 | 0 (every corner) | met |
| det_noisy_pulses | high range: 6 beats of 300 uV then 6 of 75 uV with injected noise give exactly 6 pulses | 6 | 0 | met |
| det_noisy_latency (ms) | longest onset-to-detection time of the 300 uV beats, with noise | at most 8 | 5.357 | met |
| thr_spread (uV) | input-referred detection threshold, high range, untrimmed: sigma of 20 uV is 60 uV at 3 sigma | at most 20 | 8.924 | met |
| idd_hi (uA) | quiet supply current from a transient, IBIAS included, high range | at most 2 | 1.143 | met |
| idd_lo (uA) | quiet supply current from a transient, IBIAS included, low range | at most 2 | 1.02 | met |
| idd_hi_stretch (uA) | stretch: at most 1 uA, high range | at most 1 | 0.1432 | met (stretch) |
| idd_lo_stretch (uA) | stretch: at most 1 uA, low range | at most 1 | 0.02024 | met (stretch) |
| stability (deg) | smallest phase margin over the channel's feedback loops: each gain stage's load loop and each DC servo loop, both ranges | at least 60 | 4.34 (ff_hot) | met |
| startup (ms) | from a 100 us supply ramp with IBIAS on: time until AOUT stays within 2 mV of its quiet level | at most 300 | 112.2 (ss_hot) | met |
| model_gain (dB) | model's midband gain at 120 Hz against the transistors at the same corner, worse of the two ranges (absolute) | at most 0.5 | 0.4169 (ff_hot) | met |
| det_lo_largest | 6 beats of 8 mV, the largest event, low range, give exactly 6 pulses | 6 | 0 (every corner) | met |
| aout_noise (mVrms) | noise at AOUT over 0.1 Hz to 10 kHz, high range, so that the 14 mV threshold stays 6 sigma from rest | at most 2.3 | 0.3413 (ff_hot) | met |
| mc_confirm | each sample's beat at 1.1 times its threshold is detected and one at 0.9 times is not | at least 1 | 0 | met |
| bias_ratio (%) | worst error of the bias tree's six outputs against their shares of IBIAS (gain_in and amp 0.75, bpf 0.35, cmp 1, servos 1/1000), each into its block's diode | at most 5 | 1.856 (ff_hot) | met |
| bias_current (nA) | supply current of the bias tree itself, IBIAS included | at most 60 | 24.2 (ff_hot) | met |
| det_hi_smallest_pulses | 6 beats of 200 uV, the smallest high-range event, give exactly 6 pulses | 6 | 0 (every corner) | met |
| det_hi_smallest_latency (ms) | longest onset-to-detection time of those 6 beats of 200 uV | at most 8 | 4.405 (ss_cold) | met |
| cmp_dynamic_trip (mV) | trip for a triangle rising and falling in 2 ms, about 1 ms above VTH, against the slow-ramp trip | at most 1.5 | 0.3672 (ss_cold) | met |
| cmp_hysteresis (mV) | slow-ramp trip minus release; the trip stays at VTH and the release sits below it | 5 to 9 | 1.023 (ss_cold) | met |
| amp_shift_hi (mV) | AOUT's mean under a 400 mV sine at 120 Hz against its rest, amplifier alone, high range | -5 to 5 | 1.398 (ff_hot) | met |
| amp_shift_lo (mV) | AOUT's mean under a 400 mV sine at 120 Hz against its rest, amplifier alone, low range | -5 to 5 | 1.521 (ff_hot) | met |

### tt: mos_tt, 3 V, 27 C, typical passives

| row | value | margin | netlist |
|---|---|---|---|
| gain_hi (V/V) | 201.6 | 28.38 | schematic, bpf_core extracted |
| gain_lo (V/V) | 50.34 | 7.156 | schematic, bpf_core extracted |
| f_lo (Hz) | 72.51 | 12.49 | schematic, bpf_core extracted |
| f_hi (Hz) | 205.7 | 39.3 | schematic, bpf_core extracted |
| thd_hi (%) | 0.2705 | 0.7295 | schematic, bpf_core extracted |
| thd_lo (%) | 0.2642 | 0.7358 | schematic, bpf_core extracted |
| thd_hi_stretch (%) | 0.2705 | 0.0295 | schematic, bpf_core extracted |
| thd_lo_stretch (%) | 0.2642 | 0.03575 | schematic, bpf_core extracted |
| noise (uVrms) | 7.4 | 12.6 | schematic, bpf_core extracted |
| det_hi_pulses | 6 | 0 | schematic, bpf_core extracted |
| det_hi_latency (ms) | 2.702 | 5.298 | schematic, bpf_core extracted |
| det_hi_quarter | 0 | 0 | schematic, bpf_core extracted |
| det_lo_pulses | 6 | 0 | schematic, bpf_core extracted |
| det_lo_latency (ms) | 2.509 | 5.491 | schematic, bpf_core extracted |
| det_lo_quarter | 0 | 0 | schematic, bpf_core extracted |
| det_noisy_pulses | 6 | 0 | schematic, bpf_core extracted |
| det_noisy_latency (ms) | 2.643 | 5.357 | schematic, bpf_core extracted |
| thr_spread (uV) | 11.08 (sigma of 30 samples) | 8.924 | schematic, bpf_core extracted |
| idd_hi (uA) | 0.8568 | 1.143 | schematic, bpf_core extracted |
| idd_lo (uA) | 0.9798 | 1.02 | schematic, bpf_core extracted |
| idd_hi_stretch (uA) | 0.8568 | 0.1432 | schematic, bpf_core extracted |
| idd_lo_stretch (uA) | 0.9798 | 0.02024 | schematic, bpf_core extracted |
| stability (deg) | 66.07 | 6.07 | schematic, bpf_core extracted |
| startup (ms) | 174.4 | 125.6 | schematic, bpf_core extracted |
| model_gain (dB) | 0.08056 | 0.4194 | model against schematic, bpf_core extracted |
| det_lo_largest | 6 | 0 | schematic, bpf_core extracted |
| aout_noise (mVrms) | 1.75 | 0.5504 | schematic, bpf_core extracted |
| mc_confirm | 1 (each of 30 samples) | 0 | schematic, bpf_core extracted |
| bias_ratio (%) | 1.613 | 3.387 | schematic |
| bias_current (nA) | 31.29 | 28.71 | schematic |
| det_hi_smallest_pulses | 6 | 0 | schematic, bpf_core extracted |
| det_hi_smallest_latency (ms) | 3.454 | 4.546 | schematic, bpf_core extracted |
| cmp_dynamic_trip (mV) | 0.9141 | 0.5859 | schematic |
| cmp_hysteresis (mV) | 6.372 | 1.372 | schematic |
| amp_shift_hi (mV) | 1.226 | 3.774 | schematic |
| amp_shift_lo (mV) | 0.4397 | 4.56 | schematic |

### ss_cold: mos_ss, 2.7 V, 0 C, wcs passives

| row | value | margin | netlist |
|---|---|---|---|
| gain_hi (V/V) | 195.9 | 25.92 | schematic, bpf_core extracted |
| gain_lo (V/V) | 49.2 | 6.702 | schematic, bpf_core extracted |
| f_lo (Hz) | 65.34 | 10.34 | schematic, bpf_core extracted |
| f_hi (Hz) | 186.1 | 21.07 | schematic, bpf_core extracted |
| thd_hi (%) | 0.3118 | 0.6882 | schematic, bpf_core extracted |
| thd_lo (%) | 0.3299 | 0.6701 | schematic, bpf_core extracted |
| thd_hi_stretch (%) | 0.3118 | -0.01178 | schematic, bpf_core extracted |
| thd_lo_stretch (%) | 0.3299 | -0.02985 | schematic, bpf_core extracted |
| noise (uVrms) | 7.003 | 13 | schematic, bpf_core extracted |
| det_hi_pulses | 6 | 0 | schematic, bpf_core extracted |
| det_hi_latency (ms) | 2.856 | 5.144 | schematic, bpf_core extracted |
| det_hi_quarter | 0 | 0 | schematic, bpf_core extracted |
| det_lo_pulses | 6 | 0 | schematic, bpf_core extracted |
| det_lo_latency (ms) | 2.647 | 5.353 | schematic, bpf_core extracted |
| det_lo_quarter | 0 | 0 | schematic, bpf_core extracted |
| stability (deg) | 68.76 | 8.76 | schematic, bpf_core extracted |
| startup (ms) | 173.4 | 126.6 | schematic, bpf_core extracted |
| model_gain (dB) | 0.07426 | 0.4257 | model against schematic, bpf_core extracted |
| det_lo_largest | 6 | 0 | schematic, bpf_core extracted |
| aout_noise (mVrms) | 1.605 | 0.6952 | schematic, bpf_core extracted |
| bias_ratio (%) | 1.086 | 3.914 | schematic |
| bias_current (nA) | 28.47 | 31.53 | schematic |
| det_hi_smallest_pulses | 6 | 0 | schematic, bpf_core extracted |
| det_hi_smallest_latency (ms) | 3.595 | 4.405 | schematic, bpf_core extracted |
| cmp_dynamic_trip (mV) | 1.133 | 0.3672 | schematic |
| cmp_hysteresis (mV) | 6.023 | 1.023 | schematic |
| amp_shift_hi (mV) | 1.384 | 3.616 | schematic |
| amp_shift_lo (mV) | 0.2893 | 4.711 | schematic |

### ss_hot: mos_ss, 2.7 V, 70 C, wcs passives

| row | value | margin | netlist |
|---|---|---|---|
| gain_hi (V/V) | 194.6 | 24.55 | schematic, bpf_core extracted |
| gain_lo (V/V) | 48.91 | 6.41 | schematic, bpf_core extracted |
| f_lo (Hz) | 64.85 | 9.846 | schematic, bpf_core extracted |
| f_hi (Hz) | 184.8 | 19.82 | schematic, bpf_core extracted |
| thd_hi (%) | 0.1784 | 0.8216 | schematic, bpf_core extracted |
| thd_lo (%) | 0.1908 | 0.8092 | schematic, bpf_core extracted |
| thd_hi_stretch (%) | 0.1784 | 0.1216 | schematic, bpf_core extracted |
| thd_lo_stretch (%) | 0.1908 | 0.1092 | schematic, bpf_core extracted |
| noise (uVrms) | 7.958 | 12.04 | schematic, bpf_core extracted |
| det_hi_pulses | 6 | 0 | schematic, bpf_core extracted |
| det_hi_latency (ms) | 2.809 | 5.191 | schematic, bpf_core extracted |
| det_hi_quarter | 0 | 0 | schematic, bpf_core extracted |
| det_lo_pulses | 6 | 0 | schematic, bpf_core extracted |
| det_lo_latency (ms) | 2.597 | 5.403 | schematic, bpf_core extracted |
| det_lo_quarter | 0 | 0 | schematic, bpf_core extracted |
| stability (deg) | 67.94 | 7.94 | schematic, bpf_core extracted |
| startup (ms) | 187.8 | 112.2 | schematic, bpf_core extracted |
| model_gain (dB) | 0.06799 | 0.432 | model against schematic, bpf_core extracted |
| det_lo_largest | 6 | 0 | schematic, bpf_core extracted |
| aout_noise (mVrms) | 1.815 | 0.485 | schematic, bpf_core extracted |
| bias_ratio (%) | 1.492 | 3.508 | schematic |
| bias_current (nA) | 35.78 | 24.22 | schematic |
| det_hi_smallest_pulses | 6 | 0 | schematic, bpf_core extracted |
| det_hi_smallest_latency (ms) | 3.521 | 4.479 | schematic, bpf_core extracted |
| cmp_dynamic_trip (mV) | 0.8906 | 0.6094 | schematic |
| cmp_hysteresis (mV) | 7.435 | 1.565 | schematic |
| amp_shift_hi (mV) | 2.625 | 2.375 | schematic |
| amp_shift_lo (mV) | 1.979 | 3.021 | schematic |

### ff_hot: mos_ff, 3.3 V, 70 C, bcs passives

| row | value | margin | netlist |
|---|---|---|---|
| gain_hi (V/V) | 199.9 | 29.91 | schematic, bpf_core extracted |
| gain_lo (V/V) | 49.53 | 7.025 | schematic, bpf_core extracted |
| f_lo (Hz) | 81.21 | 3.788 | schematic, bpf_core extracted |
| f_hi (Hz) | 229.2 | 15.77 | schematic, bpf_core extracted |
| thd_hi (%) | 0.2128 | 0.7872 | schematic, bpf_core extracted |
| thd_lo (%) | 0.1945 | 0.8055 | schematic, bpf_core extracted |
| thd_hi_stretch (%) | 0.2128 | 0.08719 | schematic, bpf_core extracted |
| thd_lo_stretch (%) | 0.1945 | 0.1055 | schematic, bpf_core extracted |
| noise (uVrms) | 8.033 | 11.97 | schematic, bpf_core extracted |
| det_hi_pulses | 6 | 0 | schematic, bpf_core extracted |
| det_hi_latency (ms) | 2.486 | 5.514 | schematic, bpf_core extracted |
| det_hi_quarter | 0 | 0 | schematic, bpf_core extracted |
| det_lo_pulses | 6 | 0 | schematic, bpf_core extracted |
| det_lo_latency (ms) | 2.326 | 5.674 | schematic, bpf_core extracted |
| det_lo_quarter | 0 | 0 | schematic, bpf_core extracted |
| stability (deg) | 64.34 | 4.34 | schematic, bpf_core extracted |
| startup (ms) | 164.8 | 135.2 | schematic, bpf_core extracted |
| model_gain (dB) | 0.08312 | 0.4169 | model against schematic, bpf_core extracted |
| det_lo_largest | 6 | 0 | schematic, bpf_core extracted |
| aout_noise (mVrms) | 1.959 | 0.3413 | schematic, bpf_core extracted |
| bias_ratio (%) | 3.144 | 1.856 | schematic |
| bias_current (nA) | 35.8 | 24.2 | schematic |
| det_hi_smallest_pulses | 6 | 0 | schematic, bpf_core extracted |
| det_hi_smallest_latency (ms) | 3.223 | 4.777 | schematic, bpf_core extracted |
| cmp_dynamic_trip (mV) | 0.5625 | 0.9375 | schematic |
| cmp_hysteresis (mV) | 6.926 | 1.926 | schematic |
| amp_shift_hi (mV) | 3.602 | 1.398 | schematic |
| amp_shift_lo (mV) | 3.479 | 1.521 | schematic |
<!-- end of the table generated by tools/tables.py -->

## Typical curves

`make datasheet` draws the curves from the benches' run folders under build/signoff, from the same
sign-off run as the tables above.

![input-referred noise density](noise.png)

The input-referred noise density of the whole channel in the high range at each corner, from the
noise bench's .noise run (schematic with the extracted filter core). The shaded band, 70 to
200 Hz, is the one the noise row integrates. Outside the passband the input-referred density
rises because the gain falls.

![gain and phase against frequency](gain_phase.png)

The chain's gain and phase from ELECP-ELECN to AOUT in both ranges at tt: the transistor-level .ac
of the model bench (schematic with the extracted filter core, from a settled operating point) and
the model's transfer function beside it. The model's midband gain sits 0.07 to 0.08 dB under the
transistors at every corner (row model_gain), and its -3 dB corners within 0.4 Hz (lower) and 1.2 Hz
(upper) of the transistors' at tt (model bench of the same run).

![THD against amplitude](thd.png)

THD at AOUT for a 120 Hz sine at tt. The curves are the model's, whose only distortion is stage B's
load curve (the wide unit's DC transfer from the model bench). The two points are the
transistor-level THD decks at 2 mV (high range) and 8 mV (low range), 0.27% and 0.26%. The model
reads about 0.08% there, a factor of three low, because it leaves out the distortion of stage A,
gain_in and servo B (pending list, model_thd). Both curves rise steeply where AOUT's 400 mV swing is
exceeded, above about 2.5 mV (high range) and 9 mV (low range).

![detection rate against amplitude](detection.png)

The fraction of beats detected exactly once against the beat's peak, from the model at tt (1000
beats an amplitude, seed 1, with the channel's noise, as `make datasheet` draws it), and the transistor-level detection benches
at every corner (6 beats each). Half the beats are detected near 150 uV in the high range and
600 uV in the low range in the model.

### Model records

`make model-records` runs `python -m andelo.model` at every corner in both ranges (5000 beats an
amplitude, seed 1) from the parameters of the model bench of the sign-off run on a clean clone of
commit fba8a56, and writes build/model/records.txt. The dynamic range is the span of amplitudes
detected exactly once in at least 99% of beats, from the sweep around the threshold up to the
largest event (2 mV in the high range, 8 mV in the low range).

| corner | high range | low range |
|---|---|---|
| tt | 198.5 uV to 2 mV, 20.1 dB | 682 uV to 8 mV, 21.4 dB |
| ss_cold | 190.5 uV to 2 mV, 20.4 dB | 659.2 uV to 8 mV, 21.7 dB |
| ss_hot | 192.9 uV to 2 mV, 20.3 dB | 656.8 uV to 8 mV, 21.7 dB |
| ff_hot | 206.6 uV to 1.931 mV, 19.4 dB | 707.6 uV to 8 mV, 21.1 dB |

In the model the high range's largest event, 2 mV, is detected exactly once in fewer than 99% of
beats at ff_hot, so the span ends at 1.93 mV there. The cause of the extra DET edges in
those beats has not been traced. No transistor-level bench drives 2 mV beats in the
high range, so this is a model record only. Its low end, 198.5 uV at tt, lies just under the
specification's smallest high-range event of 200 uV, which the transistor-level tb200_hi detects
in 6 of 6 beats at every corner.

`python3 tools/bench_model.py` times the model: 5000 beats of 300 uV at tt took 3.9 s on one
core.

## Layout

![bpf_core layout](layout.png)

The filter core (the biquad's four units and their tail diode) is drawn by a Magic script with the
kit's hv device generators, 438 by 212 um. The input pairs and diffusers are placed ABBA with a
dummy at each end, the mirrors are interdigitated, and each device sits in its own guard ring.
The filter capacitors and the other blocks are not drawn. `make layout pex` draws the core and
runs DRC, LVS, extraction and the filter bench on the extracted core at every corner, and
`make doc/layout.png` redraws the picture.
