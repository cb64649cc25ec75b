* model bench: the loop model released from preset codes with a phase step at the detector
* Run from a folder that holds oscillator.osdi (model.build.osdi) and measured.spice, which the model bench writes
* from its block measurements (subcircuit pll_settled: pll_model with its bias settled from time 0), with the
* project's root on the sourcepath. The control script stops at the start, moves the reference so that its edge
* at the detector leads a feedback edge by the step, sets the release half a reference period earlier and resumes.

.control
pre_osdi oscillator.osdi
.endc

.include model/pll_model.spice
.include measured.spice
.param vdd=1.2 band0=0 band1=0 band2=0 band3=0 band4=1 seg0=1 seg1=1 seg2=1 seg3=1 seg4=0 seg5=0 seg6=0
.param fallback=0 start=30e-9 step=50e-12 after=1e-6 edge_step=0.5e-12 period=5.333333333e-9 edge=50e-12
.param first=1e-9
.csparam start={start} step={step} after={after} period={period} first={first} supply={vdd} edge={edge}
.options method=trap

Vsupply vdd 0 {vdd}
Vreference reference 0 pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
Rreference reference ref_in 50
Vpreset preset 0 pwl(0 {vdd} 1 {vdd} 1.0001 0)
Vpfd_en pfd_en 0 pwl(0 0 1 0 1.0001 {vdd})
Vrestart restart 0 0
Vdetune detune 0 0
Vband0 band0 0 {band0*vdd}
Vband1 band1 0 {band1*vdd}
Vband2 band2 0 {band2*vdd}
Vband3 band3 0 {band3*vdd}
Vband4 band4 0 {band4*vdd}
Vseg0 seg0 0 {seg0*vdd}
Vseg1 seg1 0 {seg1*vdd}
Vseg2 seg2 0 {seg2*vdd}
Vseg3 seg3 0 {seg3*vdd}
Vseg4 seg4 0 {seg4*vdd}
Vseg5 seg5 0 {seg5*vdd}
Vseg6 seg6 0 {seg6*vdd}
Vfallback fallback 0 {fallback*vdd}
Vslew slew 0 0
Vstartup startup 0 0
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 0
Vicp3 icp3 0 {vdd}

Xloop ref_in fb cnt_clk clk_ctl vctrl vc_hi vc_lo band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3 seg4 seg5 seg6
+ fallback slew startup icp0 icp1 icp2 icp3 preset pfd_en restart detune vdd 0 pll_settled edge_step={edge_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let stop_time = start + 1.5 * period + after
stop when time = $&start
tran 1p $&stop_time 0 100p

* the feedback period over the last rising edges, and the last feedback and reference edges
let half = supply / 2
meas tran fb_span trig v(fb) val=$&half rise=2 targ v(fb) val=$&half rise=5
meas tran fb_last when v(fb)=$&half rise=last
meas tran ref_last when v(xloop.xmodel.ref)=$&half rise=last
let fb_period = fb_span / 3
let target = fb_last + fb_period * ceil((start + period / 2 + step - fb_last) / fb_period)
let release = target - step - period / 2
let release_end = release + 100p
let shift = target - step - ref_last
let delay = first + shift - period * floor(shift / period)
let high = period / 2 - edge
print fb_period target release delay
alter @vreference[pulse] = [ 0 $&supply $&delay $&edge $&edge $&high $&period ]
alter @vpreset[pwl] = [ 0 $&supply $&release $&supply $&release_end 0 ]
alter @vpfd_en[pwl] = [ 0 0 $&release 0 $&release_end $&supply ]
resume
wrdata model_step.txt v(xloop.xmodel.ref) v(fb) v(vctrl) v(xloop.xmodel.frequency)
.endc
.end
