* pll_ctrl, the control logic's RTL in Icarus through d_cosim, with CMOS bridges
* The run folder must hold pll_ctrl.vvp, which bench.rtl.build() compiles there, and ngspice must run in that
* folder. The bridges take their threshold and levels from the vdd parameter, not from the vdd pin, and refer
* to ground, so vss must be at 0 V. clock_to_output is the logic's delay from a clk_ctl edge to its outputs at
* the macro; its default is the late bound that flow/pll_ctrl.sdc holds restart and pfd_en to on the routed logic.
.subckt pll_ctrl_cosim clk_ctl cnt_clk vc_hi vc_lo rst_n cfg_we cfg_addr0 cfg_addr1 cfg_wdata0 cfg_wdata1
+ cfg_wdata2 cfg_wdata3 cfg_wdata4 cfg_wdata5 cfg_wdata6 cfg_wdata7 band0 band1 band2 band3 band4 seg0 seg1 seg2
+ seg3 seg4 seg5 seg6 fallback slew startup icp0 icp1 icp2 icp3 preset pfd_en restart lock out_of_range cal_fail
+ cfg_rdata0 cfg_rdata1 cfg_rdata2 cfg_rdata3 cfg_rdata4 cfg_rdata5 cfg_rdata6 cfg_rdata7 vdd vss vdd=1.2
+ clock_to_output=1.1n output_edge=50p

* inputs
* d_cosim takes a module's ports in declaration order, inputs and outputs apart, and each bus from its most
* significant bit.
Ain [clk_ctl cnt_clk vc_hi vc_lo rst_n cfg_we cfg_addr1 cfg_addr0 cfg_wdata7 cfg_wdata6 cfg_wdata5 cfg_wdata4
+ cfg_wdata3 cfg_wdata2 cfg_wdata1 cfg_wdata0] [dclk_ctl dcnt_clk dvc_hi dvc_lo drst_n dcfg_we dcfg_addr1
+ dcfg_addr0 dcfg_wdata7 dcfg_wdata6 dcfg_wdata5 dcfg_wdata4 dcfg_wdata3 dcfg_wdata2 dcfg_wdata1 dcfg_wdata0]
+ receiver
.model receiver adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic
Alogic [dclk_ctl dcnt_clk dvc_hi dvc_lo drst_n dcfg_we dcfg_addr1 dcfg_addr0 dcfg_wdata7 dcfg_wdata6 dcfg_wdata5
+ dcfg_wdata4 dcfg_wdata3 dcfg_wdata2 dcfg_wdata1 dcfg_wdata0] [dband4 dband3 dband2 dband1 dband0 dseg6 dseg5
+ dseg4 dseg3 dseg2 dseg1 dseg0 dfallback dslew dstartup dicp3 dicp2 dicp1 dicp0 dpreset dpfd_en drestart dlock
+ dout_of_range dcal_fail dcfg_rdata7 dcfg_rdata6 dcfg_rdata5 dcfg_rdata4 dcfg_rdata3 dcfg_rdata2 dcfg_rdata1
+ dcfg_rdata0] logic
.model logic d_cosim simulation="ivlng" sim_args=["pll_ctrl.vvp"] delay={clock_to_output}

* outputs
* The bridges drive the pins directly. A series resistor for each cell's drive made every run twice as slow,
* and the loop model's inputs draw no current, so it changed nothing else.
Aout [dband0 dband1 dband2 dband3 dband4 dseg0 dseg1 dseg2 dseg3 dseg4 dseg5 dseg6 dfallback dslew dstartup dicp0
+ dicp1 dicp2 dicp3 dpreset dpfd_en drestart dlock dout_of_range dcal_fail dcfg_rdata0 dcfg_rdata1 dcfg_rdata2
+ dcfg_rdata3 dcfg_rdata4 dcfg_rdata5 dcfg_rdata6 dcfg_rdata7] [band0 band1 band2 band3 band4 seg0 seg1
+ seg2 seg3 seg4 seg5 seg6 fallback slew startup icp0 icp1 icp2 icp3 preset pfd_en restart lock
+ out_of_range cal_fail cfg_rdata0 cfg_rdata1 cfg_rdata2 cfg_rdata3 cfg_rdata4 cfg_rdata5 cfg_rdata6
+ cfg_rdata7] driver_model
.model driver_model dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={output_edge} t_fall={output_edge}
.ends
