* cp loop-gain testbench: the equalising loop and the replica amplifier's loop, normal and fallback mode
* Run from a corner folder that holds header.spice (kit models, .temp, .param vdd) and the kit's .spiceinit.

.include header.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/cp.spice
.include ../../build/netlist/lpf.spice

.param fallback=0 control=0.6

Vsupply vdd 0 {vdd}
Xbias ib_vco ib_cp ib_div ib_c2c ib_out ib_cmp ib_bank vdd 0 bias
* the other bias outputs flow into diodes as into their blocks
XMload_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_div ib_div ib_div 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_c2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_out ib_out ib_out 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMload_bank ib_bank ib_bank 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u

* code 8, pump idle: both switches steer into the dump node
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 0
Vicp3 icp3 0 {vdd}
Vfallback fallback 0 {fallback * vdd}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Xcp up upb dn dnb vctrl icp0 icp1 icp2 icp3 fallback ib_cp vdd 0 cp

* filter, oscillator and comparator loads (doc/notes, load on vctrl); vctrl held at its lock point through 1 Meg
Vpreset preset 0 0
Xlpf vctrl preset fallback vdd 0 lpf
Coscillator vctrl 0 {79f + fallback * 300f}
Ccomparators vctrl 0 43f
Vcontrol control 0 {control}
Rcontrol control vctrl 1meg

* Middlebrook's double injection at the break resistors Rbreak_eq and Rbreak_dump. A source across a resistor
* acts as one in series with it, and the resistor carries no current while the source is at zero.
Veq xcp.rep_sense xcp.rep dc 0 ac 0
Ieq 0 xcp.rep_sense dc 0 ac 0
Vdump xcp.dump_sense xcp.dump dc 0 ac 0
Idump 0 xcp.dump_sense dc 0 ac 0

.control
set num_threads=1
foreach level 0 1
  set mode = normal
  if $level = 1
    set mode = fallback
    alterparam fallback=1
    reset
  end

  * equalising loop: pgate, the replica source, rep, back into the equaliser
  alter Veq acmag=1
  ac dec 40 10k 10g
  let voltage_ratio = -v(xcp.rep) / v(xcp.rep_sense)
  set voltage_plot = $curplot
  alter Veq acmag=0
  alter Ieq acmag=1
  ac dec 40 10k 10g
  let current_ratio = i(veq) / (1 - i(veq))
  let gain = ({$voltage_plot}.voltage_ratio * current_ratio - 1) / (2 + {$voltage_plot}.voltage_ratio + current_ratio)
  let gain_db = db(gain)
  let margin = 180 + 180 / pi * cph(gain)
  meas ac eq_ugf_{$mode}_hz when gain_db=0 fall=1
  meas ac eq_pm_{$mode}_deg find margin when gain_db=0 fall=1
  meas ac eq_dc_{$mode}_db find gain_db at=10k
  meas ac eq_gain_at_180_{$mode}_db find gain_db when margin=0
  alter Ieq acmag=0

  * replica amplifier: dump into the follower's own gate
  alter Vdump acmag=1
  ac dec 40 10k 10g
  let voltage_ratio = -v(xcp.dump) / v(xcp.dump_sense)
  set voltage_plot = $curplot
  alter Vdump acmag=0
  alter Idump acmag=1
  ac dec 40 10k 10g
  let current_ratio = i(vdump) / (1 - i(vdump))
  let gain = ({$voltage_plot}.voltage_ratio * current_ratio - 1) / (2 + {$voltage_plot}.voltage_ratio + current_ratio)
  let gain_db = db(gain)
  let margin = 180 + 180 / pi * cph(gain)
  meas ac dump_ugf_{$mode}_hz when gain_db=0 fall=1
  meas ac dump_pm_{$mode}_deg find margin when gain_db=0 fall=1
  meas ac dump_dc_{$mode}_db find gain_db at=10k
  alter Idump acmag=0
end
.endc
.end
