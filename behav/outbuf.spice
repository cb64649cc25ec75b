* CML output buffer, a differential pair into resistor loads
.subckt outbuf_behav inp inn outp outn ibias vdd vss tail=6m load=100

* input pins and bias diode
* The pin capacitance is the transistor buffer's differential input load at 6 GHz, 53 fF a side, so that
* a transistor oscillator sees the same tank.
Cinp inp vss 53f
Cinn inn vss 53f
Bdiode ibias vss I = 1.25m*pow(max(v(ibias,vss) - 0.35, 0), 2)
Rleak ibias vss 100meg

* tail current split by the input, scaled by the bias current
Btailp outp vss I = tail*1.25m*pow(max(v(ibias,vss) - 0.35, 0), 2)/50u*0.5*(1 - tanh(v(inp,inn)/0.15))
Btailn outn vss I = tail*1.25m*pow(max(v(ibias,vss) - 0.35, 0), 2)/50u*0.5*(1 + tanh(v(inp,inn)/0.15))
Rloadp vdd outp {load}
Rloadn vdd outn {load}
.ends
