* threshold parked 0.6 V above the reference: the comparator loads AOUT but never toggles
Vth VTH MID 0.6
