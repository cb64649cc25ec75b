* Divide-by-2 on the rising clock edge, a master-slave latch pair in analog form
.subckt tspc_div2_behav clk restart out vdd vss gain=3 settle=8p

* input pin
Cclk clk vss 2f

* clock weight, 1 while the clock is high, and restart weight, 1 while restart holds both latches high
Bclock clock vss V = 0.5*(1 + tanh((v(clk,vss) - 0.5*v(vdd,vss))/0.05))
Bhold hold vss V = 0.5*(1 + tanh((v(restart,vss) - 0.5*v(vdd,vss))/0.05))
Crestart restart vss 1f

* latches
* Both states are pulled to -1 at time zero and released within a few picoseconds, so the
* divider never starts on the latch's balance point.
Bmaster master_target vss V = (1 - v(hold))*((1 - exp(-time/2p))*((1 - v(clock))*tanh(-gain*v(slave)) + v(clock)*tanh(gain*v(master)))
+ - exp(-time/2p)) + v(hold)
Rmaster master_target master 1k
Cmaster master vss {settle/1k}
Bslave slave_target vss V = (1 - v(hold))*((1 - exp(-time/2p))*(v(clock)*tanh(gain*v(master)) + (1 - v(clock))*tanh(gain*v(slave)))
+ - exp(-time/2p)) + v(hold)
Rslave slave_target slave 1k
Cslave slave vss {settle/1k}

* output stage
Bdrive drive vss V = v(vdd,vss)*0.5*(1 + v(slave))
Rdrive drive out 100
.ends
