* Forwarded-clock PLL, the leaves and the levels wired together
.subckt pll ref_in clk_out_p clk_out_n fb cnt_clk clk_ctl vctrl vc_hi vc_lo band0 band1 band2 band3 band4 seg0 seg1
+ seg2 seg3 seg4 seg5 seg6 fallback slew startup icp0 icp1 icp2 icp3 preset pfd_en restart vdd vss

* reference and control clock
Xrefbuf ref_in ref vdd vss refbuf
Xcontrol_clock ref vss clk_ctl vdd vss tspc_div2

* detector, pump, filter and window comparators
Xpfd ref fb pfd_en up upb dn dnb vdd vss pfd
Xcp up upb dn dnb vctrl icp0 icp1 icp2 icp3 fallback ib_cp vdd vss cp
Xlpf vctrl preset fallback vdd vss lpf
Xvcomp vctrl vc_hi vc_lo ib_cmp vdd vss vcomp

* oscillator, feedback divider and output buffer on the tank
Xvco tank_p tank_n vctrl band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3 seg4 seg5 seg6 fallback slew startup ib_vco
+ ib_bank vdd vss vco
Xdivider tank_p tank_n fb cnt_clk restart ib_div ib_c2c vdd vss divider
Xoutbuf tank_p tank_n clk_out_p clk_out_n ib_out vdd vss outbuf

* bias
Xbias ib_vco ib_cp ib_div ib_c2c ib_out ib_cmp ib_bank vdd vss bias
.ends
