# Load on vctrl larger than C2

An AC run at 10 MHz (static tank, band 15) measured the capacitance that each block puts on vctrl at
typical: the pump 44 fF, the window comparators 43 fF, and the oscillator 79 fF in segmented mode and
379 fF in fallback mode. The oscillator's fallback load alone then exceeds the 0.36 pF of C2 in the
Loop section of the architecture, so C1/C2 cannot reach 22 with C1 at 8 pF.

The filter keeps its own C2 capacitor at 40 fF and switches in 0.30 pF in segmented mode. C2 seen at
vctrl is then 0.53 pF in segmented mode and 0.52 pF in fallback mode at typical, and 0.56 and 0.49 pF
at slow, where the varactor load is smaller. C1/C2 is about 15. Either the segment control side
shrinks, or C1 and R are scaled for the larger C2; the model's phase margin must show which.
The mode capacitor must follow the oscillator's segment load whenever the bank changes.
