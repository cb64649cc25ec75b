* Oscillator and feedback divider as one phase model, fitted to transistor runs of the oscillator level
* The loop bench's settling run uses it in place of vco, divider and outbuf when the whole transistor loop would
* take over 30 minutes a corner. The frequency is a quadratic in vctrl around centre, fitted to transistor runs
* at the corner's preset codes, so its band and segment codes are in the fit, not in ports. It has no
* oscillation of its own: the divided phase drives fb and cnt_clk directly, so the run needs no 6 GHz steps.
.subckt oscillator_fit vctrl fb cnt_clk vdd vss f0=6g k1=30meg k2=0 centre=0.6 division=32 reference=6g
+ control_load=30f sharpness=20

* vctrl sees the tracking segment's control side
Ccontrol vctrl vss {control_load}

* oscillator frequency in GHz
Bfrequency frequency vss V = 1e-9*(f0 + k1*(v(vctrl,vss) - centre) + k2*pow(v(vctrl,vss) - centre, 2))

* phase integrator: the capacitor holds the phase offset from the reference frequency, in oscillator cycles,
* and starts at zero after the operating point
Bphase vss phase I = (time > 0 ? 1 : 0)*(v(frequency,vss) - reference*1e-9)
Cphase phase vss 1n
Rphase phase vss 1e12

* divided outputs: fb rises each time the oscillator's phase passes a multiple of division cycles, and cnt_clk
* toggles on fb's rising edges as the counter stage does
Bfb fb vss V = 0.5*v(vdd,vss)*(1 + tanh(sharpness*sin(6.283185307179586*(reference*time + v(phase,vss))/division)))
Bcount cnt_clk vss V = 0.5*v(vdd,vss)*(1 + tanh(sharpness*sin(3.141592653589793*(reference*time + v(phase,vss))/division)))
.ends
