* divider restart testbench: first fb edge after restart falls, at runs release phases of a 6 GHz input
* Run from a corner folder that holds header.spice (kit models, .temp, .param vdd, rshunt) and the kit's .spiceinit.
* The model bench runs it with runs=4 and takes the latest first edge as the earliest one plus a first-stage
* period (two input cycles): div_cml is not restarted, so a release waits up to that long for its by2 edge.

.include header.spice
.include sg13g2_stdcell.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/div_cml.spice
.include ../../build/netlist/cml2cmos.spice
.include ../../build/netlist/tspc_div2.spice
.include ../../build/netlist/clkgate.spice
.include ../../build/netlist/refbuf.spice
.include ../../build/netlist/pfd.spice
.include ../../spice/divider.spice

.param fin=6e9 amplitude=0.4 tank_cm=0.5 hold=2n release=6n
.param runs=8
.csparam runs={runs}
.csparam fin={fin}
Vsupply vdd 0 {vdd}

* bias block, outputs the deck does not use into diode loads
Xbias ib_vco ib_cp ib_div ib_c2c ib_out ib_cmp ib_bank vdd 0 bias
XMload_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload_out ib_out ib_out 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload_bank ib_bank ib_bank 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tank stand-in: 0.8 V peak differential, the low end of the oscillator's swing, 100 ohm per side
Vtank_p tank_p 0 sin({tank_cm} {amplitude} {fin} 0 0 0)
Vtank_n tank_n 0 sin({tank_cm} {-amplitude} {fin} 0 0 0)
Rtank_p tank_p inp 100
Rtank_n tank_n inn 100

* restart from a logic output cell, asserted at hold and released at release
Vcommand command 0 pwl(0 0 {hold} 0 {hold + 50p} {vdd} {release} {vdd} {release + 50p} 0)
Xdriver restart command vdd 0 sg13g2_buf_2

Xdivider inp inn fb cnt_clk restart ib_div ib_c2c vdd 0 divider

* loads: the detector's feedback input, and the band counter's two clock buffers
Xpfd 0 fb 0 up upb dn dnb vdd 0 pfd
Xcount_rise count_rise cnt_clk vdd 0 sg13g2_buf_1
Xcount_fall count_fall cnt_clk vdd 0 sg13g2_buf_1

* The divider's balanced state is an equilibrium that only noise leaves, so start it unbalanced.
.ic v(xdivider.half_p)={vdd - 0.05} v(xdivider.half_n)={vdd - 0.35}

.control
set num_threads=1
option method=trap
let delays = vector(runs)
let offsets = vector(runs)
let counts = vector(runs)
let k = 0

* Each run asserts restart from a different divider state and releases it 2/runs input cycles later than
* the run before, so the runs cover one period of the first stage (a quarter cycle apart for eight runs).
while k < runs
  let hold_s = 2n + k * 2.32n / runs
  let release_s = 6n + k * 2 / (fin * runs)
  let stop_s = release_s + 6.5n
  alterparam hold = $&hold_s
  alterparam release = $&release_s
  reset
  tran 1p $&stop_s 0 3.3p
  meas tran vdd_v avg v(vdd) from=1n to=2n
  let half = vdd_v / 2
  meas tran released when v(restart)=$&half fall=1 td=$&release_s
  let settled_s = hold_s + 1n
  meas tran held_fb min v(fb) from=$&settled_s to=$&release_s
  meas tran held_count min v(cnt_clk) from=$&settled_s to=$&release_s
  meas tran first_fb when v(fb)=$&half rise=1 td=$&released
  let delays[k] = first_fb - released
  let counts[k] = floor(first_fb * fin) - floor(released * fin)
  let offsets[k] = (first_fb * fin - floor(first_fb * fin)) / fin
  let delay_ps = delays[k] * 1e12
  let cycles = delays[k] * fin
  let input_edges = counts[k]
  let offset_ps = offsets[k] * 1e12
  print k delay_ps cycles input_edges offset_ps held_fb held_count
  let k = k + 1
end

* the fb edge against the input's edge grid, and the delay from restart's fall over all runs
let delay_min_ps = vecmin(delays) * 1e12
let delay_max_ps = vecmax(delays) * 1e12
let delay_spread_ps = delay_max_ps - delay_min_ps
let offset_spread_ps = (vecmax(offsets) - vecmin(offsets)) * 1e12
let edges_min = vecmin(counts)
let edges_max = vecmax(counts)
print delay_min_ps delay_max_ps delay_spread_ps offset_spread_ps edges_min edges_max
.endc
.end
