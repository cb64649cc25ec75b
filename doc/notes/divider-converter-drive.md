# cml2cmos stopped at 3.6 GHz out when loaded by the divider stage

The converter is a pair of AC-coupled self-biased inverters held in antiphase by weak cross-coupled
inverters, followed by an output inverter. With that output inverter driving a TSPC stage of 8 um clock
gate width, the output no longer reached the rails at 7.2 GHz in, slow, and the period jittered by 3%.
A larger first stage made it worse (more load on div_cml), and cross-coupling a second inverter pair
made the converter hang on its own hysteresis.

Fix: one tapered buffer (2/4 um, then 3/6 um) after the amplifier, and a TSPC stage with 5.4 um of clock
gate instead of 8.2 um that still halves 5 GHz at slow. The pair now divides up to 7.8 GHz at slow.
Trimming the buffer ratio to centre the duty cycle (52 to 53% at typical) broke 7.2 GHz at slow, so the
ratio stays at 2.

The keeper-based converter described here was later replaced for the slow-cold crossing (see the note on
that crossing). Its drive stage still tapers into the output inverter.
