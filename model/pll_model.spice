* Behavioural loop of the PLL: phase-model oscillator and divider (OpenVAF), XSPICE detector, pump with its measured
* current against vctrl, filter, window comparators and the control clock. The deck loads the compiled oscillator
* with pre_osdi (model/build.py). Every parameter is measured by the model bench at its corner; the defaults are the
* architecture's typical values, but for the divider's first edge after restart (restart_cycles, the latest over the
* release phases, in oscillator cycles) and the control clock's delay from the buffered reference (control_delay),
* which are the transistor cells' at tt (doc/notes, feedback divider restart).
.subckt pll_model ref_in fb cnt_clk clk_ctl vctrl vc_hi vc_lo band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3
+ seg4 seg5 seg6 fallback slew startup icp0 icp1 icp2 icp3 preset pfd_en restart detune vdd vss
+ f_norm=6e9 band_centre=16 cap_centre=1.001667 cap_band=0.014
+ cap_m3=0 cap_m2=0 cap_m1=0 cap_0=0 cap_p1=0 cap_p2=0 cap_p3=0
+ cap_track=0.01 cap_segment=0.0111 shape_square=0 segment_square=0 tap_low=0.375 tap_high=0.625
+ slew_time=2u restart_cycles=28.58 phase0=0 bias_pull=0 edge_step=0.5p
+ r=30k c1=8p c2_segmented=0.36p c2_fallback=0.36p preset_resistance=6k preset_level=0.5
+ pfd_delay=60p overlap=150p buffer_delay=40p edge=30p control_delay=113p pump_up_gain=1 pump_down_gain=1 balance=0
+ vc_high=0.78 vc_low=0.42 hysteresis=10m comparator_time=1n
+ up0=0.10m up1=0.30m up2=0.40m up3=0.42m up4=0.42m up5=0.42m up6=0.42m up7=0.42m up8=0.40m up9=0.30m up10=0.10m
+ dn0=0.10m dn1=0.30m dn2=0.40m dn3=0.42m dn4=0.42m dn5=0.42m dn6=0.42m dn7=0.42m dn8=0.40m dn9=0.30m dn10=0.10m
+ fup0=12.5u fup1=37.5u fup2=50u fup3=52.5u fup4=52.5u fup5=52.5u fup6=52.5u fup7=52.5u fup8=50u fup9=37.5u fup10=12.5u
+ fdn0=12.5u fdn1=37.5u fdn2=50u fdn3=52.5u fdn4=52.5u fdn5=52.5u fdn6=52.5u fdn7=52.5u fdn8=50u fdn9=37.5u fdn10=12.5u
+ bias_t0=0 bias_t1=0.2u bias_t2=0.4u bias_t3=0.6u bias_t4=0.8u bias_t5=1.0u bias_t6=1.1u bias_t7=1.2u bias_t8=1.31u
+ bias_t9=1.5u bias_i0=0 bias_i1=0.1 bias_i2=0.3 bias_i3=0.55 bias_i4=0.8 bias_i5=0.93 bias_i6=0.96 bias_i7=0.98
+ bias_i8=0.99 bias_i9=1

* bias current of the pump and the oscillator tail, as a share of its settled value, from the supply ramp at time 0
Bbias bias vss V = pwl(time, {bias_t0}, {bias_i0}, {bias_t1}, {bias_i1}, {bias_t2}, {bias_i2}, {bias_t3}, {bias_i3},
+ {bias_t4}, {bias_i4}, {bias_t5}, {bias_i5}, {bias_t6}, {bias_i6}, {bias_t7}, {bias_i7}, {bias_t8}, {bias_i8},
+ {bias_t9}, {bias_i9})

* oscillator, feedback divider and counter stage
Nosc vctrl band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3 seg4 seg5 seg6 fallback slew restart detune bias
+ fb_raw cnt_clk frequency vdd vss oscillator
.model oscillator pll_oscillator f_norm={f_norm} band_centre={band_centre} cap_centre={cap_centre} cap_band={cap_band}
+ cap_m3={cap_m3} cap_m2={cap_m2} cap_m1={cap_m1} cap_0={cap_0} cap_p1={cap_p1} cap_p2={cap_p2} cap_p3={cap_p3}
+ cap_track={cap_track} cap_segment={cap_segment} shape_square={shape_square} segment_square={segment_square}
+ tap_low={tap_low} tap_high={tap_high} slew_time={slew_time} restart_cycles={restart_cycles} phase0={phase0}
+ bias_pull={bias_pull} edge_step={edge_step}
Cfb_raw fb_raw vss 2f
Ccnt_clk cnt_clk vss 2f
Cfrequency frequency vss 1p

