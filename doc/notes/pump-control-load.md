# Load on vctrl larger than C2

An AC run at 10 MHz (typical, static tank) measured the capacitance that each block puts on vctrl:
the pump 44 fF, the window comparators 43 fF, and the oscillator 79 fF in segmented mode and
379 fF in fallback mode. The oscillator alone then exceeds the 0.36 pF of C2 in the Loop section of the
architecture, so C1/C2 is about 12, not 22, with C1 at 8 pF.

The filter keeps its own C2 capacitor at 40 fF and switches in a 0.42 pF capacitor in segmented
mode, so C2 seen at vctrl is near 0.65 pF in both modes. Either the segment control side shrinks,
or C1 and R are scaled for the larger C2; the phase margin in the model must show which.
