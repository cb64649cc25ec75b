* Current-steering charge pump, a code-scaled current with its compliance at vctrl
.subckt cp_behav up upb dn dnb vctrl icp0 icp1 icp2 icp3 fallback ibias vdd vss
+ nominal=0.42m mismatch=0 headroom=0.15 knee=0.04

* input pins and bias diode
Cup up vss 3f
Cupb upb vss 3f
Cdn dn vss 3f
Cdnb dnb vss 3f
Cvctrl vctrl vss 20f
Bdiode ibias vss I = 1.25m*pow(max(v(ibias,vss) - 0.35, 0), 2)
Rleak ibias vss 100meg

* pump unit from the code, the mode and the bias current, in amperes as volts
Bcode code vss V = 0.5*(1 + tanh(40*(v(icp0,vss)/v(vdd,vss) - 0.5))) + 1*(1 + tanh(40*(v(icp1,vss)/v(vdd,vss) - 0.5)))
+ + 2*(1 + tanh(40*(v(icp2,vss)/v(vdd,vss) - 0.5))) + 4*(1 + tanh(40*(v(icp3,vss)/v(vdd,vss) - 0.5)))
Bunit unit vss V = nominal/8*v(code,vss)*(1 - 7/8*0.5*(1 + tanh(40*(v(fallback,vss)/v(vdd,vss) - 0.5))))
+ * 1.25m*pow(max(v(ibias,vss) - 0.35, 0), 2)/50u

* switched sources into vctrl, each losing its current near its own rail
Bup vdd vctrl I = v(unit,vss)*(1 + mismatch/2)*0.5*(1 + tanh(v(up,upb)/0.1))
+ * 0.5*(1 + tanh((v(vdd,vctrl) - headroom)/knee))
Bdn vctrl vss I = v(unit,vss)*(1 - mismatch/2)*0.5*(1 + tanh(v(dn,dnb)/0.1))
+ * 0.5*(1 + tanh((v(vctrl,vss) - headroom)/knee))

* Both sources run all the time and are steered to a dump node while off.
Bsupply vdd vss I = 2*v(unit,vss)
.ends
