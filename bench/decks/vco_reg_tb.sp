* vco_reg testbench: the core's regulated supply at its operating point by AC, and from a supply ramp
* Run from a corner folder two levels under the project (e.g. build/vco_reg_tt) that holds header.spice (kit
* models, .temp, .param vdd) and the kit's .spiceinit: ngspice -b ../../bench/decks/vco_reg_tb.sp
* The regulator's error amplifier is MS, a common-gate PMOS from its filtered reference vgf to vt, so vt follows vgf
* with T = L / (1 + L), L the loop gain around MS, the pass device MPT and vt; a test current into vgf gives T, and
* L = T / (1 - T). Rejection is v(vt) / v(vdd) with the supply rippled. A 2 ohm resistor stands in for the coil at DC
* and keeps the core from oscillating, so that the deck reads the regulator's own loop at the core's DC load.

.include header.spice
.include ../../build/netlist/vco_core.spice
.include ../../build/netlist/bias.spice

* supply: DC for the operating point and AC, a ramp from zero for the transient
.param ramp=1u
.csparam ramp_s={ramp}
Vsupply vdd 0 dc {vdd} ac 0 pwl(0 0 {ramp} {vdd})

* the start-up bypass high while the supply ramps and 1 us after, then low; low for the operating point and AC
Vstartup startup 0 dc 0 pwl(0 0 {ramp} {vdd} {ramp + 1u} {vdd} {ramp + 1.02u} 0)

* bias, with the pump's output into a diode as into its own block
Xbias ib_vco ib_cp ib_div ib_c2c ib_out ib_cmp ib_bank vdd 0 bias
XMload_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u

* the core, its tank replaced by the coil's DC path
Xcore outp outn ib_vco startup vdd 0 vco_core
Rshort outp outn 2

* test current into the filtered reference (AC only)
Iinject 0 xcore.xreg.vgf dc 0 ac 0

.options gminsteps=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vt_v = v(xcore.vt)
let vr_v = v(xcore.xreg.vr)
let tg_v = v(xcore.tg)
let well_v = v(xcore.well)
let pass_drop_v = v(vdd) - v(xcore.vt)
let core_ma = -i(vsupply) * 1e3
print vt_v vr_v tg_v well_v pass_drop_v core_ma
* loop gain through the reference
alter @iinject[acmag] = 1
ac dec 40 100k 10g
let tcl = v(xcore.vt) / v(xcore.xreg.vgf)
let lg = tcl / (1 - tcl)
let lg_db = db(lg)
let lg_deg = 180 / pi * cph(lg)
meas ac dc_gain_db find lg_db at=100k
meas ac ugf_hz when lg_db=0
meas ac phase_deg find lg_deg at=ugf_hz
let pm_deg = 180 + phase_deg
print pm_deg
wrdata vco_reg_loop.txt lg_db lg_deg
* supply rejection at vt
alter @iinject[acmag] = 0
alter @vsupply[acmag] = 1
ac dec 40 100k 10g
let rej_db = db(v(xcore.vt) / v(vdd))
meas ac rejection_25mhz_db find rej_db at=25meg
meas ac rejection_1mhz_db find rej_db at=1meg
wrdata vco_reg_rejection.txt rej_db
* start-up from a supply ramp: vt just before the bypass opens and 2 us after
let t_stop = ramp_s + 3u
tran 2n $&t_stop
let t_bypass = ramp_s + 0.98u
let t_end = ramp_s + 2.98u
meas tran vt_bypass find v(xcore.vt) at=$&t_bypass
meas tran vt_end find v(xcore.vt) at=$&t_end
wrdata vco_reg_tb.txt v(xcore.vt) v(xcore.xreg.vr) v(xcore.tg) v(vdd)
.endc
.end
