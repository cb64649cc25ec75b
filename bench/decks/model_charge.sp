* model bench: the pump's charge per reference cycle into vctrl with the feedback edge early, in step and late,
* both inputs through refbuf cells into the transistor detector as in the loop
* Run from a folder that holds header.spice (kit models, .temp, .param vdd) and cells.spice (the leaf netlists).

.include header.spice
.include cells.spice
.param period=5.3333333e-9 edge=50e-12 first=2e-9 level=0.6 offset=-30e-12 centre=0 late=30e-12 cycles=2
.param icp0=0 icp1=0 icp2=0 icp3=1 oscillator_load=79e-15
.csparam period={period} first={first} centre={centre} late={late} cycles={cycles}

Vsupply vdd 0 {vdd}
Xbias ib_vco ib_cp ib_div ib_c2c ib_out ib_cmp ib_bank vdd 0 bias
XMload_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_div ib_div ib_div 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_c2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_out ib_out ib_out 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_bank ib_bank ib_bank 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u

* reference, and feedback moved by the offset, each through 50 ohm into a refbuf cell
Vreference reference 0 pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
Rreference reference ref_in 50
Vfeedback feedback 0 pulse(0 {vdd} {first+offset} {edge} {edge} {period/2-edge} {period})
Rfeedback feedback fb_in 50
Xref_buffer ref_in ref vdd 0 refbuf
Xfb_buffer fb_in fb vdd 0 refbuf

Venable pfd_en 0 pwl(0 0 1n 0 1.05n {vdd})
Xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd

* the pump into vctrl as the loop loads it: the filter, the comparators and the oscillator's control input (79 fF in
* segmented mode, doc/notes on the pump's control load). The swing on C2 during a pulse sets part of the pump's
* charge, so vctrl is not held by a source; 1 MOhm sets its level at the operating point, and the sense source
* counts the pump's own charge.
Vicp0 icp0 0 {icp0*vdd}
Vicp1 icp1 0 {icp1*vdd}
Vicp2 icp2 0 {icp2*vdd}
Vicp3 icp3 0 {icp3*vdd}
Vfallback fallback 0 0
Vpreset preset 0 0
Xcp up upb dn dnb pump_out icp0 icp1 icp2 icp3 fallback ib_cp vdd 0 cp
Vsense pump_out vctrl 0
Xlpf vctrl preset fallback vdd 0 lpf
Xvcomp vctrl vc_hi vc_lo ib_cmp vdd 0 vcomp
Cvc_hi vc_hi 0 5f
Cvc_lo vc_lo 0 5f
Coscillator vctrl 0 {oscillator_load}
Vlevel level 0 {level}
Rlevel level vctrl 1meg

.control
set num_threads=1
* two cycles to settle, then the cycles measured from half a period before the third reference edge; the feedback
* edge at the early offset, the centre (in step unless the bench moves it) and the late offset
let from = first + 1.5 * period
let to = from + cycles * period
tran 2p $&to 0 5p
meas tran charge_early integ i(vsense) from=$&from to=$&to
print charge_early
alterparam offset=$&centre
reset
tran 2p $&to 0 5p
meas tran charge_zero integ i(vsense) from=$&from to=$&to
print charge_zero
alterparam offset=$&late
reset
tran 2p $&to 0 5p
meas tran charge_late integ i(vsense) from=$&from to=$&to
print charge_late
.endc
.end
