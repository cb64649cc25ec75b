* model bench: window comparators' trip points, vctrl swept up then down at DC
* Run from a folder that holds header.spice (kit models, .temp, .param vdd) and cells.spice (the leaf netlists).
* Each point of a DC sweep starts from the one before, so the comparators keep their state and show their
* hysteresis.

.include header.spice
.include cells.spice

Vsupply vdd 0 {vdd}
Xbias ib_vco ib_cp ib_div ib_c2c ib_out ib_cmp ib_bank vdd 0 bias
XMload_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_div ib_div ib_div 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_c2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_out ib_out ib_out 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_bank ib_bank ib_bank 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u

Vcontrol vctrl 0 0.3
Xvcomp vctrl vc_hi vc_lo ib_cmp vdd 0 vcomp
Cvc_hi vc_hi 0 5f
Cvc_lo vc_lo 0 5f

.control
set wr_singlescale
set wr_vecnames
dc vcontrol 0.3 0.9 0.0005
wrdata vcomp_rising.txt v(vc_hi) v(vc_lo)
dc vcontrol 0.9 0.3 -0.0005
wrdata vcomp_falling.txt v(vc_hi) v(vc_lo)
.endc
.end
