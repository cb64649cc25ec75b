* model bench: admittance at vctrl of the loop filter alone and of every load on vctrl, both modes
* Run from a folder that holds header.spice (kit models, .temp, .param vdd) and cells.spice (the leaf netlists),
* with the project's root on the sourcepath for the levels above the leaves.

.include header.spice
.include cells.spice
.include spice/coil.spice
.include spice/vco.spice
.param band0=0 band1=0 band2=0 band3=0 band4=1 seg0=1 seg1=1 seg2=1 seg3=1 seg4=1 seg5=1 seg6=1
.param icp0=0 icp1=0 icp2=0 icp3=1

Vsupply vdd 0 {vdd}
.csparam supply={vdd}
Vfallback fallback 0 0
Vpreset preset 0 0
Vslew slew 0 0
Vstartup startup 0 0

* the filter alone
Vfilter filter 0 dc 0.6 ac 1
Xfilter filter preset fallback vdd 0 lpf

* everything on vctrl in the loop, the pump idle
Vcontrol vctrl 0 dc 0.6 ac 1
Xlpf vctrl preset fallback vdd 0 lpf
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vicp0 icp0 0 {icp0*vdd}
Vicp1 icp1 0 {icp1*vdd}
Vicp2 icp2 0 {icp2*vdd}
Vicp3 icp3 0 {icp3*vdd}
Xcp up upb dn dnb vctrl icp0 icp1 icp2 icp3 fallback ib_cp vdd 0 cp
Xvcomp vctrl vc_hi vc_lo ib_cmp vdd 0 vcomp
Cvc_hi vc_hi 0 5f
Cvc_lo vc_lo 0 5f
Vband0 band0 0 {band0*vdd}
Vband1 band1 0 {band1*vdd}
Vband2 band2 0 {band2*vdd}
Vband3 band3 0 {band3*vdd}
Vband4 band4 0 {band4*vdd}
Vseg0 seg0 0 {seg0*vdd}
Vseg1 seg1 0 {seg1*vdd}
Vseg2 seg2 0 {seg2*vdd}
Vseg3 seg3 0 {seg3*vdd}
Vseg4 seg4 0 {seg4*vdd}
Vseg5 seg5 0 {seg5*vdd}
Vseg6 seg6 0 {seg6*vdd}
Xvco tank_p tank_n vctrl band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3 seg4 seg5 seg6 fallback slew startup
+ ib_vco ib_bank vdd 0 vco
* the tank's loads hold no charge on vctrl, so the divider and buffer inputs are left off
Xbias ib_vco ib_cp ib_div ib_c2c ib_out ib_cmp ib_bank vdd 0 bias
XMload_div ib_div ib_div 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_c2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_out ib_out ib_out 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u

.control
set wr_singlescale
set wr_vecnames

* the bank's taps at the operating point
op
let tap_low = v(xvco.xbank.tap_lo)
let tap_high = v(xvco.xbank.tap_hi)
let supply_level = v(vdd)
print tap_low tap_high supply_level

* admittance = -i(source); in fallback the switched segment lines follow vctrl, ctl1 is one of them
ac dec 10 1k 1g
wrdata filter_segmented.txt real(i(vfilter)) imag(i(vfilter)) real(i(vcontrol)) imag(i(vcontrol))
alter vfallback $&supply
ac dec 10 1k 1g
wrdata filter_fallback.txt real(i(vcontrol)) imag(i(vcontrol)) real(v(xvco.xbank.ctl1)) imag(v(xvco.xbank.ctl1))

* the preset's pull on the filter alone, from two operating points either side of its level
alter vpreset $&supply
alter vfilter 0.5
op
let preset_below = -i(vfilter)
set below = $&preset_below
alter vfilter 0.7
op
let preset_above = -i(vfilter)
let preset_below = $below
let preset_resistance = 0.2 / (preset_above - preset_below)
let preset_volts = 0.5 - preset_below * preset_resistance
print preset_resistance preset_volts
.endc
.end
