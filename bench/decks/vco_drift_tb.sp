* vco drift testbench: the oscillator's frequency from start-up to 1 us, with the start-up bypass held 50 ns
* Run from a corner folder two levels below the project (for example build/drift_tt) that holds header.spice
* (kit models, .temp, .param vdd coil_q). Frequencies are taken over 60 cycles (10 ns) in windows from 20 ns
* to 1 us; the design asks the value 100 ns after the start-up step (window 145) to lie within 1 MHz of the
* settled value.

.include header.spice
.include ../../build/netlist/vco_core.spice
.include ../../build/netlist/vco_bank.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/outbuf.spice
.include ../../build/netlist/div_cml.spice
.include ../../build/netlist/cml2cmos.spice
.include ../../build/netlist/lpf.spice
.include ../../spice/coil.spice
.include ../../spice/vco.spice

.param band=16 segments=5 control=0.6 startup_hold=50n

* supply, code lines through 1k as from the logic
Vsupply vdd 0 {vdd}
.param bit0={band - 2 * floor(band / 2)} bit1={floor(band / 2) - 2 * floor(band / 4)}
.param bit2={floor(band / 4) - 2 * floor(band / 8)} bit3={floor(band / 8) - 2 * floor(band / 16)}
.param bit4={floor(band / 16) - 2 * floor(band / 32)}
Vband0 band0_s 0 {vdd * bit0}
Vband1 band1_s 0 {vdd * bit1}
Vband2 band2_s 0 {vdd * bit2}
Vband3 band3_s 0 {vdd * bit3}
Vband4 band4_s 0 {vdd * bit4}
Rband0 band0_s band0 1k
Rband1 band1_s band1 1k
Rband2 band2_s band2 1k
Rband3 band3_s band3 1k
Rband4 band4_s band4 1k
Vseg0 seg0_s 0 {segments > 0 ? vdd : 0}
Vseg1 seg1_s 0 {segments > 1 ? vdd : 0}
Vseg2 seg2_s 0 {segments > 2 ? vdd : 0}
Vseg3 seg3_s 0 {segments > 3 ? vdd : 0}
Vseg4 seg4_s 0 {segments > 4 ? vdd : 0}
Vseg5 seg5_s 0 {segments > 5 ? vdd : 0}
Vseg6 seg6_s 0 {segments > 6 ? vdd : 0}
Rseg0 seg0_s seg0 1k
Rseg1 seg1_s seg1 1k
Rseg2 seg2_s seg2 1k
Rseg3 seg3_s seg3 1k
Rseg4 seg4_s seg4 1k
Rseg5 seg5_s seg5 1k
Rseg6 seg6_s seg6 1k
Vfallback fallback 0 0
Vslew slew 0 {vdd}
Vpreset preset 0 0
* start-up: the logic holds the bypass for its start-up step, then releases it
Vstartup startup 0 pwl(0 {vdd} {startup_hold} {vdd} {startup_hold + 100p} 0)

* vctrl held through the loop filter, as the idle pump leaves it
Vtune tune 0 {control}
Rhold tune vctrl 1meg
Xfilter vctrl preset fallback vdd 0 lpf

* oscillator, bias and the tank's real loads
Xbias ib_vco ib_cp ib_div ib_c2c ib_out ib_cmp ib_bank vdd 0 bias
XMload_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xvco outp outn vctrl band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3 seg4 seg5 seg6 fallback slew startup ib_vco
+ ib_bank vdd 0 vco
Xdivider outp outn divided_p divided_n ib_div vdd 0 div_cml
Xconverter divided_p divided_n divided ib_c2c vdd 0 cml2cmos
Cstage divided 0 6f
Xbuffer outp outn clock_p clock_n ib_out vdd 0 outbuf
Clane_p clock_p 0 100f
Clane_n clock_n 0 100f
.ic v(outp)=0.515 v(outn)=0.485 v(divided_p)={vdd - 0.05} v(divided_n)={vdd - 0.35}

* frequency over 60 cycles from each window's start
Bdiff diff 0 v=v(outp)-v(outn)
.meas tran a20 when v(diff)=0 rise=1 td=20n
.meas tran b20 when v(diff)=0 rise=61 td=20n
.meas tran f20 param='60 / (b20 - a20)'
.meas tran a95 when v(diff)=0 rise=1 td=90n
.meas tran b95 when v(diff)=0 rise=61 td=90n
.meas tran f95 param='60 / (b95 - a95)'
.meas tran a145 when v(diff)=0 rise=1 td=145n
.meas tran b145 when v(diff)=0 rise=61 td=145n
.meas tran f145 param='60 / (b145 - a145)'
.meas tran a200 when v(diff)=0 rise=1 td=200n
.meas tran b200 when v(diff)=0 rise=61 td=200n
.meas tran f200 param='60 / (b200 - a200)'
.meas tran a500 when v(diff)=0 rise=1 td=500n
.meas tran b500 when v(diff)=0 rise=61 td=500n
.meas tran f500 param='60 / (b500 - a500)'
.meas tran a985 when v(diff)=0 rise=1 td=985n
.meas tran b985 when v(diff)=0 rise=61 td=985n
.meas tran f985 param='60 / (b985 - a985)'
.meas tran tg200 avg v(xvco.xcore.tg) from=190n to=200n
.meas tran tg985 avg v(xvco.xcore.tg) from=985n to=995n

* 50 steps a 6 GHz cycle, as the vco bench
.save v(diff) v(xvco.xcore.tg)
.control
set num_threads=1
set norefvalue
option method=trap
tran 3.3p 1u 0 3.3p
rusage totcputime
.endc
.end
