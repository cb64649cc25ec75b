* Differential tank coil
* The kit has no inductor model, so this pi network stands in for the drawn coil.
* 0.85 nH: the drawn bank adds about 11% of tank capacitance at the top band (doc/notes, bank layout coupling)
.subckt coil outp outn vss
.param inductance=0.85n shunt=20f substrate=150
L1 outp mid {inductance}
R1 mid outn {6.2832*6e9*inductance/coil_q}

* Oxide and substrate under each end
C1 outp subp {shunt}
R2 subp vss {substrate}
C2 outn subn {shunt}
R3 subn vss {substrate}
.ends coil
