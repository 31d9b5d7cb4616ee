* bias: each reference and servo current of the tree against its share of IBIAS
.include ../cells/bias.spice

* vdd and ibias come from the corner: run through signoff
VDD VDD 0 {vdd}
VTREE VDDT VDD 0
IB IBIAS 0 {ibias}

* each output into a diode like its block's, through a meter
.subckt refload PIN VDD
XL1 VB VB VDD VDD sg13_hv_pmos w=2u l=10u
XL2 VB VB VDD VDD sg13_hv_pmos w=2u l=10u
VM VB PIN 0
.ends refload

.subckt servoload PIN VDD
XL1 VB VB VDD VDD sg13_hv_pmos w=4u l=20u
VM VB PIN 0
.ends servoload

XBIAS IBIAS IGAIN IBPF IAMP ICMP ISRVA ISRVB VDDT 0 bias
XLG IGAIN VDD refload
XLF IBPF VDD refload
XLA IAMP VDD refload
XLC ICMP VDD refload
XLSA ISRVA VDD servoload
XLSB ISRVB VDD servoload

.options method=gear reltol=1e-5 abstol=1e-16

.control
set num_threads=1

* settle from the operating point, then average over the last 50 ms
tran 1m 200m 0 1m
meas tran vgain avg v(igain) from=150m to=200m
meas tran vsrvb avg v(isrvb) from=150m to=200m
meas tran igain avg i(v.xlg.vm) from=150m to=200m
meas tran ibpf avg i(v.xlf.vm) from=150m to=200m
meas tran iamp avg i(v.xla.vm) from=150m to=200m
meas tran icmp avg i(v.xlc.vm) from=150m to=200m
meas tran isrva avg i(v.xlsa.vm) from=150m to=200m
meas tran isrvb avg i(v.xlsb.vm) from=150m to=200m
meas tran itree avg i(vtree) from=150m to=200m

* currents, and each as a share of its planned fraction of IBIAS
let ib = @ib[dc]
let igain_na = igain*1e9
let ibpf_na = ibpf*1e9
let iamp_na = iamp*1e9
let icmp_na = icmp*1e9
let isrva_pa = isrva*1e12
let isrvb_pa = isrvb*1e12
let tree_na = -itree*1e9
let gain_of_plan = igain/(0.75*ib)
let bpf_of_plan = ibpf/(0.35*ib)
let amp_of_plan = iamp/(0.75*ib)
let cmp_of_plan = icmp/(1.0*ib)
let srva_of_plan = isrva/(1e-3*ib)
let srvb_of_plan = isrvb/(1e-3*ib)
let ratios = vector(6)
let ratios[0] = gain_of_plan
let ratios[1] = bpf_of_plan
let ratios[2] = amp_of_plan
let ratios[3] = cmp_of_plan
let ratios[4] = srva_of_plan
let ratios[5] = srvb_of_plan
let ratio_error_pct = 100*vecmax(abs(ratios - 1))
let vb_headroom = v(vdd)[0] - vgain
let vsrv_headroom = v(vdd)[0] - vsrvb
echo igain_na = $&igain_na
echo ibpf_na = $&ibpf_na
echo iamp_na = $&iamp_na
echo icmp_na = $&icmp_na
echo isrva_pa = $&isrva_pa
echo isrvb_pa = $&isrvb_pa
echo tree_na = $&tree_na
echo gain_of_plan = $&gain_of_plan
echo bpf_of_plan = $&bpf_of_plan
echo amp_of_plan = $&amp_of_plan
echo cmp_of_plan = $&cmp_of_plan
echo srva_of_plan = $&srva_of_plan
echo srvb_of_plan = $&srvb_of_plan
echo ratio_error_pct = $&ratio_error_pct
echo vb_source_gate = $&vb_headroom
echo servo_source_gate = $&vsrv_headroom
.endc

* the run's time in the log, for CI's sum per bench
.control
rusage totalcputime
.endc
.end
