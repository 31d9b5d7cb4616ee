* bias tree bench: each reference into a block-style PMOS diode, and the tree's own supply current
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.param vdd=3.0 ibias=20n

.include ../cells/bias.spice

* supplies and the PTAT reference drawn out of IBIAS
VDD VDD 0 {vdd}
VB VDDB VDD 0
IB IBIAS 0 {ibias}

* block VB lines: two tail units in parallel, through a current meter
.subckt vbload PIN VDD
XL1 VB VB VDD VDD sg13_hv_pmos w=2u l=10u
XL2 VB VB VDD VDD sg13_hv_pmos w=2u l=10u
VM VB PIN 0
.ends vbload

XBIAS IBIAS IGAIN IBPF IAMP ICMP ISRVA ISRVB VDDB 0 bias
XLG IGAIN VDD vbload
XLF IBPF VDD vbload
XLA IAMP VDD vbload
XLC ICMP VDD vbload
XLSA ISRVA VDD vbload
XLSB ISRVB VDD vbload

.options method=gear reltol=1e-5 abstol=1e-16

.control
set num_threads=1
* settle from the operating point, then average over the last 50 ms
tran 1m 200m 0 1m
meas tran igain avg i(v.xlg.vm) from=150m to=200m
meas tran ibpf avg i(v.xlf.vm) from=150m to=200m
meas tran iamp avg i(v.xla.vm) from=150m to=200m
meas tran icmp avg i(v.xlc.vm) from=150m to=200m
meas tran isrva avg i(v.xlsa.vm) from=150m to=200m
meas tran isrvb avg i(v.xlsb.vm) from=150m to=200m
meas tran itree avg i(VB) from=150m to=200m
let bias_idd = -itree
echo bias_igain = $&igain
echo bias_ibpf = $&ibpf
echo bias_iamp = $&iamp
echo bias_icmp = $&icmp
echo bias_isrva = $&isrva
echo bias_isrvb = $&isrvb
echo bias_idd = $&bias_idd
.endc
.end
