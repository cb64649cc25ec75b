* Window comparators on a filtered copy of vctrl, with hysteresis
.subckt vcomp_behav vctrl vc_hi vc_lo ibias vdd vss high=0.65 low=0.35 hysteresis=10m

* bias diode
Bdiode ibias vss I = 1.25m*pow(max(v(ibias,vss) - 0.35, 0), 2)
Rleak ibias vss 100meg

* filtered copy of vctrl
* The copy is taken by a controlled source, so the comparators put only the pin capacitance on vctrl.
Cvctrl vctrl vss 5f
Bcopy copy vss V = v(vctrl,vss)
Rcopy copy filtered 100k
Cfiltered filtered vss 0.5p

* thresholds as fractions of the supply
* Each state moves its own threshold by half the hysteresis, which gives the hysteresis loop.
Bhigh high_target vss V = 0.5*(1 + tanh((v(filtered,vss) - high*v(vdd,vss) + hysteresis*(v(high_state) - 0.5))/2m))
Rhigh high_target high_state 1k
Chigh high_state vss 100f
Blow low_target vss V = 0.5*(1 + tanh((low*v(vdd,vss) - v(filtered,vss) + hysteresis*(v(low_state) - 0.5))/2m))
Rlow low_target low_state 1k
Clow low_state vss 100f

* outputs
Bvc_hi hi_drive vss V = v(vdd,vss)*v(high_state)
Bvc_lo lo_drive vss V = v(vdd,vss)*v(low_state)
Rvc_hi hi_drive vc_hi 100
Rvc_lo lo_drive vc_lo 100
.ends
