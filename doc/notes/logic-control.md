# Control logic (pll_ctrl)

pll_ctrl is the SystemVerilog block in `rtl/` that calibrates the oscillator, closes the loop and watches lock.
It runs on clk_ctl (the reference divided by two, 93.75 MHz) except for the band counter, which runs on cnt_clk
(fvco/64). Every file holds one module:

| Module | Job |
|---|---|
| pll_ctrl | top level: reset synchroniser, input synchronisers, the registered thermometer decode of the segment count |
| pll_ctrl_sequencer | start-up, band search, segment search or band trim, lock, tracking, watch and cal_fail |
| pll_ctrl_window | the control side of a count: opens the gate for 128 or 32 clk_ctl cycles, waits for the acknowledge or times out |
| pll_ctrl_counter | cnt_clk domain: its own reset synchroniser, a synchronised gate and a counter for each edge, the sum and the toggle acknowledge, an activity divider |
| pll_ctrl_filter | vc_hi or vc_lo: two-flop synchroniser and a majority of five samples |
| pll_ctrl_registers | register port: synchronised strobe, capture on its rising edge |
| pll_ctrl_sync | two-flop synchroniser on either edge, with a simulation-only metastable model |
| pll_ctrl_reset | reset synchroniser: asserted at once, released on the second clock edge |

`yosys -p "read_slang rtl/*.sv; synth -top pll_ctrl"` synthesises it (279 flip-flops) and
`verilator --lint-only -Wall rtl/*.sv --top-module pll_ctrl` is clean. The two waivers in the sources are an
unused parameter that only seeds the metastable model, and the top four write-data bits that no register uses.

## Normal operation

After reset the sequencer holds startup and preset high and the detector disabled, with band 16 and segment
count 4. Start-up ends once four edges of a divide-by-16 of cnt_clk have passed into the clk_ctl domain (and at
least 24 cycles have gone by), or at 94 cycles (1.0 us) at the latest. The mode written so far is loaded then.

The band search is a five-step binary search. Each step sets one bit, waits (10 cycles after start-up, 5 after
that), and counts both edges of cnt_clk over 256 reference cycles, which reads 256 at 6 GHz. A count over 256
clears the bit, so a tie stays on the faster band. The search ends on band 0 or 31 only after a last check: band
31 was counted in its own step, band 0 gets one more window, and a count more than one away from 256 sets the
sticky out_of_range.

