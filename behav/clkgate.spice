* Clock of the divider's last stage: in inverted with a fixed edge, held high while restart is high
.subckt clkgate_behav in restart out vdd vss

* input pins
Cin in vss 3f
Crestart restart vss 1f

* switching points at half the supply: out = not (in and not restart)
Bswitch level vss V = v(vdd,vss)*(1 - 0.5*(1 + tanh((v(in,vss) - 0.5*v(vdd,vss))/0.02))
+ *0.5*(1 - tanh((v(restart,vss) - 0.5*v(vdd,vss))/0.02)))
Rlevel level edge 1k
Cedge edge vss 10f

* output stage
Bdrive drive vss V = v(edge,vss)
Rdrive drive out 100
.ends
