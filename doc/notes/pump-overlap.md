# Detector overlap too long

The first detector reset through a NAND, four inverters and a NAND with the enable. Its up/down
overlap was 386 ps at typical, far above the 250 ps allowed at slow. The TSPC stages alone cost
about 35 ps each, so the chain dominated.

Fix: the enable now sits in the reset gate itself (a complex gate), and the delay chain is a single
inverter, with the gate widths raised so no stage carries a large fan-out. The overlap, measured
as the time both pump switches are driven on, is now 215 ps at slow, 155 ps at typical and 115 ps
at fast (pump bench, no mismatch).
