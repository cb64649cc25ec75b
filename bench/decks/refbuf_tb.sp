* refbuf testbench: edges and delay into the pfd reference input and one tspc_div2 clock
* Run from a corner folder that holds header.spice (kit models, .temp, .param vdd) and the kit's .spiceinit.

.include header.spice
.include ../../build/netlist/refbuf.spice
.include ../../build/netlist/pfd.spice
.include ../../build/netlist/tspc_div2.spice

.param fref=187.5meg edge=100p
Vsupply vdd 0 {vdd}
Vbuffer vdd vdd_buffer 0

* 187.5 MHz CMOS reference, 100 ps edges, 100 ohm source
Vref source 0 pulse(0 {vdd} 0.5n {edge} {edge} {0.5/fref-edge} {1/fref})
Rsource source ref_in 100

Xbuffer ref_in ref vdd_buffer 0 refbuf

* loads: the detector's reference input and the control-clock divider
Xpfd ref ref vdd up upb dn dnb vdd 0 pfd
Xdivider ref 0 clk_ctl vdd 0 tspc_div2

.control
set num_threads=1
option method=trap
tran 1p 12n 0 5p
let v10 = 0.1 * v(vdd)
let v50 = 0.5 * v(vdd)
let v90 = 0.9 * v(vdd)
meas tran vdd_v avg v(vdd) from=1n to=11n
meas tran rise_start when v(ref)=v10 rise=2
meas tran rise_end when v(ref)=v90 rise=2
meas tran fall_start when v(ref)=v90 fall=2
meas tran fall_end when v(ref)=v10 fall=2
meas tran in_rise when v(ref_in)=v50 rise=2
meas tran out_rise when v(ref)=v50 rise=2
meas tran in_fall when v(ref_in)=v50 fall=2
meas tran out_fall when v(ref)=v50 fall=2
meas tran out_rise3 when v(ref)=v50 rise=3
meas tran supply_a avg i(vbuffer) from=5.833n to=11.167n
meas tran charge_in integ i(vref) from=5.7n to=8.3n
let rise_ps = (rise_end - rise_start) * 1e12
let fall_ps = (fall_start - fall_end) * -1e12
let delay_rise_ps = (out_rise - in_rise) * 1e12
let delay_fall_ps = (out_fall - in_fall) * 1e12
let duty_pct = 100 * (out_fall - out_rise) / (out_rise3 - out_rise)
let power_uw = supply_a * vdd_v * 1e6
let input_ff = -charge_in / vdd_v * 1e15
print vdd_v rise_ps fall_ps delay_rise_ps delay_fall_ps duty_pct power_uw input_ff
.endc
.end
