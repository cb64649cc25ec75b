* Control logic through d_cosim around the behavioural loop model, one case of the logic bench
* Run by hand from a folder that holds pll_ctrl.vvp (bench.rtl.build), oscillator.osdi (model.build.osdi),
* copies of model/pll_model.spice and model/pll_ctrl.spice, and stimulus.sp. The logic bench writes stimulus.sp
* from a case file in tests/cases: the .tran line, rst_n, detune, the register strobes, and the parameters
* phase0 (the divider's phase at time 0) and edge_step (the model's step at an edge).

.control
pre_osdi oscillator.osdi
.endc

.include pll_model.spice
.include pll_ctrl.spice
.include stimulus.sp

* XSPICE devices force the truncation tolerance down to 1; the usual 7 is enough for the phase model and saves
* a tenth of the steps.
.options method=trap xtrtol=7

* supply and reference
* The reference comes from a 50 ohm source with 50 ps edges, its first rise at 2 ns.
Vdd vdd 0 1.2
Vreference reference_source 0 pulse(0 1.2 2n 50p 50p 2.6167n 5.3333n)
Rreference reference_source ref_in 50

* loop model and logic
Xloop ref_in fb cnt_clk clk_ctl vctrl vc_hi vc_lo band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3 seg4 seg5 seg6
+ fallback slew startup icp0 icp1 icp2 icp3 preset pfd_en restart detune vdd 0 pll_model phase0={phase0}
+ edge_step={edge_step}
Xlogic clk_ctl cnt_clk vc_hi vc_lo rst_n cfg_we cfg_addr0 cfg_addr1 cfg_wdata0 cfg_wdata1 cfg_wdata2 cfg_wdata3
+ cfg_wdata4 cfg_wdata5 cfg_wdata6 cfg_wdata7 band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3 seg4 seg5 seg6
+ fallback slew startup icp0 icp1 icp2 icp3 preset pfd_en restart lock out_of_range cal_fail cfg_rdata0 cfg_rdata1
+ cfg_rdata2 cfg_rdata3 cfg_rdata4 cfg_rdata5 cfg_rdata6 cfg_rdata7 vdd 0 pll_ctrl_cosim

* register read-back and status pins see a pad's load
Clock lock 0 50f
Cout_of_range out_of_range 0 50f
Ccal_fail cal_fail 0 50f

.control
set num_threads=1
run

* first detector enable, and the offset of the first feedback edge after it from the first reference edge
* A run whose detector never closes the loop prints no offset, because the measures would fail.
if vecmax(v(pfd_en)) gt 0.6
meas tran enable_at when v(pfd_en)=0.6 rise=1
meas tran reference_after when v(xloop.ref)=0.6 rise=1 from=$&enable_at
meas tran feedback_after when v(fb)=0.6 rise=1 from=$&enable_at
let acquire_offset = feedback_after - reference_after
print acquire_offset
end

* codes as numbers, bits as 0 or 1, then one sample each time step of the .tran line
let band = (v(band0) gt 0.6) + 2*(v(band1) gt 0.6) + 4*(v(band2) gt 0.6) + 8*(v(band3) gt 0.6) + 16*(v(band4) gt 0.6)
let seg = (v(seg0) gt 0.6) + 2*(v(seg1) gt 0.6) + 4*(v(seg2) gt 0.6) + 8*(v(seg3) gt 0.6) + 16*(v(seg4) gt 0.6) + 32*(v(seg5) gt 0.6) + 64*(v(seg6) gt 0.6)
let icp = (v(icp0) gt 0.6) + 2*(v(icp1) gt 0.6) + 4*(v(icp2) gt 0.6) + 8*(v(icp3) gt 0.6)
let rdata = (v(cfg_rdata0) gt 0.6) + 2*(v(cfg_rdata1) gt 0.6) + 4*(v(cfg_rdata2) gt 0.6) + 8*(v(cfg_rdata3) gt 0.6) + 16*(v(cfg_rdata4) gt 0.6) + 32*(v(cfg_rdata5) gt 0.6) + 64*(v(cfg_rdata6) gt 0.6) + 128*(v(cfg_rdata7) gt 0.6)
let rst_bit = v(rst_n) gt 0.6
let we_bit = v(cfg_we) gt 0.6
let lock_bit = v(lock) gt 0.6
let out_of_range_bit = v(out_of_range) gt 0.6
let cal_fail_bit = v(cal_fail) gt 0.6
let fallback_bit = v(fallback) gt 0.6
let slew_bit = v(slew) gt 0.6
let startup_bit = v(startup) gt 0.6
let preset_bit = v(preset) gt 0.6
let pfd_en_bit = v(pfd_en) gt 0.6
let restart_bit = v(restart) gt 0.6
let vc_hi_bit = v(vc_hi) gt 0.6
let vc_lo_bit = v(vc_lo) gt 0.6
let vctrl = v(vctrl)
let detune = v(detune)
let frequency = v(xloop.frequency)
linearize band seg icp rdata rst_bit we_bit lock_bit out_of_range_bit cal_fail_bit fallback_bit slew_bit startup_bit preset_bit pfd_en_bit restart_bit vc_hi_bit vc_lo_bit vctrl detune frequency
set wr_singlescale
set wr_vecnames
wrdata logic.txt band seg icp rdata rst_bit we_bit lock_bit out_of_range_bit cal_fail_bit fallback_bit slew_bit startup_bit preset_bit pfd_en_bit restart_bit vc_hi_bit vc_lo_bit vctrl detune frequency
.endc
.end
