* Feedback divider by 32, and by 64 for the band counter
.subckt divider inp inn fb cnt_clk restart ib_div ib_c2c vdd vss
Xprescaler inp inn half_p half_n ib_div vdd vss div_cml
Xconverter half_p half_n by2 ib_c2c vdd vss cml2cmos

* TSPC chain
* Restart holds every stage's output high. The last stage takes its clock through clkgate, which inverts by16 and
* holds the clock high while restart is high, as a TSPC stage needs to hold its output. The last stage toggles on
* by16's falling edge: the chain still divides by 32, but after a restart the first rising fb edge comes on the 12th
* by2 edge instead of the 16th, eight input cycles (1.33 ns at 6 GHz) sooner. That takes up most of the time by which
* the release lags its reference edge (the control clock's stage, the logic's clock tree and flop, and the chain's
* own latency), so the first fb edge lands near its reference edge (doc/notes, feedback divider restart).
Xstage1 by2 restart by4 vdd vss tspc_div2
Xstage2 by4 restart by8 vdd vss tspc_div2
Xstage3 by8 restart by16 vdd vss tspc_div2
Xgate by16 restart last_clock vdd vss clkgate
Xstage4 last_clock restart by32 vdd vss tspc_div2

* feedback buffer, the same cell and load as the reference side
Xbuffer by32 fb vdd vss refbuf
Xcounter fb restart cnt_clk vdd vss tspc_div2
.ends divider
