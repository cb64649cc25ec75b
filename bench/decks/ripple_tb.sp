* ripple testbench: oscillator level, bias, taps and output buffer under 10 mV pp of 25 MHz on vdd
* Run from a corner folder that holds header.spice (kit models, .temp, .param vdd) and the kit's .spiceinit.
* The deterministic jitter is the output edges' deviation from a uniform clock, less the drift of the bias
* filters after the operating point, which the measurement fits along with the ripple's harmonics. With ripple=0
* the edges show that drift alone.

.include header.spice
.include ../../build/netlist/vco_core.spice
.include ../../build/netlist/vco_bank.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/outbuf.spice
.include ../../build/netlist/lpf.spice
.include ../../spice/coil.spice
.include ../../spice/vco.spice

.param band=16 segments=7 follow=0 ripple=10m
.param control=0.6 hold_ohm=1meg startup_hold=1p

* supply with its ripple, started at its mean: the operating point then holds every slow filter at its average,
* and only filters near 25 MHz start off their steady swing
Vsupply vdd 0 dc {vdd} sin({vdd} {ripple / 2} 25meg 0 0 0)

* code lines as logic outputs on the same supply: 1k to vdd for a one, 1k to vss for a zero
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
Rfallback_high vdd fallback {1k + (1 - follow) * 1t}
Rfallback_low fallback 0 {1k + follow * 1t}

* In lock the logic tracks with slew high in segmented mode; fallback runs with slew low.
Rslew_high vdd slew {1k + follow * 1t}
Rslew_low slew 0 {1k + (1 - follow) * 1t}
Vstartup startup 0 pwl(0 {vdd} {startup_hold} {vdd} {startup_hold + 100p} 0)
Vpreset preset 0 0

* vctrl held through the loop filter from a source behind a resistor far above the filter's impedance,
* as the idle pump leaves it
Vtune tune 0 {control}
Rhold tune vctrl {hold_ohm}
Xfilter vctrl preset fallback vdd 0 lpf

* oscillator and bias
Xbias ib_vco ib_cp ib_div ib_c2c ib_out ib_cmp ib_bank vdd 0 bias
XMload_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xvco outp outn vctrl band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3 seg4 seg5 seg6 fallback slew startup ib_vco
+ ib_bank vdd 0 vco

* tank loads: the divider's input as its measured 6 GHz admittance, 0.132 mS and 43.4 fF a side at tt
* (doc/notes, ripple bench cost), and the output buffer into 100 fF lanes
Rdivider_p outp divider_p 49
Cdivider_p divider_p 0 43.9f
Rdivider_n outn divider_n 49
Cdivider_n divider_n 0 43.9f
XMload_div ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
XMload_c2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
Xbuffer outp outn clock_p clock_n ib_out vdd 0 outbuf
Clane_p clock_p 0 100f
Clane_n clock_n 0 100f

* The tank would sit on its balance point, which only noise leaves.
.ic v(outp)=0.515 v(outn)=0.485

* 100 steps a 6 GHz cycle, 6 ns to settle, then two ripple periods and 2 ns more.
* 100 steps read within 0.005 ps of 200 at tt and slow, and 50 steps 0.03 ps low. A 3 ns lead-in moved the
* fallback figure at slow by 0.03 ps for 3% less time, so 6 ns is kept (doc/notes, ripple bench cost).
.save v(clock_p) v(clock_n)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran 1.6667p 88n 6n 1.6667p
wrdata ripple_tb.txt v(clock_p) v(clock_n)
rusage totcputime tranpoints
.endc
.end