The loop is then closed. preset falls and the feedback divider is restarted: restart is high and pfd_en low for
two cycles, and both change on one clk_ctl edge. The divider's first feedback edge comes about 27 to 30 oscillator
cycles after restart falls (its last stage's gate shortens the first count by eight), so it lands within about
1 ns of the reference edge after the release, however late the routed logic releases restart inside its
constraint (doc/notes, calibration after a divider restart). The same restart follows every step of the segment
search and every band move. After 1.7 us of acquisition the segment search starts at count 4 with bounds 0 and 7:
vc_hi moves the lower bound up and vc_lo the upper bound down, the next trial is the upper middle of what remains,
and each trial waits 160 cycles (1.7 us), the slowest pull-in of that lag at the corners and crossings with vctrl's
overshoot. When the bounds cross with vctrl still outside, the band moves by one towards vctrl and the
search starts again with full bounds at the count nearest the old frequency (four counts a band, so count 7 on
band 16 becomes count 3 on band 17). In fallback mode there is no segment search: the band moves by one on the
comparators, with 1.0 us after each move, at most twice.

With vctrl inside, a 32-cycle window (64 reference cycles) that reads 63 to 65 sets lock. Two windows in a row
off by 2 or more rerun everything from the band search.

## Lock, tracking and the watch

While locked the 64-cycle windows run back to back, and two in a row off by 2 or more clear lock and
recalibrate. In segmented mode slew is high all the time the loop is locked, so a tracking step slews its
segment line. vc_hi held for 16 cycles in a row, or for half of the last four 16-cycle blocks (64 cycles,
0.68 us, judged as each block ends), steps the count up by one and vc_lo likewise down by one, followed by 384
cycles (4.1 us, two time constants of the line) before the next step. The second rule lets a comparator that
chatters near 50% duty at a threshold step (see the note on comparator chatter at a threshold). A tracking step
does not restart the divider, because the slewed step keeps the loop in lock and a restart would put a phase step
on the forwarded clock.

Only with no step left in the direction of vctrl (count 7 with vc_hi, count 0 with vc_lo, fallback, or
tracking disabled) is the time spent outside counted, and 512 cycles (5.5 us) clear lock and recalibrate (second
review, SR-1; design review, LR-13). Only 64 cycles in a row inside the window clear that time, because a cycle
slip sweeps vctrl through the window for a few tens of nanoseconds (see the note on the outside time restarted by
cycle slips).

## Failures

Every count has a time-out of 32 cycles after its gate closes. A time-out, or a band move that is not allowed
(the second in segmented mode, the third in fallback, or past band 0 or 31), sets cal_fail and leaves the loop
closed on the last code tried. With only the comparators to go by, that code is the nearest one we know: each
step of the search moved towards the window. The logic then keeps counting 64-cycle windows. After a failed
search the first window becomes the reference and two windows in a row three or more away from it recalibrate.
We allow two counts there because a free-running oscillator quantises separately on each edge. After a time-out
any two completed windows in a row recalibrate, so the part recovers when cnt_clk starts. A write of recalibrate
does the same at any time.

## Registers

The port is sampled on clk_ctl. cfg_we passes a two-flop synchroniser, and address and data are captured on the
rising edge of the synchronised strobe, two to three cycles after the strobe rises. The host must hold the
strobe for four cycles with address and data stable, and a strobe held longer writes once. cfg_rdata follows
cfg_addr without a clock.

| Register | Address | Bits |
|---|---|---|
| ctrl | 0 | 0 mode (0 segmented, 1 fallback), 1 recalibrate (self-clearing, reads 0), 2 tracking enable (reset 1) |
| pump | 1 | 3:0 icp (reset 8), driven straight to the pump |
| status | 2 | 0 lock, 1 out_of_range (sticky, write 1 to clear), 2 cal_fail |
| codes | 3 | 4:0 band, 7:5 segment count (read only) |

A mode write only takes effect at the next calibration: when start-up ends, or when a recalibration (a
recalibrate write, two count errors, or the outside time) has held preset for 32 cycles.

## Clock domains

The counter domain has its own reset synchroniser on cnt_clk. The gate from clk_ctl passes two flops on the
rising edge and two on the falling edge of cnt_clk, and each edge has its own counter (second review, SR-4). In
lock the gate edges land within a few hundred picoseconds of a cnt_clk edge, because clk_ctl and cnt_clk come
from the same reference edges, so one of the two synchronisers can resolve either way on the opening and on the
closing edge and a window reads 63, 64 or 65. When both gates have closed the sum is registered, and one cycle
later the acknowledge toggles, so the sum has been stable for at least two clk_ctl cycles when the control side
takes it. The activity divider's top bit and the acknowledge each pass a two-flop synchroniser into clk_ctl.

## Timing parameters

| Parameter | clk_ctl cycles | Time |
|---|---|---|
| STARTUP_MIN, STARTUP_MAX | 24, 94 | 0.26 us, 1.0 us |
| FIRST_SETTLE, BAND_SETTLE | 10, 5 | 107 ns, 53 ns |
| long and short windows | 128, 32 | 1.365 us, 341 ns |
| count time-out after the gate | 32 | 341 ns |
| PRESET_WAIT | 32 | 341 ns |
| RESTART_HOLD | 2 | 21 ns |
| ACQUIRE_WAIT, SEGMENT_WAIT | 160 | 1.7 us |
| TRIM_WAIT | 94 | 1.0 us |
| TRACK_PERSIST, TRACK_WAIT | 16, 384 | 171 ns, 4.1 us |
| VOTE_BLOCKS of TRACK_PERSIST | 4 (64 cycles) | 0.68 us |
| INSIDE_SETTLE, OUTSIDE_LIMIT | 64, 512 | 0.68 us, 5.5 us |

## The logic bench

`bench/logic.py` (the `logic` bench, no corners) first runs the reset test: `bench/logic_reset.sv` in Icarus
drives every input to a defined level with both clocks running, asserts and releases rst_n, and prints every
output bit for each of the four addresses. The bench counts the bits that read x or z (reset_unknowns) and fails
if Icarus fails or prints no sample.

It then runs each case in `tests/cases/logic_*.toml` as its own ngspice process, two at a time, in a folder
that can be rerun by hand: `bench/decks/logic_loop.sp` with the loop model, `model/pll_ctrl.spice` (the RTL in
Icarus through d_cosim) and a `stimulus.sp` written from the case. Each case file states its stimulus in words
and lists its checks, which `meas/logic.py` applies to the sampled outputs, to the count windows that the RTL
prints (compiled with PLL_CTRL_TRACE) and to the first feedback edge after the detector is enabled. A case with a
failed or unrunnable check counts once in failures. The SR-4 case compiles the metastable model of the
synchronisers (PLL_CTRL_METASTABLE, with a fixed seed and a 1 ns aperture), and the SR-5 case sweeps the model's
initial divider phase.

The bridges in `model/pll_ctrl.spice` drive the model's pins directly. A 1 kOhm resistor behind each of the 33
output bridges doubled the CPU time of a run of the logic on its own (9.3 s against 4.7 s for 12 us with pulse
sources, a scratch deck in the run folder), and the model's inputs draw no current.
