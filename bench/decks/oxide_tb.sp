* oxide stress testbench: terminal voltages of every vco_core and vco_bank device on the settled oscillator
* Run from a corner folder that holds header.spice (kit models, .temp, .param vdd, .param coil_q) and the kit's
* .spiceinit. The start-up bypass is held for 30 ns and the last 10 ns of 45 ns (60 cycles) are written.

.include header.spice
.include ../../build/netlist/vco_core.spice
.include ../../build/netlist/vco_bank.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/lpf.spice
.include ../../build/netlist/vcomp.spice
.include ../../build/netlist/outbuf.spice
.include ../../build/netlist/div_cml.spice
.include ../../build/netlist/cml2cmos.spice
.include ../../build/netlist/tspc_div2.spice
.include ../../spice/coil.spice
.include ../../spice/vco.spice

.param band=31 segments=0 control=0.6

Vsupply vdd 0 {vdd}

* code lines as logic outputs: 1k to vdd for a one, 1k to vss for a zero
.param bit0={band - 2 * floor(band / 2)} bit1={floor(band / 2) - 2 * floor(band / 4)}
.param bit2={floor(band / 4) - 2 * floor(band / 8)} bit3={floor(band / 8) - 2 * floor(band / 16)}
.param bit4={floor(band / 16) - 2 * floor(band / 32)}
Rband0_high vdd band0 {1k + (1 - bit0) * 1t}
Rband0_low band0 0 {1k + bit0 * 1t}
Rband1_high vdd band1 {1k + (1 - bit1) * 1t}
Rband1_low band1 0 {1k + bit1 * 1t}
Rband2_high vdd band2 {1k + (1 - bit2) * 1t}
Rband2_low band2 0 {1k + bit2 * 1t}
Rband3_high vdd band3 {1k + (1 - bit3) * 1t}
Rband3_low band3 0 {1k + bit3 * 1t}
Rband4_high vdd band4 {1k + (1 - bit4) * 1t}
Rband4_low band4 0 {1k + bit4 * 1t}
Rseg0_high vdd seg0 {1k + (segments > 0 ? 0 : 1t)}
Rseg0_low seg0 0 {1k + (segments > 0 ? 1t : 0)}
Rseg1_high vdd seg1 {1k + (segments > 1 ? 0 : 1t)}
Rseg1_low seg1 0 {1k + (segments > 1 ? 1t : 0)}
Rseg2_high vdd seg2 {1k + (segments > 2 ? 0 : 1t)}
Rseg2_low seg2 0 {1k + (segments > 2 ? 1t : 0)}
Rseg3_high vdd seg3 {1k + (segments > 3 ? 0 : 1t)}
Rseg3_low seg3 0 {1k + (segments > 3 ? 1t : 0)}
Rseg4_high vdd seg4 {1k + (segments > 4 ? 0 : 1t)}
Rseg4_low seg4 0 {1k + (segments > 4 ? 1t : 0)}
Rseg5_high vdd seg5 {1k + (segments > 5 ? 0 : 1t)}
Rseg5_low seg5 0 {1k + (segments > 5 ? 1t : 0)}
Rseg6_high vdd seg6 {1k + (segments > 6 ? 0 : 1t)}
Rseg6_low seg6 0 {1k + (segments > 6 ? 1t : 0)}
Vfallback fallback 0 0
Vslew slew 0 0
Vpreset preset 0 0
Vstartup startup 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)

* vctrl as the loop loads it: the loop filter and the window comparators, driven through 100 ohm
Vtune tune 0 {control}
Rtune tune vctrl 100
Xfilter vctrl preset fallback vdd 0 lpf
Xcomparators vctrl vc_hi vc_lo ib_cmp vdd 0 vcomp

* oscillator and bias
Xbias ib_vco ib_cp ib_div ib_c2c ib_out ib_cmp ib_bank vdd 0 bias
XMload_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
Xvco outp outn vctrl band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3 seg4 seg5 seg6 fallback slew startup ib_vco
+ ib_bank vdd 0 vco

