* Oscillator core: bias diode and supply current only, the oscillation is in vco_bank_behav
.subckt vco_core_behav outp outn ibias startup vdd vss tail=3m

* bias diode
Bdiode ibias vss I = 1.25m*pow(max(v(ibias,vss) - 0.35, 0), 2)
Rleak ibias vss 100meg

* tail current from the supply, scaled by the bias current
Btail vdd vss I = tail*1.25m*pow(max(v(ibias,vss) - 0.35, 0), 2)/50u
.ends
