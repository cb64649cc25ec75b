* startup testbench: small-signal admittance of the oscillator core and of its tank at one operating point
* Run from a corner folder two levels under the project (e.g. build/startup_tt) that holds header.spice (kit
* models, .temp, .param vdd, .param coil_q) and the kit's .spiceinit: ngspice -b ../../bench/decks/startup_tb.sp
* The start-up margin is -Re(Ycore) / Re(Ytank) where Im(Ycore + Ytank) = 0: the core's small-signal gain over the
* tank's loss at the frequency the oscillation starts at (design review, LR-15). Both are differential admittances
* at outp/outn (port current into outp and out of outn over v(outp) - v(outn)), so their ratio is that of the tank's
* parallel loss; the core's 8 fF tank straps count with the core.

.include header.spice
.include ../../build/netlist/vco_core.spice
.include ../../build/layout/vco_bank.pex.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/div_cml.spice
.include ../../build/netlist/cml2cmos.spice
.include ../../build/netlist/tspc_div2.spice
.include ../../build/netlist/outbuf.spice
.include ../../build/netlist/lpf.spice
.include ../../build/netlist/vcomp.spice
.include ../../spice/coil.spice

* the bottom band end: every band switch on, no segment, the comparator window's low end (vc_lo's inner trip at tt);
* the top band end is band 31 with 7 segments at the window's high end (0.776 V at tt)
.param band=0 segments=0 control=0.425

* supply
Vsupply vdd 0 {vdd}

* code lines as the loop's drivers: a source behind 1 kOhm each
Vband0 band0_source 0 {vdd * (band - 2 * floor(band / 2))}
Rband0 band0_source band0 1k
Vband1 band1_source 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
Rband1 band1_source band1 1k
Vband2 band2_source 0 {vdd * (floor(band / 4) - 2 * floor(band / 8))}
Rband2 band2_source band2 1k
Vband3 band3_source 0 {vdd * (floor(band / 8) - 2 * floor(band / 16))}
Rband3 band3_source band3 1k
Vband4 band4_source 0 {vdd * (floor(band / 16) - 2 * floor(band / 32))}
Rband4 band4_source band4 1k
Vseg0 seg0_source 0 {segments > 0 ? vdd : 0}
Rseg0 seg0_source seg0 1k
Vseg1 seg1_source 0 {segments > 1 ? vdd : 0}
Rseg1 seg1_source seg1 1k
Vseg2 seg2_source 0 {segments > 2 ? vdd : 0}
Rseg2 seg2_source seg2 1k
Vseg3 seg3_source 0 {segments > 3 ? vdd : 0}
Rseg3 seg3_source seg3 1k
Vseg4 seg4_source 0 {segments > 4 ? vdd : 0}
Rseg4 seg4_source seg4 1k
Vseg5 seg5_source 0 {segments > 5 ? vdd : 0}
Rseg5 seg5_source seg5 1k
Vseg6 seg6_source 0 {segments > 6 ? vdd : 0}
Rseg6 seg6_source seg6 1k
Vfallback fallback_source 0 0
Rfallback fallback_source fallback 1k
Vslew slew 0 0
Vpreset preset 0 0

* start-up bypass held high as at power-up: the regulator's reference filter shorted; at DC this is the level the
* filtered reference settles to once the bypass opens
Vstartup startup 0 {vdd}

* vctrl as the loop loads it: the loop filter and the window comparators, driven through 100 ohm
Vtune tune 0 {control}
Rtune tune vctrl 100
Xfilter vctrl preset fallback vdd 0 lpf
Xcomparators vctrl vc_hi vc_lo ib_cmp vdd 0 vcomp

* bias, with the pump's output into a diode as into its own block
Xbias ib_vco ib_cp ib_div ib_c2c ib_out ib_cmp ib_bank vdd 0 bias
XMload_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u

* the oscillator level as spice/vco.spice joins it, with a 0 V sense source in each of the core's outputs
Xcore core_p core_n ib_vco startup vdd 0 vco_core
Vsense_p outp core_p 0
Vsense_n outn core_n 0
Xbank outp outn vctrl band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3 seg4 seg5 seg6 fallback slew startup ib_bank
+ vdd 0 vco_bank
Xcoil outp outn 0 coil

* the tank's real loads: the divider's first stage with its converter, and the output buffer with its lanes
Xdivider outp outn divided_p divided_n ib_div vdd 0 div_cml
Xconverter divided_p divided_n divided ib_c2c vdd 0 cml2cmos
Xtoggle divided 0 toggled vdd 0 tspc_div2
Xbuffer outp outn clock_p clock_n ib_out vdd 0 outbuf
Clane_p clock_p 0 100f
Clane_n clock_n 0 100f

* differential test current: 1 A AC into outp and out of outn, none at DC
Iinject outn outp dc 0 ac 1

* Newton from zero fails here and dynamic gmin stepping takes over 400 iterations; source stepping about 230
.options gminsteps=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all @n.xcore.xmpt.nsg13_lv_pmos[ids] @n.xcore.xmpt.nsg13_lv_pmos[vds] @n.xcore.xmpt.nsg13_lv_pmos[vdss]
op
* the current through the pass device (the core's and the regulator's error amplifier's), the tail node and the
* pass device's margin over saturation (PSP gives |Vds| and vdss for a PMOS)
let core_ma = abs(@n.xcore.xmpt.nsg13_lv_pmos[ids]) * 1e3
let tail_node_v = v(xcore.vt)
let tail_margin_v = @n.xcore.xmpt.nsg13_lv_pmos[vds] - @n.xcore.xmpt.nsg13_lv_pmos[vdss]
let tank_cm_v = (v(outp) + v(outn)) / 2
print core_ma tail_node_v tail_margin_v tank_cm_v
* 5 MHz points over every band of every corner
ac lin 1401 3g 10g
let vd = v(outp) - v(outn)
let ycore = (i(vsense_p) - i(vsense_n)) / 2 / vd
let ytotal = 1 / vd
let ycore_re = real(ycore)
let ycore_im = imag(ycore)
let ytotal_re = real(ytotal)
let ytotal_im = imag(ytotal)
wrdata startup_tb.txt ycore_re ycore_im ytotal_re ytotal_im
.endc
.end
