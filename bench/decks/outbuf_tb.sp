* outbuf testbench: 6 GHz swing into 100 fF per side, current, delay against supply, input capacitance
* Run from a corner folder that holds header.spice (kit models, .temp, .param vdd) and the kit's .spiceinit.

.include header.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/outbuf.spice

.param fosc=6e9 amplitude=0.4 tank_cm=0.5
Vsupply vdd 0 {vdd}
Vbuffer vdd vdd_buffer 0
Xbias ib_vco ib_cp ib_div ib_c2c ib_out ib_cmp ib_bank vdd 0 bias

* tank stand-in: 0.8 V peak differential, the low end of the oscillator's swing, 100 ohm per side
Vtank_p tank_p 0 dc {tank_cm} ac 0.5 sin({tank_cm} {amplitude} {fosc} 0 0 0)
Vtank_n tank_n 0 dc {tank_cm} ac 0.5 180 sin({tank_cm} {amplitude} {fosc} 0 0 180)
Rtank_p tank_p inp 100
Rtank_n tank_n inn 100

Xbuffer inp inn outp outn ib_out vdd_buffer 0 outbuf
Cclock_p outp 0 100f
Cclock_n outn 0 100f

.control
set num_threads=1
option method=trap
tran 0.5p 4n 0 3.3p
let out_diff = v(outp) - v(outn)
let in_diff = v(inp) - v(inn)
meas tran vdd_v avg v(vdd) from=3n to=4n
meas tran diff_max max out_diff from=3n to=4n
meas tran diff_min min out_diff from=3n to=4n
meas tran single_max max v(outp) from=3n to=4n
meas tran single_min min v(outp) from=3n to=4n
meas tran supply_a avg i(vbuffer) from=3n to=4n
meas tran in_cross when in_diff=0 rise=1 td=3n
meas tran out_cross when out_diff=0 rise=1 td=3n
let diff_pp_mv = (diff_max - diff_min) * 1e3
let swing_mv = (single_max - single_min) * 1e3
let output_cm_v = (single_max + single_min) / 2
let current_ma = supply_a * 1e3
let power_mw = supply_a * vdd_v * 1e3
let delay_ps = (out_cross - in_cross) * 1e12
set delay_s = $&delay_ps
let vdd_up = vdd_v + 0.05
set vdd_s = $&vdd_v
print vdd_v diff_pp_mv swing_mv output_cm_v current_ma power_mw delay_ps

* delay against supply, from a second run 50 mV higher
alter vsupply dc = $&vdd_up
tran 0.5p 4n 0 3.3p
let out_diff = v(outp) - v(outn)
let in_diff = v(inp) - v(inn)
meas tran in_cross when in_diff=0 rise=1 td=3n
meas tran out_cross when out_diff=0 rise=1 td=3n
let delay_per_volt_ps = ((out_cross - in_cross) * 1e12 - $delay_s) / 0.05
print delay_per_volt_ps

* small-signal input capacitance per side at 6 GHz, differential drive
alter vsupply dc = $vdd_s
ac lin 1 6e9 6e9
let input_ff = real(imag(-i(vtank_p) / v(inp))) / (2 * pi * 6e9) * 1e15
print input_ff
.endc
.end