* the tank's loads: the divider's first stage with its converter and first TSPC stage, and the output buffer
* into 100 fF lanes
Xdivider outp outn divided_p divided_n ib_div vdd 0 div_cml
Xconverter divided_p divided_n divided ib_c2c vdd 0 cml2cmos
Xtoggle divided 0 toggled vdd 0 tspc_div2
Xbuffer outp outn clock_p clock_n ib_out vdd 0 outbuf
Clane_p clock_p 0 100f
Clane_n clock_n 0 100f

* the tank would sit on its balance point, which only noise leaves
Ikick outp 0 pulse(0 100u 0.1n 20p 20p 100p 1)

* every net on a terminal of a vco_core or vco_bank MOS device
.save v(band0) v(band1) v(band2) v(band3) v(band4) v(fallback) v(ib_bank) v(ib_vco) v(outn) v(outp)
+ v(seg0) v(seg1) v(seg2) v(seg3) v(seg4) v(seg5) v(seg6) v(startup) v(vctrl) v(vdd) v(xvco.xbank.bn0)
+ v(xvco.xbank.bn1) v(xvco.xbank.bn2) v(xvco.xbank.bn3) v(xvco.xbank.bn4) v(xvco.xbank.bp0)
+ v(xvco.xbank.bp1) v(xvco.xbank.bp2) v(xvco.xbank.bp3) v(xvco.xbank.bp4) v(xvco.xbank.ctl1)
+ v(xvco.xbank.ctl2) v(xvco.xbank.ctl3) v(xvco.xbank.ctl4) v(xvco.xbank.ctl5) v(xvco.xbank.ctl6)
+ v(xvco.xbank.ctl7) v(xvco.xbank.fallback_n) v(xvco.xbank.follow) v(xvco.xbank.gn0) v(xvco.xbank.gn1)
+ v(xvco.xbank.gn2) v(xvco.xbank.gn3) v(xvco.xbank.gn4) v(xvco.xbank.gn5) v(xvco.xbank.gn6)
+ v(xvco.xbank.gn7) v(xvco.xbank.gp0) v(xvco.xbank.gp1) v(xvco.xbank.gp2) v(xvco.xbank.gp3)
+ v(xvco.xbank.gp4) v(xvco.xbank.gp5) v(xvco.xbank.gp6) v(xvco.xbank.gp7) v(xvco.xbank.mux1)
+ v(xvco.xbank.mux2) v(xvco.xbank.mux3) v(xvco.xbank.mux4) v(xvco.xbank.mux5) v(xvco.xbank.mux6)
+ v(xvco.xbank.mux7) v(xvco.xbank.off0) v(xvco.xbank.off1) v(xvco.xbank.off2) v(xvco.xbank.off3)
+ v(xvco.xbank.off4) v(xvco.xbank.off_level) v(xvco.xbank.on0) v(xvco.xbank.on1) v(xvco.xbank.on2)
+ v(xvco.xbank.on3) v(xvco.xbank.on4) v(xvco.xbank.rep_a) v(xvco.xbank.rep_g) v(xvco.xbank.rep_p)
+ v(xvco.xbank.rep_s) v(xvco.xbank.rep_t) v(xvco.xbank.seg_n1) v(xvco.xbank.seg_n2)
+ v(xvco.xbank.seg_n3) v(xvco.xbank.seg_n4) v(xvco.xbank.seg_n5) v(xvco.xbank.seg_n6)
+ v(xvco.xbank.seg_n7) v(xvco.xbank.startup_n) v(xvco.xbank.t45) v(xvco.xbank.t68) v(xvco.xbank.t75)
+ v(xvco.xbank.tap_hi) v(xvco.xbank.tap_lo) v(xvco.xbank.vgate) v(xvco.xbank.vrep) v(xvco.xcore.tg)
+ v(xvco.xcore.vt) v(xvco.xcore.well) v(xvco.xcore.xreg.nr) v(xvco.xcore.xreg.startup_n) v(xvco.xcore.xreg.vg)
+ v(xvco.xcore.xreg.vgf) v(xvco.xcore.xreg.vr) v(xvco.xcore.xreg.xr)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
* 50 steps a 6 GHz cycle
tran 3.3p 45n 35n 3.3p
wrdata oxide_tb.txt v(band0) v(band1) v(band2) v(band3) v(band4) v(fallback) v(ib_bank) v(ib_vco) v(outn) v(outp)
+ v(seg0) v(seg1) v(seg2) v(seg3) v(seg4) v(seg5) v(seg6) v(startup) v(vctrl) v(vdd) v(xvco.xbank.bn0)
+ v(xvco.xbank.bn1) v(xvco.xbank.bn2) v(xvco.xbank.bn3) v(xvco.xbank.bn4) v(xvco.xbank.bp0)
+ v(xvco.xbank.bp1) v(xvco.xbank.bp2) v(xvco.xbank.bp3) v(xvco.xbank.bp4) v(xvco.xbank.ctl1)
+ v(xvco.xbank.ctl2) v(xvco.xbank.ctl3) v(xvco.xbank.ctl4) v(xvco.xbank.ctl5) v(xvco.xbank.ctl6)
+ v(xvco.xbank.ctl7) v(xvco.xbank.fallback_n) v(xvco.xbank.follow) v(xvco.xbank.gn0) v(xvco.xbank.gn1)
+ v(xvco.xbank.gn2) v(xvco.xbank.gn3) v(xvco.xbank.gn4) v(xvco.xbank.gn5) v(xvco.xbank.gn6)
+ v(xvco.xbank.gn7) v(xvco.xbank.gp0) v(xvco.xbank.gp1) v(xvco.xbank.gp2) v(xvco.xbank.gp3)
+ v(xvco.xbank.gp4) v(xvco.xbank.gp5) v(xvco.xbank.gp6) v(xvco.xbank.gp7) v(xvco.xbank.mux1)
+ v(xvco.xbank.mux2) v(xvco.xbank.mux3) v(xvco.xbank.mux4) v(xvco.xbank.mux5) v(xvco.xbank.mux6)
+ v(xvco.xbank.mux7) v(xvco.xbank.off0) v(xvco.xbank.off1) v(xvco.xbank.off2) v(xvco.xbank.off3)
+ v(xvco.xbank.off4) v(xvco.xbank.off_level) v(xvco.xbank.on0) v(xvco.xbank.on1) v(xvco.xbank.on2)
+ v(xvco.xbank.on3) v(xvco.xbank.on4) v(xvco.xbank.rep_a) v(xvco.xbank.rep_g) v(xvco.xbank.rep_p)
+ v(xvco.xbank.rep_s) v(xvco.xbank.rep_t) v(xvco.xbank.seg_n1) v(xvco.xbank.seg_n2)
+ v(xvco.xbank.seg_n3) v(xvco.xbank.seg_n4) v(xvco.xbank.seg_n5) v(xvco.xbank.seg_n6)
+ v(xvco.xbank.seg_n7) v(xvco.xbank.startup_n) v(xvco.xbank.t45) v(xvco.xbank.t68) v(xvco.xbank.t75)
+ v(xvco.xbank.tap_hi) v(xvco.xbank.tap_lo) v(xvco.xbank.vgate) v(xvco.xbank.vrep) v(xvco.xcore.tg)
+ v(xvco.xcore.vt) v(xvco.xcore.well) v(xvco.xcore.xreg.nr) v(xvco.xcore.xreg.startup_n) v(xvco.xcore.xreg.vg)
+ v(xvco.xcore.xreg.vgf) v(xvco.xcore.xreg.vr) v(xvco.xcore.xreg.xr)
rusage totcputime
.endc
.end
