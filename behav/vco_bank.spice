* Oscillator phase from vctrl and the codes, with the bank's loads
* The phase integrator sits here because only the bank sees vctrl and the codes. Use it with
* vco_core_behav, whose view carries no oscillation of its own.
.subckt vco_bank_behav outp outn vctrl band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3 seg4 seg5 seg6 fallback
+ slew startup ibias vdd vss top=6.6941g band_step=0.015955 segment_step=0.003306 tracking_step=0.0038422 centre=0.57457
+ width=0.47844 reference=6g amplitude=1.03 common=0.5 segment_load=30f

* The tuning defaults fit 16 typical transistor runs of the oscillator level with the bias block, div_cml and
* outbuf on the tank (bands 0 to 31, vctrl 0.3 to 0.9 V), weighted to band 16: within 0.21 MHz on band 16 and
* 1.8 MHz elsewhere.

* bias diode and control-side loads
Bdiode ibias vss I = 1.25m*pow(max(v(ibias,vss) - 0.35, 0), 2)
Rleak ibias vss 100meg
Csegment vctrl vss {segment_load}
Bswitch vctrl segments I = (0.5*(1 + tanh(40*(v(fallback,vss)/v(vdd,vss) - 0.5)))*1m + 1p)*v(vctrl,segments)
Csegments segments vss {7*segment_load}

* codes as numbers
Bband band vss V = 0.5*(1 + tanh(40*(v(band0,vss)/v(vdd,vss) - 0.5))) + 1*(1 + tanh(40*(v(band1,vss)/v(vdd,vss) - 0.5)))
+ + 2*(1 + tanh(40*(v(band2,vss)/v(vdd,vss) - 0.5))) + 4*(1 + tanh(40*(v(band3,vss)/v(vdd,vss) - 0.5)))
+ + 8*(1 + tanh(40*(v(band4,vss)/v(vdd,vss) - 0.5)))
Bcount count vss V = 0.5*(7 + tanh(40*(v(seg0,vss)/v(vdd,vss) - 0.5)) + tanh(40*(v(seg1,vss)/v(vdd,vss) - 0.5))
+ + tanh(40*(v(seg2,vss)/v(vdd,vss) - 0.5)) + tanh(40*(v(seg3,vss)/v(vdd,vss) - 0.5)) + tanh(40*(v(seg4,vss)/v(vdd,vss) - 0.5))
+ + tanh(40*(v(seg5,vss)/v(vdd,vss) - 0.5)) + tanh(40*(v(seg6,vss)/v(vdd,vss) - 0.5)))
Bmode mode vss V = 0.5*(1 + tanh(40*(v(fallback,vss)/v(vdd,vss) - 0.5)))

* varactor share of one segment, 1 at 0.45 V and 0 at 0.75 V
Bshare share vss V = 0.5 - 0.5*tanh((v(vctrl,vss) - centre)/width)/tanh(0.15/width)

* tank capacitance relative to band 31 with every segment at its least, and the frequency in GHz
Bcapacitance capacitance vss V = 1 + band_step*(31 - v(band,vss))
+ + (1 - v(mode,vss))*(segment_step*(7 - v(count,vss)) + tracking_step*v(share,vss))
+ + v(mode,vss)*(7*segment_step + tracking_step)*v(share,vss)
* The floor on the capacitance only matters during operating-point iterations, where the node can swing wide.
Bfrequency frequency vss V = 1e-9*top/sqrt(max(v(capacitance,vss), 0.25))

* phase integrator
* The capacitor holds only the phase offset from a fixed reference frequency, in cycles, so it
* stays small and keeps its precision over long runs. It starts at zero after the operating point.
Bphase vss phase I = (time > 0 ? 1 : 0)*(v(frequency,vss) - reference*1e-9)
Cphase phase vss 1n
Rphase phase vss 1e12

* tank drive
Bdrivep drivep vss V = common + 0.5*amplitude*sin(6.283185307179586*(reference*time + v(phase,vss)))
Bdriven driven vss V = common - 0.5*amplitude*sin(6.283185307179586*(reference*time + v(phase,vss)))
Rdrivep drivep outp 2
Rdriven driven outn 2
.ends
