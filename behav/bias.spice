* Bias currents: 50 uA sources from the supply, two of them proportional to the supply
.subckt bias_behav ib_vco ib_cp ib_div ib_c2c ib_out ib_cmp ib_bank vdd vss reference=50u headroom=0.15 knee=0.03

* supply-referred outputs (vref_i), 50 uA at 1.2 V
Bvco vdd ib_vco I = reference*v(vdd,vss)/1.2*0.5*(1 + tanh((v(vdd,ib_vco) - headroom)/knee))
Bcp vdd ib_cp I = reference*v(vdd,vss)/1.2*0.5*(1 + tanh((v(vdd,ib_cp) - headroom)/knee))

* beta-multiplier outputs
Bdiv vdd ib_div I = reference*0.5*(1 + tanh((v(vdd,ib_div) - headroom)/knee))
Bc2c vdd ib_c2c I = reference*0.5*(1 + tanh((v(vdd,ib_c2c) - headroom)/knee))
Bout vdd ib_out I = reference*0.5*(1 + tanh((v(vdd,ib_out) - headroom)/knee))
Bcmp vdd ib_cmp I = reference*0.5*(1 + tanh((v(vdd,ib_cmp) - headroom)/knee))
Bbank vdd ib_bank I = reference*0.5*(1 + tanh((v(vdd,ib_bank) - headroom)/knee))
.ends
