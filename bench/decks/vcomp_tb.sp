* vcomp testbench: trip points and hysteresis, kickback onto vctrl, load on vctrl
* Run from a corner folder that holds header.spice (kit models, .temp, .param vdd) and the kit's .spiceinit.

.include header.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/vcomp.spice

Vsupply vdd 0 {vdd}
Vcomparator vdd vdd_comparator 0
Xbias ib_vco ib_cp ib_div ib_c2c ib_out ib_cmp ib_bank vdd 0 bias

* vctrl swept 0.3 -> 0.9 -> 0.3 V at 10 mV/us through the loop filter's resistor and C2
Vsweep sweep 0 pwl(0 0.3 2u 0.3 62u 0.9 122u 0.3)
Rfilter sweep vctrl 30k
C2 vctrl 0 360f
Xcomparator vctrl vc_hi vc_lo ib_cmp vdd_comparator 0 vcomp
Clogic_hi vc_hi 0 5f
Clogic_lo vc_lo 0 5f

* the same filter without the comparators, for kickback
Rcopy sweep vctrl_copy 30k
Ccopy vctrl_copy 0 360f

* second copy for the small-signal load on vctrl at 0.6 V
Vload vctrl_ac 0 dc 0.6 ac 1
Xload vctrl_ac load_hi load_lo ib_cmp_load vdd 0 vcomp
Xbias_load ib_vco_2 ib_cp_2 ib_div_2 ib_c2c_2 ib_out_2 ib_cmp_load ib_bank_2 vdd 0 bias

.control
set num_threads=1
option method=trap
op
let vmid = v(vdd) / 2
set vmid_s = $&vmid
tran 10n 122u 0 20n
meas tran vdd_v avg v(vdd) from=2u to=122u
meas tran hi_rise_v find v(vctrl) when v(vc_hi)=$vmid_s rise=1
meas tran hi_fall_v find v(vctrl) when v(vc_hi)=$vmid_s fall=1
meas tran lo_fall_v find v(vctrl) when v(vc_lo)=$vmid_s fall=1
meas tran lo_rise_v find v(vctrl) when v(vc_lo)=$vmid_s rise=1
let kick = v(vctrl) - v(vctrl_copy)
meas tran kick_max max kick from=2u to=122u
meas tran kick_min min kick from=2u to=122u
meas tran supply_a avg i(vcomparator) from=2u to=122u
let hi_threshold_v = (hi_rise_v + hi_fall_v) / 2
let lo_threshold_v = (lo_fall_v + lo_rise_v) / 2
let hi_hysteresis_mv = (hi_rise_v - hi_fall_v) * 1e3
let lo_hysteresis_mv = (lo_fall_v - lo_rise_v) * 1e3
let hi_fraction = hi_threshold_v / vdd_v
let lo_fraction = lo_threshold_v / vdd_v
let kickback_uv = max(abs(kick_max), abs(kick_min)) * 1e6
let power_uw = supply_a * vdd_v * 1e6
print vdd_v hi_threshold_v hi_hysteresis_mv lo_threshold_v lo_hysteresis_mv hi_fraction lo_fraction kickback_uv power_uw

ac lin 1 1meg 1meg
let load_1mhz_ff = real(imag(-i(vload) / v(vctrl_ac))) / (2 * pi * 1e6) * 1e15
let load_1mhz_ns = real(-i(vload) / v(vctrl_ac)) * 1e9
set load_1mhz_s = $&load_1mhz_ff
set conductance_s = $&load_1mhz_ns
ac lin 1 187.5meg 187.5meg
let load_ref_ff = real(imag(-i(vload) / v(vctrl_ac))) / (2 * pi * 187.5e6) * 1e15
let load_1mhz_ff = $load_1mhz_s
let load_1mhz_ns = $conductance_s
print load_1mhz_ff load_ref_ff load_1mhz_ns
.endc
.end
