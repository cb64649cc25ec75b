* CML divide-by-2 on the rising differential input, a master-slave latch pair in analog form
.subckt div_cml_behav inp inn outp outn ibias vdd vss gain=3 settle=6p swing=0.4 tail=2m

* input pins and bias diode
* The pin capacitance is the transistor divider's differential input load at 6 GHz, 49 fF a side, so that
* a transistor oscillator sees the same tank.
Cinp inp vss 49f
Cinn inn vss 49f
Bdiode ibias vss I = 1.25m*pow(max(v(ibias,vss) - 0.35, 0), 2)
Rleak ibias vss 100meg

* tail current from the supply, scaled by the bias current
Btail vdd vss I = tail*1.25m*pow(max(v(ibias,vss) - 0.35, 0), 2)/50u

* clock weight, 1 while inp is above inn
Bclock clock vss V = 0.5*(1 + tanh(v(inp,inn)/0.03))

* latches
* Both states are pulled to -1 at time zero and released within a few picoseconds, so the
* divider never starts on the latch's balance point.
Bmaster master_target vss V = (1 - exp(-time/2p))*((1 - v(clock))*tanh(-gain*v(slave)) + v(clock)*tanh(gain*v(master))) - exp(-time/2p)
Rmaster master_target master 1k
Cmaster master vss {settle/1k}
Bslave slave_target vss V = (1 - exp(-time/2p))*(v(clock)*tanh(gain*v(master)) + (1 - v(clock))*tanh(gain*v(slave))) - exp(-time/2p)
Rslave slave_target slave 1k
Cslave slave vss {settle/1k}

* CML outputs below the supply
Bdrivep drivep vss V = v(vdd,vss) - 0.5*swing*(1 - v(slave))
Bdriven driven vss V = v(vdd,vss) - 0.5*swing*(1 + v(slave))
Rdrivep drivep outp 100
Rdriven driven outn 100
.ends
