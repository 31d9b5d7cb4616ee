* Andelo channel fixture: supplies, reference, bias, threshold, electrode and loads.
* The deck sets range_level (1 high range, 0 low) and drives ESIG with a source Vsig from VREF.

* supply: DC for .op, .ac and .noise; a 100 us ramp in transients, which start from 0 V (uic)
Vdd VDD 0 DC {vdd} PWL(0 0 100u {vdd})

* mid-supply reference through 10 kOhm, decoupled on the board
Vmid MID 0 DC {vdd/2} PWL(0 0 100u {vdd/2})
Rref MID VREF 10k
Cref VREF 0 1n

* PTAT bias current drawn out of IBIAS, once the supply is up
Ibias IBIAS 0 DC {ibias} PWL(0 0 100u 0 200u {ibias})


* static RANGE pin, ramped with the supply
Vrange RANGE 0 DC {range_level*vdd} PWL(0 0 100u {range_level*vdd})

* electrode: the deck drives ESIG (Vsig, relative to VREF); both returned to VREF through rsrc/2
Rtip ESIG ELECP {rsrc/2}
Rring VREF ELECN {rsrc/2}

Xdut ELECP ELECN VREF IBIAS VTH RANGE AOUT DET VDD 0 andelo

* loads outside the IP
Caout AOUT 0 0.5p
Cdet DET 0 100f
