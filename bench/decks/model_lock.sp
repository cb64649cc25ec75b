* model bench: cold start of the loop model with the control logic through d_cosim, to lock
* Run from a folder that holds pll_ctrl.vvp (bench.rtl.build), oscillator.osdi (model.build.osdi) and
* measured.spice, which the model bench writes from its block measurements (subcircuit pll_measured, the ports of
* pll_model, whose bias follows the bias block's measured settling from time 0), with the project's root on the
* sourcepath. The supply ramps from 0 in 1 us as in the bias block's run, and rst_n, low from 20 ns, is released at
* the end of the ramp. The run stops 0.2 us after lock is first set, or at its end. The detector senses edges within
* 20 ps here, which left the lock time as it was with 10 ps (and 10 ps within a nanosecond of 2 ps) in 6% fewer time
* points. logic_delay is the control logic's delay from a clk_ctl edge to its outputs at the macro (restart among
* them). With step set, the oscillator steps by that share settle after lock, and the run goes on through the loss of
* lock to lock again, and stops 0.2 us after that.

.control
pre_osdi oscillator.osdi
.endc

.include model/pll_model.spice
.include model/pll_ctrl.spice
.include measured.spice
.param vdd=1.2 detune=0 phase0=0 edge_step=20e-12 ramp=1e-6 stop=25e-6 hold=0.2e-6 logic_delay=200e-12
.param step=0 settle=0.5e-6
* the control script's copies take names of their own: after a run, detune also names the node's vector
.csparam stop={stop} hold={hold} supply={vdd} detune_start={detune} step={step} settle={settle}
.options method=trap

Vsupply vdd 0 pwl(0 0 {ramp} {vdd})
Vreference reference 0 pulse(0 {vdd} 2n 50p 50p 2.6167n 5.3333333n)
Rreference reference ref_in 50
* rst_n falls at 20 ns and rises at the end of the ramp. d_cosim sets its inputs before the RTL's processes wait on
* them, so a reset held low from time 0 reaches a domain's flops only on that domain's first clock edge; at
* slow-cold cnt_clk starts after the ramp, and its counter was never cleared (doc/notes, the cold start's reset
* edge). A silicon clear acts on the level; the falling edge stands in for it, as in the logic bench.
Vreset reset 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 {ramp} 0 {ramp+100p} {vdd})
Rreset reset rst_n 1k
Vdetune detune 0 pwl(0 {detune} 1 {detune})
Vwe cfg_we 0 0
Vaddr0 cfg_addr0 0 0
Vaddr1 cfg_addr1 0 0
Vdata0 cfg_wdata0 0 0
Vdata1 cfg_wdata1 0 0
Vdata2 cfg_wdata2 0 0
Vdata3 cfg_wdata3 0 0
Vdata4 cfg_wdata4 0 0
Vdata5 cfg_wdata5 0 0
Vdata6 cfg_wdata6 0 0
Vdata7 cfg_wdata7 0 0

Xloop ref_in fb cnt_clk clk_ctl vctrl vc_hi vc_lo band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3 seg4 seg5 seg6
+ fallback slew startup icp0 icp1 icp2 icp3 preset pfd_en restart detune vdd 0 pll_measured phase0={phase0}
+ edge_step={edge_step}
Xlogic clk_ctl cnt_clk vc_hi vc_lo rst_n cfg_we cfg_addr0 cfg_addr1 cfg_wdata0 cfg_wdata1 cfg_wdata2 cfg_wdata3
+ cfg_wdata4 cfg_wdata5 cfg_wdata6 cfg_wdata7 band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3 seg4 seg5 seg6
+ fallback slew startup icp0 icp1 icp2 icp3 preset pfd_en restart lock out_of_range cal_fail cfg_rdata0 cfg_rdata1
+ cfg_rdata2 cfg_rdata3 cfg_rdata4 cfg_rdata5 cfg_rdata6 cfg_rdata7 vdd 0 pll_ctrl_cosim vdd={vdd}
+ clock_to_output={logic_delay}
Clock lock 0 50f
Cout_of_range out_of_range 0 50f
Ccal_fail cal_fail 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let half = supply / 2
stop when v(lock) > $&half
tran 2n $&stop 0 200p
let locked_at = time[length(time) - 1]
* the step: through the loss of lock (lock low) to lock again
if step ne 0
  if locked_at lt stop
    let stepped_at = locked_at + settle
    let stepped_end = stepped_at + 10n
    let stepped = detune_start + step
    alter @vdetune[pwl] = [ 0 $&detune_start $&stepped_at $&detune_start $&stepped_end $&stepped ]
    delete all
    stop when v(lock) < $&half
    resume
  end
  let lost_at = time[length(time) - 1]
  if lost_at lt stop
    delete all
    stop when v(lock) > $&half
    resume
  end
  let locked_at = time[length(time) - 1]
end
let hold_end = locked_at + hold
if hold_end lt stop
  delete all
  stop when time = $&hold_end
  resume
end
let band = (v(band0) gt half) + 2*(v(band1) gt half) + 4*(v(band2) gt half) + 8*(v(band3) gt half) + 16*(v(band4) gt half)
let segments = (v(seg0) gt half) + (v(seg1) gt half) + (v(seg2) gt half) + (v(seg3) gt half) + (v(seg4) gt half) + (v(seg5) gt half) + (v(seg6) gt half)
let lock_bit = v(lock) gt half
let cal_fail_bit = v(cal_fail) gt half
let out_of_range_bit = v(out_of_range) gt half
let control = v(vctrl)
let frequency = v(xloop.xmodel.frequency)
let detuned = v(detune)
wrdata model_lock.txt band segments lock_bit cal_fail_bit out_of_range_bit control frequency detuned
.endc
.end
