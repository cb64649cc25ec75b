* power testbench: the pll's blocks wired as in spice/pll.spice, each on a supply of its own
* The bank is its joined extraction (build/layout/vco_bank.pex.spice, made by make layout), as every bench has it.
* Run from a corner folder two levels below the project (for example build/power_tt) that holds header.spice
* (kit models, .temp, .param vdd coil_q) and the kit's .spiceinit. The loop is held open at the preset
* (vctrl at half the supply, detector reset) with the reference, divider and output buffer running, which is
* the locked loop's power but for the pump's pulses of a few picoseconds a cycle.

.include header.spice
.include ../../build/netlist/vco_core.spice
.include ../../build/layout/vco_bank.pex.spice
.include ../../build/netlist/pfd.spice
.include ../../build/netlist/cp.spice
.include ../../build/netlist/lpf.spice
.include ../../build/netlist/div_cml.spice
.include ../../build/netlist/cml2cmos.spice
.include ../../build/netlist/tspc_div2.spice
.include ../../build/netlist/clkgate.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/outbuf.spice
.include ../../build/netlist/vcomp.spice
.include ../../build/netlist/refbuf.spice
.include ../../spice/coil.spice
.include ../../spice/vco.spice
.include ../../spice/divider.spice

* typical preset codes of the loop, pump code 8
.param band=18 segments=1

* one supply a block
Vrefbuf vdd_refbuf 0 {vdd}
Vcontrol_clock vdd_control_clock 0 {vdd}
Vpfd vdd_pfd 0 {vdd}
Vcp vdd_cp 0 {vdd}
Vlpf vdd_lpf 0 {vdd}
Vvcomp vdd_vcomp 0 {vdd}
Vvco vdd_vco 0 {vdd}
Vdivider vdd_divider 0 {vdd}
Voutbuf vdd_outbuf 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vlogic vdd 0 {vdd}

* reference through 50 Ohm with 50 ps edges
Vreference reference 0 pulse(0 {vdd} 1n 50p 50p 2.6167n 5.3333n)
Rreference reference ref_in 50

* codes and controls as logic outputs
.param bit0={band - 2 * floor(band / 2)} bit1={floor(band / 2) - 2 * floor(band / 4)}
.param bit2={floor(band / 4) - 2 * floor(band / 8)} bit3={floor(band / 8) - 2 * floor(band / 16)}
.param bit4={floor(band / 16) - 2 * floor(band / 32)}
Vband0 band0 0 {vdd * bit0}
Vband1 band1 0 {vdd * bit1}
Vband2 band2 0 {vdd * bit2}
Vband3 band3 0 {vdd * bit3}
Vband4 band4 0 {vdd * bit4}
Vseg0 seg0 0 {segments > 0 ? vdd : 0}
Vseg1 seg1 0 {segments > 1 ? vdd : 0}
Vseg2 seg2 0 {segments > 2 ? vdd : 0}
Vseg3 seg3 0 {segments > 3 ? vdd : 0}
Vseg4 seg4 0 {segments > 4 ? vdd : 0}
Vseg5 seg5 0 {segments > 5 ? vdd : 0}
Vseg6 seg6 0 {segments > 6 ? vdd : 0}
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 0
Vicp3 icp3 0 {vdd}
Vfallback fallback 0 0
Vslew slew 0 0
Vpreset preset 0 {vdd}
Vpfd_en pfd_en 0 0
Vstartup startup 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
Vrestart restart 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)

* blocks
Xrefbuf ref_in ref vdd_refbuf 0 refbuf
Xcontrol_clock ref 0 clk_ctl vdd_control_clock 0 tspc_div2
Xpfd ref fb pfd_en up upb dn dnb vdd_pfd 0 pfd
Xcp up upb dn dnb vctrl icp0 icp1 icp2 icp3 fallback ib_cp vdd_cp 0 cp
Xlpf vctrl preset fallback vdd_lpf 0 lpf
Xvcomp vctrl vc_hi vc_lo ib_cmp vdd_vcomp 0 vcomp
Xvco tank_p tank_n vctrl band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3 seg4 seg5 seg6 fallback slew startup ib_vco
+ ib_bank vdd_vco 0 vco
Xdivider tank_p tank_n fb cnt_clk restart ib_div ib_c2c vdd_divider 0 divider
Xoutbuf tank_p tank_n clk_out_p clk_out_n ib_out vdd_outbuf 0 outbuf
Xbias ib_vco ib_cp ib_div ib_c2c ib_out ib_cmp ib_bank vdd_bias 0 bias

* lanes and the logic's inputs
Clane_p clk_out_p 0 100f
Clane_n clk_out_n 0 100f
Cclk_ctl clk_ctl 0 5f
Ccnt_clk cnt_clk 0 5f
Cvc_hi vc_hi 0 5f
Cvc_lo vc_lo 0 5f

.ic v(tank_p)=0.62 v(tank_n)=0.58

* Averages over four reference cycles from 128 ns, after the start-up bypass and the divider's restart.
* A step limit of 3.3 ps gives 50 steps a 6 GHz cycle.
.control
set num_threads=1
option method=trap
tran 3.3p 149.34n 0 3.3p
meas tran i_refbuf avg i(vrefbuf) from=128n to=149.33n
meas tran i_control_clock avg i(vcontrol_clock) from=128n to=149.33n
meas tran i_pfd avg i(vpfd) from=128n to=149.33n
meas tran i_cp avg i(vcp) from=128n to=149.33n
meas tran i_lpf avg i(vlpf) from=128n to=149.33n
meas tran i_vcomp avg i(vvcomp) from=128n to=149.33n
meas tran i_vco avg i(vvco) from=128n to=149.33n
meas tran i_divider avg i(vdivider) from=128n to=149.33n
meas tran i_outbuf avg i(voutbuf) from=128n to=149.33n
meas tran i_bias avg i(vbias) from=128n to=149.33n
meas tran fb_period trig v(fb) val=0.6 rise=20 targ v(fb) val=0.6 rise=24
let supply = @vlogic[dc]
let total = 0
foreach block refbuf control_clock pfd cp lpf vcomp vco divider outbuf bias
  let current = i_$block
  let power = -current * supply * 1e3
  echo power_mw_$block = $&power
  let total = total + power
end
echo power_mw_total = $&total
let frequency = 32 * 4 / fb_period / 1e9
echo oscillator_ghz = $&frequency
rusage totcputime tranpoints
.endc
.end
