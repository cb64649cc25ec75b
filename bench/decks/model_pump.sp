* model bench: pump output current against vctrl, up and down, at one code, segmented and fallback
* Run from a folder that holds header.spice (kit models, .temp, .param vdd) and cells.spice (the leaf netlists).

.include header.spice
.include cells.spice
.param icp0=0 icp1=0 icp2=0 icp3=1

Vsupply vdd 0 {vdd}
.csparam supply={vdd}
Xbias ib_vco ib_cp ib_div ib_c2c ib_out ib_cmp ib_bank vdd 0 bias
* the other bias outputs flow into diodes as into their blocks
XMload_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_div ib_div ib_div 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_c2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_out ib_out ib_out 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_bank ib_bank ib_bank 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u

Vicp0 icp0 0 {icp0*vdd}
Vicp1 icp1 0 {icp1*vdd}
Vicp2 icp2 0 {icp2*vdd}
Vicp3 icp3 0 {icp3*vdd}
Vfallback fallback 0 0
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vhold vctrl 0 0.6
Xcp up upb dn dnb vctrl icp0 icp1 icp2 icp3 fallback ib_cp vdd 0 cp

.control
set wr_singlescale
set wr_vecnames

* up on, then down on, in each mode; the current into vctrl is i(vhold)
dc vhold 0.1 1.1 0.1
wrdata pump_up_segmented.txt i(vhold)
alter vup 0
alter vupb $&supply
alter vdn $&supply
alter vdnb 0
dc vhold 0.1 1.1 0.1
wrdata pump_down_segmented.txt i(vhold)
alter vfallback $&supply
dc vhold 0.1 1.1 0.1
wrdata pump_down_fallback.txt i(vhold)
alter vup $&supply
alter vupb 0
alter vdn 0
alter vdnb $&supply
dc vhold 0.1 1.1 0.1
wrdata pump_up_fallback.txt i(vhold)
.endc
.end
