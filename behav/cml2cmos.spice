* CML to CMOS converter with a fixed edge
.subckt cml2cmos_behav inp inn out ibias vdd vss supply=0.8m

* input pins and bias diode
Cinp inp vss 4f
Cinn inn vss 4f
Bdiode ibias vss I = 1.25m*pow(max(v(ibias,vss) - 0.35, 0), 2)
Rleak ibias vss 100meg
Bsupply vdd vss I = supply*1.25m*pow(max(v(ibias,vss) - 0.35, 0), 2)/50u

* rail-to-rail decision
Bswitch level vss V = v(vdd,vss)*0.5*(1 + tanh(v(inp,inn)/0.03))
Rlevel level edge 1k
Cedge edge vss 8f

* output stage
Bdrive drive vss V = v(edge,vss)
Rdrive drive out 100
.ends
