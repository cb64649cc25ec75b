* Second-order loop filter with preset and the fallback compensation capacitor
.subckt lpf_behav vctrl preset fallback vdd vss r=30k c1=8p c2=0.1p compensation=0.21p

* filter
* The default c2 leaves room for the behavioural loads on vctrl (pump 20 fF, comparators 5 fF,
* segments 30 fF, compensation or segments 210 fF), which bring the total to 0.365 pF.
Rzero vctrl zero {r}
Cone zero vss {c1}
Ctwo vctrl vss {c2}

* preset switch to half the supply
Bpreset vctrl vss I = 0.5*(1 + tanh(40*(v(preset,vss)/v(vdd,vss) - 0.5)))*(v(vctrl,vss) - 0.5*v(vdd,vss))/1k

* compensation capacitor, in while fallback is low
Bswitch vctrl compensation I = (0.5*(1 - tanh(40*(v(fallback,vss)/v(vdd,vss) - 0.5)))*1m + 1p)*v(vctrl,compensation)
Ccompensation compensation vss {compensation}
.ends
