# Static phase error spread under mismatch

With 12 mismatch samples at slow the locked offset spread by 5.8 ps (one sigma), and the DC up/down
mismatch at 0.6 V explained little of it. The pump alone, driven by ideal aligned 250 ps pulses with
mismatch switched on in one group of devices at a time (mm_ok=0 on the others), showed that the
sources, sinks and their replicas dominate (3.6 ps sigma), the steering switches add about 1 ps and
the two amplifiers under 0.5 ps. Switching mismatch on in the detector alone gave about as much as
the pump alone.

Fix, partial: the replica runs at half the output current instead of a quarter, and the sources,
sinks and replicas went to 2 um (NMOS) and 0.8 um (PMOS) length at four times the area. The spread
at slow fell to 5.0 ps sigma over 12 samples, with the mean near zero. Over 30 samples the locked
offset is -0.3 +- 3.2 ps at typical, -0.9 +- 4.1 ps at slow and -2.5 +- 2.6 ps at fast (mean and one
sigma), so mean and three sigma stay within 13.3 ps. The detector's share is left; wider detector
devices would load the reference buffer further (its ref input is already about 14 fF).
