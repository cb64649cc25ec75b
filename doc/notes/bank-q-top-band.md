# vco_bank: Q of 29 at the top band code

The bank's own bench (bench/decks/bank_q_tb.sp: 1 V differential at 6 GHz on outp and outn, vctrl 0.6 V, four
segments at the high tap) read the least Q over the 32 band codes as 29.29 at tt, at band 31, on the schematic of
commit d0f2890 with its wire loads (scratch runs, 2026-12-23). At slow the worst was 30.19 at band 0 and at
fast 27.08 at band 31, against the specification's 30.

At band 31 every switch is off and its drain and source hang on the 21 kOhm resistors RBP and RBN. Each off
switch's junction capacitance in parallel with 21 kOhm has a Q near 8 at 6 GHz, and it sits in series with the
bit's capacitors, so the off bits carry most of the loss. At band 0 the switches are on and their Ron sets the Q,
which is lowest at slow (hot, 1.14 V).

Three changes were tried on the same deck at tt, slow and fast (bands 0, 15 and 31): resistors four times longer
took band 31 from 29.3 to 37.3 at tt; gate-bias resistors four times longer helped too but added 30 fF of rppd
capacitance to every band; varactors of 0.13 um took band 31 to 33.4 but cut its capacitance by 16 fF. The bank now has 42 kOhm resistors
(rppd 80 um) and switches 1.2 times wider, which read q_min 36.4 at tt (band 31), 34.4 at slow (band 1) and
33.5 at fast (band 31) over all 32 codes, and the top band's capacitance rose from 181 to 192 fF at tt. The
drain and source now settle twice as slowly after a band step, so the oscillator level's settled runs dwell twice
as long after one.
