# bias: vref_i filter too slow for start-up

The vref_i reference is filtered below 100 kHz, so its time constant is above 1.6 us. In the first cut
(divider 100 k + 100 k, series 400 k, 8 pF) ib_vco and ib_cp were still 40 % low 3 us after a 1 us supply ramp,
which is past the start-up step of the sequencer.

A transmission gate now shorts the filter resistor during start-up. A timer capacitor, held at 0 V until the
beta multiplier runs and then charged from a copy of the vref_i current, opens the gate 1.4 to 2.9 us after the
ramp starts (fast and hot to slow and cold). ib_cp is within 1 % of its final value 1.2 to 1.5 us after the ramp
starts at the five corners run.

Two earlier versions failed at the crossings and are gone:
- A separate low-impedance precharge divider, switched off at the end of start-up, left its midpoint floating.
  At ff and 125 C that node drifted to 1.07 V and leaked through the open gate, so ib_cp read 0.3 % high.
- The timer was charged from the beta multiplier, whose current doubles from -40 C to 125 C. At ff, 125 C and
  1.14 V the bypass opened during the ramp, and ib_cp took 7.5 us to settle to 1 %.

The filter is now the 100 k + 100 k divider feeding 1.6 M into 2 pF (48 kHz). Its 50 k source impedance settles
within 0.1 us while the bypass is closed. Once the bypass opens, both ends of the gate sit at the same voltage.
