* Feedback divider by 32, and by 64 for the band counter
.subckt divider inp inn fb cnt_clk restart ib_div ib_c2c vdd vss
Xprescaler inp inn half_p half_n ib_div vdd vss div_cml
Xconverter half_p half_n by2 ib_c2c vdd vss cml2cmos

* TSPC chain
Xstage1 by2 restart by4 vdd vss tspc_div2
Xstage2 by4 restart by8 vdd vss tspc_div2
Xstage3 by8 restart by16 vdd vss tspc_div2
Xstage4 by16 restart by32 vdd vss tspc_div2

* feedback buffer, the same cell and load as the reference side
Xbuffer by32 fb vdd vss refbuf
Xcounter fb restart cnt_clk vdd vss tspc_div2
.ends divider