* inputs at half the supply; the reference's edges bound the time step so that the detector senses them exactly
Nref_edge ref_in ref_level vdd vss edge_sensor
.model edge_sensor pll_edge edge_step={edge_step}
Bref_half ref_half vss V = v(ref_in,vss) - 0.5*v(vdd,vss)
Bfb_half fb_half vss V = v(fb_raw,vss) - 0.5*v(vdd,vss)
Benable_half enable_half vss V = v(pfd_en,vss) - 0.5*v(vdd,vss)
Asense [%vd(ref_half vss) %vd(fb_half vss) %vd(enable_half vss)] [ref_sensed fb_sensed enable_d] sense
.model sense adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)

* both edges pass the same buffer delay, as the refbuf cells do
Aref_buffer ref_sensed ref_d buffer
Afb_buffer fb_sensed fb_d buffer
.model buffer d_buffer(rise_delay={buffer_delay} fall_delay={buffer_delay})

* detector: the AND gate carries the reset path, so the overlap is one parameter
Ahigh high_d pullup
.model pullup d_pullup
Alow low_d pulldown
.model pulldown d_pulldown
* the pump's charge balances with the feedback edge the measured balance from the reference edge, so the two
* flops' clock delays differ by it; a balance wider than the detector's delay adds to both, so neither is negative
.param balance_room={max(0, abs(balance)/2 - pfd_delay + 3p)}
Aup high_d ref_d low_d reset_d up_d up_b flop_up
Adn high_d fb_d low_d reset_d dn_d dn_b flop_down
.model flop_up d_dff(clk_delay={pfd_delay - 2p + balance/2 + balance_room} set_delay=1p reset_delay=1p ic=0
+ rise_delay=1p fall_delay=1p)
.model flop_down d_dff(clk_delay={pfd_delay - 2p - balance/2 + balance_room} set_delay=1p reset_delay=1p ic=0
+ rise_delay=1p fall_delay=1p)
Aboth [up_d dn_d] both_d both
.model both d_and(rise_delay={overlap - 3p} fall_delay=1p)
Adisable enable_d disable_d disable
.model disable d_inverter(rise_delay=1p fall_delay=1p)
Areset [both_d disable_d] reset_d reset
.model reset d_or(rise_delay=1p fall_delay=1p)

* pump: switch weights, code and mode, and the measured output currents against vctrl from 0.1 to 1.1 V
* pwl runs on along its end segments, so each table gets a point beyond the grid: the up current falls to zero at
* 1.2 V and the down current at 0 V, as the transistors' do at the rails, and past them both push vctrl back. Run
* on from the measured ends, the up current reversed below 0 V and drove vctrl to -1e289 V in a cold start.
Aswitches [up_d dn_d] [up_on dn_on] switches
.model switches dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={edge} t_fall={edge})
Bcode code vss V = (v(icp0,vss) > 0.5*v(vdd,vss) ? 1 : 0) + (v(icp1,vss) > 0.5*v(vdd,vss) ? 2 : 0)
+ + (v(icp2,vss) > 0.5*v(vdd,vss) ? 4 : 0) + (v(icp3,vss) > 0.5*v(vdd,vss) ? 8 : 0)
Bmode mode vss V = v(fallback,vss) > 0.5*v(vdd,vss) ? 1 : 0
Bup up_current vss V = (1 - v(mode,vss))*pwl(v(vctrl,vss), 0, {up0}, 0.1, {up0}, 0.2, {up1}, 0.3, {up2}, 0.4, {up3},
+ 0.5, {up4}, 0.6, {up5}, 0.7, {up6}, 0.8, {up7}, 0.9, {up8}, 1.0, {up9}, 1.1, {up10}, 1.2, 0)
+ + v(mode,vss)*pwl(v(vctrl,vss), 0, {fup0}, 0.1, {fup0}, 0.2, {fup1}, 0.3, {fup2}, 0.4, {fup3}, 0.5, {fup4}, 0.6, {fup5},
+ 0.7, {fup6}, 0.8, {fup7}, 0.9, {fup8}, 1.0, {fup9}, 1.1, {fup10}, 1.2, 0)
Bdn down_current vss V = (1 - v(mode,vss))*pwl(v(vctrl,vss), 0, 0, 0.1, {dn0}, 0.2, {dn1}, 0.3, {dn2}, 0.4, {dn3},
+ 0.5, {dn4}, 0.6, {dn5}, 0.7, {dn6}, 0.8, {dn7}, 0.9, {dn8}, 1.0, {dn9}, 1.1, {dn10}, 1.2, {dn10})
+ + v(mode,vss)*pwl(v(vctrl,vss), 0, 0, 0.1, {fdn0}, 0.2, {fdn1}, 0.3, {fdn2}, 0.4, {fdn3}, 0.5, {fdn4}, 0.6, {fdn5},
+ 0.7, {fdn6}, 0.8, {fdn7}, 0.9, {fdn8}, 1.0, {fdn9}, 1.1, {fdn10}, 1.2, {fdn10})
* While both switches are on the table's currents cancel as measured; a switch on alone delivers its current times
* its measured gain, which the pump's swing on C2 during the pulse moves away from 1
Bpump vctrl vss I = v(bias,vss)*v(code,vss)/8*(
+ v(dn_on)*v(down_current,vss)*({pump_down_gain} + (1 - {pump_down_gain})*v(up_on))
+ - v(up_on)*v(up_current,vss)*({pump_up_gain} + (1 - {pump_up_gain})*v(dn_on)))

