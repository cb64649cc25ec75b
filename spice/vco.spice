* LC oscillator: core, switched bank with varactor segments, and the tank coil
.subckt vco outp outn vctrl band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3 seg4 seg5 seg6 fallback slew startup ib_vco
+ ib_bank vdd vss
Xcore outp outn ib_vco startup vdd vss vco_core
Xbank outp outn vctrl band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3 seg4 seg5 seg6 fallback slew startup ib_bank
+ vdd vss vco_bank
Xcoil outp outn vss coil
.ends vco
