* CML output buffer, a differential pair into resistor loads
.subckt outbuf_behav inp inn outp outn ibias vdd vss tail=6m load=100

* input pins and bias diode
Cinp inp vss 10f
Cinn inn vss 10f
Bdiode ibias vss I = 1.25m*pow(max(v(ibias,vss) - 0.35, 0), 2)
Rleak ibias vss 100meg

* tail current split by the input, scaled by the bias current
Btailp outp vss I = tail*1.25m*pow(max(v(ibias,vss) - 0.35, 0), 2)/50u*0.5*(1 - tanh(v(inp,inn)/0.15))
Btailn outn vss I = tail*1.25m*pow(max(v(ibias,vss) - 0.35, 0), 2)/50u*0.5*(1 + tanh(v(inp,inn)/0.15))
Rloadp vdd outp {load}
Rloadn vdd outn {load}
.ends