* filter, the mode's share of C2, and the preset
Rzero vctrl zero {r}
Cone zero vss {c1}
Ctwo vctrl vss {min(c2_segmented, c2_fallback)}
Rleak vctrl vss 10g
Bsegmented vctrl segmented_share I = ((1 - v(mode,vss))*1m + 1p)*v(vctrl,segmented_share)
Csegmented segmented_share vss {max(c2_segmented - c2_fallback, 1e-18)}
Bfallback vctrl fallback_share I = (v(mode,vss)*1m + 1p)*v(vctrl,fallback_share)
Cfallback fallback_share vss {max(c2_fallback - c2_segmented, 1e-18)}
Bpreset vctrl vss I = (v(preset,vss) > 0.5*v(vdd,vss) ? 1 : 0)*(v(vctrl,vss) - {preset_level}*v(vdd,vss))/{preset_resistance}

* window comparators on a filtered copy of vctrl; each state moves its own threshold by half the hysteresis
Bcopy copy vss V = v(vctrl,vss)
Rcopy copy filtered 1k
Cfiltered filtered vss {comparator_time/1k}
Bhigh high_target vss V = 0.5*(1 + tanh((v(filtered,vss) - {vc_high} + {hysteresis}*(v(high_state,vss) - 0.5))/1m))
Rhigh high_target high_state 1k
Chigh high_state vss 100f
Blow low_target vss V = 0.5*(1 + tanh(({vc_low} - v(filtered,vss) + {hysteresis}*(v(low_state,vss) - 0.5))/1m))
Rlow low_target low_state 1k
Clow low_state vss 100f
Bvc_hi hi_drive vss V = v(vdd,vss)*v(high_state,vss)
Bvc_lo lo_drive vss V = v(vdd,vss)*v(low_state,vss)
Rvc_hi hi_drive vc_hi 100
Rvc_lo lo_drive vc_lo 100

* control clock, the buffered reference divided by two
Atoggle toggle_d ref_d low_d low_d control_d toggle_d control
.model control d_dff(clk_delay={control_delay - 1p} set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)

* outputs at supply levels; ref is the reference as the detector sees it
Adrive [ref_d fb_d control_d] [ref_level fb_level control_level] drive
.model drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={edge} t_fall={edge})
Bref ref_source vss V = v(vdd,vss)*v(ref_level)
Bfb fb_source vss V = v(vdd,vss)*v(fb_level)
Bcontrol control_source vss V = v(vdd,vss)*v(control_level)
Rref ref_source ref 100
Rfb fb_source fb 100
Rcontrol control_source clk_ctl 100
Cref ref vss 2f

* input pins
Cstartup startup vss 1f
Cslew slew vss 1f
.ends pll_model
