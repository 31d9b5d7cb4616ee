* threshold at VREF + dth
Vth VTH MID {dth}
