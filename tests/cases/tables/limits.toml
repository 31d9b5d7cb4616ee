# Two corners and five rows for the table maker's tests
[[corner]]
name = "tt"
process = "tt"
vdd = 3.0
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 2.7
temp = 0
res = "wcs"
cap = "wcs"

[[spec]]
name = "gain_hi"
figure = "ac.gain"
min = 170
max = 230
unit = "V/V"
about = "midband gain at 120 Hz"

[[spec]]
name = "noise"
figure = "noise.vn_uvrms"
max = 20
unit = "uVrms"
about = "input-referred noise over 70 to 200 Hz"

[[spec]]
name = "det_pulses"
figure = "tb.pulses"
min = 6
max = 6
about = "6 beats give exactly 6 pulses"

[[spec]]
name = "idd_hi"
figure = "idd.hi_ua"
max = 2.0
unit = "uA"
corners = ["tt"]
about = "quiet supply current"

[[spec]]
name = "model_gain"
figure = "model.gain_err_db"
max = 0.5
unit = "dB"
about = "model against transistors"

[[spec]]
name = "thr_spread"
figure = "mc.thr_uv"
samples = 3
statistic = "sigma"
max = 20
unit = "uV"
about = "threshold sigma"

[[spec]]
name = "mc_confirm"
figure = "mc.confirm"
samples = 3
min = 1
about = "each sample detects its 1.1 times beat"
