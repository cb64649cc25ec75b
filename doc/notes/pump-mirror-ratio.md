# Pump current ratio over corners

The ratio of pump current to the 50 uA reference moved by -8% at slow and +10% at fast, because
the code legs, the PMOS copy and the unit diode each ran at a drain voltage different from their
reference device.

Fix, partial: the code legs and the reference are self-cascoded (a 2 um bottom device under a
0.5 um top device), the unit mirror and the sinks use 1 um length, and the fallback keys are wider.
The pump alone still moves by about -6% and +7%, so Icp*R with the bias block is 11.6 V at slow,
12.6 V at typical and 13.9 V at fast, outside the +-7% for Icp*R in the Loop section of the architecture.
What is left is the unit diode against the replica sink, whose drain sits one switch drop below vctrl.
