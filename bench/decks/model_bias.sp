* model bench: bias block from a supply ramp of 1 us, pump and oscillator bias currents into their consumers
* Run from a folder that holds header.spice (kit models, .temp, .param vdd) and cells.spice (the leaf netlists).

.include header.spice
.include cells.spice

Vsupply vdd 0 pwl(0 0 1u {vdd})
Xbias ib_vco ib_cp ib_div ib_c2c ib_out ib_cmp ib_bank vdd 0 bias

* consumer diodes as in cp and vco_core, with current sense
.subckt consumer in vss
Vsense in diode 0
XM diode diode vss vss sg13_lv_nmos w=4u l=1u ng=2 m=1 as=0.68p ad=0.76p ps=5.36u pd=4.76u
.ends
Xvco ib_vco 0 consumer
Xcp ib_cp 0 consumer
Xdiv ib_div 0 consumer
Xc2c ib_c2c 0 consumer
Xout ib_out 0 consumer
Xcmp ib_cmp 0 consumer
Xbank ib_bank 0 consumer

.control
set wr_singlescale
set wr_vecnames
tran 2n 12u 0 5n
wrdata bias_settling.txt i(v.xcp.vsense) i(v.xvco.vsense)
.endc
.end
