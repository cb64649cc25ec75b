* The loop's settling run: transistor detector, pump, filter, comparators, bias and buffers around the fitted
* phase model of the oscillator and divider. The ports are those of pll, and fit_f0, fit_k1 and fit_k2 come from
* the bench's own transistor runs of the oscillator level at the same corner.
.subckt pll_fitted ref_in clk_out_p clk_out_n fb cnt_clk clk_ctl vctrl vc_hi vc_lo band0 band1 band2 band3 band4
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 fallback slew startup icp0 icp1 icp2 icp3 preset pfd_en restart vdd vss

* reference and control clock
Xrefbuf ref_in ref vdd vss refbuf
Xcontrol_clock ref vss clk_ctl vdd vss tspc_div2

* detector, pump, filter and window comparators
Xpfd ref fb pfd_en up upb dn dnb vdd vss pfd
Xcp up upb dn dnb vctrl icp0 icp1 icp2 icp3 fallback ib_cp vdd vss cp
Xlpf vctrl preset fallback vdd vss lpf
Xvcomp vctrl vc_hi vc_lo ib_cmp vdd vss vcomp

* fitted oscillator and divider; the feedback passes the same buffer as in the divider level
Xoscillator vctrl fb_divided cnt_clk vdd vss oscillator_fit f0={fit_f0} k1={fit_k1} k2={fit_k2}
Xfeedback_buffer fb_divided fb vdd vss refbuf

* the bias outputs of the oscillator, divider and buffer flow into diodes as into their blocks
XMload_vco ib_vco ib_vco vss vss sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_div ib_div ib_div vss vss sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_c2c ib_c2c ib_c2c vss vss sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_out ib_out ib_out vss vss sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_bank ib_bank ib_bank vss vss sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u

* no oscillator here: the output lanes are tied to vss through 1 MOhm
Rclock_p clk_out_p vss 1meg
Rclock_n clk_out_n vss 1meg

* bias
Xbias ib_vco ib_cp ib_div ib_c2c ib_out ib_cmp ib_bank vdd vss bias
.ends
