# The loop filter's mode switch at slow and slow-cold

## Failure

With the mode capacitor raised from 0.30 to 0.50 pF (design review, LR-9), the model bench at slow failed: "the
filter fit misses the admittance by 9.0% somewhere" (run folder model_rc1, 2026-12-24). The fit of R in series
with C1, all beside C2, came within 1.7% up to 3 MHz and missed by up to 9% near 10 MHz. With the switch widened
from 2 to 8 um the slow corner passed, but slow-cold (ss, 1.14 V, -40 C) still missed by 9.9% (run folder
model_rc2). The crossing runs of commit d5f1463 had the same miss at slow-cold (17.4%) with the old switch.

## Cause

The mode capacitor hung from vctrl through a transmission gate, an NMOS with its gate at vdd and a PMOS with its
gate at vss, both with their channel at vctrl. At 0.6 V on a 1.14 V supply each half has about 0.55 to 0.6 V of
gate drive, at or under its threshold at ss and -40 C, so the gate conducted hardly at all and the capacitor sat
behind tens of kilohms: a pole inside the fit's band (100 kHz to 10 MHz), a real part that rises with frequency,
and a C2 that the loop sees only in part.

## Fix

The capacitor's top plate is on vctrl and its bottom plate is the switched end: one NMOS (4 um, two fingers) from
the bottom plate to vss, its gate at fallback_b, has the whole supply as gate drive at every corner, about 0.2
kOhm at slow-cold, which puts the pole above 1 GHz. In fallback the bottom plate floats and the capacitor leaves
vctrl but for the switch's junction capacitance in series with it. The PMOS half is gone.

The model bench then fitted the filter at every corner and crossing (run folder model_rc3, 2026-12-24), slow-cold
included. C2 seen at vctrl in segmented against fallback mode: 777 and 781 fF at tt, 831 and 761 at slow, 726 and
802 at fast, 821 and 711 at slow-cold: equal at the typical corner, and apart by up to 110 fF where the mode
capacitor's MIM and the segment lines' MOS loads move in opposite directions with the corner.
