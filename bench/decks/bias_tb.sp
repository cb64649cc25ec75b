* bias testbench: start-up from a supply ramp, output currents, supply ripple
* Run from a corner folder that holds header.spice (kit models, .temp, .param vdd) and the kit's .spiceinit.

.include header.spice
.include ../../build/netlist/bias.spice

* supply: 0 to vdd in 1 us, then 10 mV pp at 25 MHz from 12 us
Vramp vramp 0 pwl(0 0 1u {vdd})
Vripple vdd vramp sin(0 5m 25meg 12u 0 0)

Xbias ib_vco ib_cp ib_div ib_c2c ib_out ib_cmp ib_bank vdd 0 bias

* consumer diodes as in cp and vco_core, with current sense
.subckt consumer in vss
Vsense in d 0
XM d d vss vss sg13_lv_nmos w=4u l=1u ng=2 m=1 as=0.68p ad=0.76p ps=5.36u pd=4.76u
.ends
Xvco ib_vco 0 consumer
Xcp ib_cp 0 consumer
Xdiv ib_div 0 consumer
Xc2c ib_c2c 0 consumer
Xout ib_out 0 consumer
Xcmp ib_cmp 0 consumer
Xbank ib_bank 0 consumer

* a copy of the loop-filter resistor (rppd w=1u, 30 k) for Icp*R
XRcopy rtest 0 0 rppd w=1e-6 l=115e-6 m=1 b=0
Vrtest rtest 0 1

.control
set num_threads=1
option method=trap
tran 2n 16u 0 5n

meas tran vdd_v avg v(vramp) from=10u to=12u
meas tran ib_vco_ua avg i(v.xvco.vsense) from=10u to=12u
meas tran ib_cp_ua avg i(v.xcp.vsense) from=10u to=12u
meas tran ib_div_ua avg i(v.xdiv.vsense) from=10u to=12u
meas tran ib_c2c_ua avg i(v.xc2c.vsense) from=10u to=12u
meas tran ib_out_ua avg i(v.xout.vsense) from=10u to=12u
meas tran ib_cmp_ua avg i(v.xcmp.vsense) from=10u to=12u
meas tran ib_bank_ua avg i(v.xbank.vsense) from=10u to=12u
meas tran supply_ua avg i(vramp) from=10u to=12u
meas tran start_node avg v(xbias.start) from=10u to=12u

* settling: last crossing of 99 % of the value at 10 to 12 us
let level_cp = 0.99 * ib_cp_ua
let level_div = 0.99 * ib_div_ua
meas tran settle_cp_us when i(v.xcp.vsense)=level_cp cross=last
meas tran settle_div_us when i(v.xdiv.vsense)=level_div cross=last
meas tran bypass_open when v(xbias.fast)=0.5 fall=1
meas tran peak_cp_ua max i(v.xcp.vsense) from=1u to=12u
meas tran peak_div_ua max i(v.xdiv.vsense) from=1u to=12u

* ripple: peak-to-peak current under 10 mV pp at 25 MHz
meas tran rip_cp_max max i(v.xcp.vsense) from=14u to=16u
meas tran rip_cp_min min i(v.xcp.vsense) from=14u to=16u
meas tran rip_div_max max i(v.xdiv.vsense) from=14u to=16u
meas tran rip_div_min min i(v.xdiv.vsense) from=14u to=16u

let r_filter_kohm = 1 / abs(i(vrtest)[0]) / 1e3
let icp_r_over_vdd = ib_cp_ua * r_filter_kohm * 1e3 / vdd_v
let ripple_cp_pct = 100 * (rip_cp_max - rip_cp_min) / ib_cp_ua
let ripple_div_pct = 100 * (rip_div_max - rip_div_min) / ib_div_ua
let power_uw = supply_ua * vdd_v * -1e6
let overshoot_cp_pct = 100 * (peak_cp_ua / ib_cp_ua - 1)
let overshoot_div_pct = 100 * (peak_div_ua / ib_div_ua - 1)
let ib_vco_ua = ib_vco_ua * 1e6
let ib_cp_ua = ib_cp_ua * 1e6
let ib_div_ua = ib_div_ua * 1e6
let ib_c2c_ua = ib_c2c_ua * 1e6
let ib_out_ua = ib_out_ua * 1e6
let ib_cmp_ua = ib_cmp_ua * 1e6
let ib_bank_ua = ib_bank_ua * 1e6
let settle_cp_us = settle_cp_us * 1e6
let settle_div_us = settle_div_us * 1e6
let bypass_open_us = bypass_open * 1e6
let start_node_mv = start_node * 1e3
print vdd_v ib_vco_ua ib_cp_ua ib_div_ua ib_c2c_ua ib_out_ua ib_cmp_ua ib_bank_ua
print r_filter_kohm icp_r_over_vdd power_uw bypass_open_us settle_cp_us settle_div_us overshoot_cp_pct overshoot_div_pct
print ripple_cp_pct ripple_div_pct start_node_mv
.endc
.end
