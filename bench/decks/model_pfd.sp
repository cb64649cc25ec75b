* model bench: detector delay and up/down overlap, both inputs through refbuf cells, the pump as its load, and
* the control clock's delay from the buffered reference
* Run from a folder that holds header.spice (kit models, .temp, .param vdd) and cells.spice (the leaf netlists).

.include header.spice
.include cells.spice
.param period=5.3333333e-9 edge=50e-12 first=2e-9

Vsupply vdd 0 {vdd}
Xbias ib_vco ib_cp ib_div ib_c2c ib_out ib_cmp ib_bank vdd 0 bias
XMload_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_div ib_div ib_div 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_c2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_out ib_out ib_out 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_bank ib_bank ib_bank 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u

* reference and feedback in step, each through 50 ohm into a refbuf cell as in the loop
Vreference reference 0 pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
Rreference reference ref_in 50
Vfeedback feedback 0 pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
Rfeedback feedback fb_in 50
Xref_buffer ref_in ref vdd 0 refbuf
Xfb_buffer fb_in fb vdd 0 refbuf

* the control clock: the reference's buffer into the divide-by-2 stage, as in the macro, loaded by pll_ctrl's
* clock pin and the wire to its clock tree's root (an estimate)
Xcontrol_clock ref 0 clk_ctl vdd 0 tspc_div2
Cclk_ctl clk_ctl 0 10f

Venable pfd_en 0 pwl(0 0 1n 0 1.05n {vdd})
Xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd

* the pump and filter on vctrl, preset holding it at half the supply
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 0
Vicp3 icp3 0 {vdd}
Vfallback fallback 0 0
Vpreset preset 0 {vdd}
Xcp up upb dn dnb vctrl icp0 icp1 icp2 icp3 fallback ib_cp vdd 0 cp
Xlpf vctrl preset fallback vdd 0 lpf

.control
set wr_singlescale
set wr_vecnames
tran 1p 18.5n 0 4p
wrdata pfd_timing.txt v(ref_in) v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(clk_ctl)
.endc
.end
