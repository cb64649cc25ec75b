# Fallback current above an eighth

With the fallback copy made of one PMOS finger against the eight of the code diode, the pump in
fallback mode gave 63 uA at typical against 430 uA in normal mode, a ratio of 1/6.8 (1/6.7 at slow
and 1/6.8 at fast, DC runs with the bias block). At an eighth of the current the unit diode and the
sinks run near weak inversion, where the drain voltage difference between them counts for more.

Fix: the fallback copy is 3.4 um wide instead of one 4 um finger. The ratio is now 1/7.8 at typical,
1/7.7 at slow and 1/7.9 at fast.
