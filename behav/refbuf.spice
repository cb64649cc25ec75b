* Reference receiver, a buffer with a fixed edge
.subckt refbuf_behav in out vdd vss

* input pin
Cin in vss 3f

* switching point at half the supply
Bswitch level vss V = v(vdd,vss)*0.5*(1 + tanh((v(in,vss) - 0.5*v(vdd,vss))/0.02))
Rlevel level edge 1k
Cedge edge vss 10f

* output stage
Bdrive drive vss V = v(edge,vss)
Rdrive drive out 100
.ends
