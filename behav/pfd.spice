* Tri-state phase-frequency detector, XSPICE flip-flops with a delayed reset
.subckt pfd_behav ref fb pfd_en up upb dn dnb vdd vss overlap=150p

* input pins
Cref ref vss 2f
Cfb fb vss 2f
Cenable pfd_en vss 1f

* thresholds at half the supply
Bref ref_half vss V = v(ref,vss) - 0.5*v(vdd,vss)
Bfb fb_half vss V = v(fb,vss) - 0.5*v(vdd,vss)
Benable enable_half vss V = v(pfd_en,vss) - 0.5*v(vdd,vss)
Asense [%vd(ref_half vss) %vd(fb_half vss) %vd(enable_half vss)] [ref_d fb_d enable_d] pfd_sense
.model pfd_sense adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)

* flip-flops
Ahigh high_d pfd_high
.model pfd_high d_pullup
Alow low_d pfd_low
.model pfd_low d_pulldown
Aup high_d ref_d low_d reset_d up_d upb_d pfd_flop
Adn high_d fb_d low_d reset_d dn_d dnb_d pfd_flop
.model pfd_flop d_dff(clk_delay=25p set_delay=25p reset_delay=25p ic=0 rise_delay=1p fall_delay=1p)

* reset path
* The AND gate carries the whole reset delay, so the overlap of up and dn is set by one parameter.
Aboth [up_d dn_d] both_d pfd_both
.model pfd_both d_and(rise_delay={overlap-40p} fall_delay=10p)
Adisable enable_d disable_d pfd_disable
.model pfd_disable d_inverter(rise_delay=10p fall_delay=10p)
Areset [both_d disable_d] reset_d pfd_reset
.model pfd_reset d_or(rise_delay=10p fall_delay=10p)

* outputs at supply levels
Adrive [up_d upb_d dn_d dnb_d] [up_unit upb_unit dn_unit dnb_unit] pfd_drive
.model pfd_drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
Bup up_source vss V = v(vdd,vss)*v(up_unit)
Bupb upb_source vss V = v(vdd,vss)*v(upb_unit)
Bdn dn_source vss V = v(vdd,vss)*v(dn_unit)
Bdnb dnb_source vss V = v(vdd,vss)*v(dnb_unit)
Rup up_source up 100
Rupb upb_source upb 100
Rdn dn_source dn 100
Rdnb dnb_source dnb 100
.ends
