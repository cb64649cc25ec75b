# Pump current ratio over corners

The ratio of pump current to the 50 uA reference moved by -8% at slow and +10% at fast, because
the code legs, the PMOS copy and the unit diode each ran at a drain voltage different from their
reference device.

Fix, partial: the code legs and the reference are self-cascoded (a 2 um bottom device under a
0.5 um top device), the unit mirror and the sinks use a longer channel, and the fallback keys are wider.
The pump alone still moves by about -3% and +5%, so Icp*R with the bias block is 11.74 V at slow,
12.74 V at typical and 13.98 V at fast (-7.8% and +9.7%), outside the +-7% for Icp*R in the Loop section of the architecture.
What is left is the unit diode against the replica sink, whose drain sits one switch drop below vctrl.
