Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases at the worst
corner. Each finding below keeps its failing case, the fix that went into the architecture, and the bench or run
that shows the fix holds. Where that bench is not built yet, the row says so; every such part is also listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Typical, segmented, vctrl 0.6 V. A varactor gate DC-coupled to a tank at one NMOS Vgs has its steep region
       near vctrl 0.1 V, so Kvco at 0.6 V is near zero.
     - Serious
     - Each segment is AC-coupled to the tank through cap_cmim of at least five times its largest capacitance,
       and its gates are biased through rppd from a replica at 0.6 V plus one Vgs.
     - ``vco`` bench, ``peak_gain_vctrl``: 0.597 V at tt, 0.597 V at slow, 0.579 V at fast (CI run of commit
       2f543a1, after the replica's return was mended, LR-7). The replica sits on a 0.675 V tap rather than
       0.6 V to get there. Outside CI, the slow-cold crossing put the peak outside the sweep (0.271 V) before that repair and at 0.482 V after it
       (vco bench, doc/notes, the bank's replica return).
   * - DR-2
     - Any corner, 6.000 GHz between two adjacent segment codes. A segment switched rail to rail moves more than
       the tracking segment sweeps in the window, so half of all targets find no code.
     - Serious
     - Segments 1 to 7 switch between filtered taps at 0.45 and 0.75 V, the window's ends; comparators sit at
       0.42 and 0.78 V.
     - ``vco`` bench, ``code_overlap``: 1.32 at tt, 1.44 at slow, 1.21 at fast (sign-off runs f956394 and 1b80b7e alike). The tracking segment is
       7/6 of a switched one to reach this, so the fallback gain is 7.2 to 7.9 times, not 8.
   * - DR-3
     - Slow and fast corners with Kvco fixed. A beta-multiplier pump current makes Icp·R vary 1.8 to 2.9 times.
     - Serious
     - The pump unit and the oscillator tail take vref_i, a filtered fraction of vdd across an rppd matched to the
       filter resistor; C1/C2 of 20 to 25.
     - ``pump`` bench, ``icp_r_v`` over 30 samples: 12.46 to 12.99 V at tt, 11.52 to 11.98 V at slow, 13.65 to
       14.25 V at fast (sign-off run 1b80b7e); the means at slow and fast are -8% and +10% from typical's, against
       the plan's ±7%. At the slow-cold crossing it is 11.02 V, 13% under typical (doc/notes, crossing runs). C2 seen at vctrl is 0.52 to 0.63 pF, not
       0.36 pF, because the varactor control sides load vctrl more than planned, so C1 is now 12 pF and C1/C2 is
       17 to 24. The model bench gives 61.2 deg or more in segmented mode and 60.4 deg or more in fallback
       (c12_CORNER runs; doc/notes, phase margin under 55 degrees at fast).
   * - DR-4
     - Slow corner under mismatch. A detector of kit flip-flops overlaps 0.45 to 0.5 ns, and 6% mismatch gives
       27 to 34 ps of static phase error.
     - Serious
     - Own resettable flip-flops with an inverter-chain reset delay (100 to 250 ps overlap) and an up/down
       equalising loop in the pump.
     - ``pump`` bench, ``overlap_ps``: 155 to 175 ps at tt, 220 to 240 ps at slow, 120 to 130 ps at fast; the
       static_phase_error row (30 samples, 3 sigma) is met at all three corners, worst -12.95 ps at slow (sign-off
       run 1b80b7e).
   * - DR-5
     - Cold start ending two bands off. One count of fvco/64 over 256 cycles exceeds a band step, and two band moves
       take 20.4 us.
     - Serious
     - Both edges of cnt_clk are counted, ties resolve one way, one band move at most, defined cal_fail state.
     - Not built yet: the control logic, its bench and the model's lock-time sweep.
   * - DR-6
     - Calibrated at 27 C, then the die warms; vctrl leaves the window and band search reruns while the lanes use
       the clock.
     - Serious
     - Tracking steps the segment count by one with the loop closed; only a count error reruns calibration.
     - Not built yet: a temperature ramp in the model and a drift case in the logic bench.
   * - DR-7
     - Mode written to fallback before calibration or while locked.
     - Serious
     - Fallback trims the band on the comparators with the loop closed; mode writes take effect through a full
       recalibration.
     - Not built yet: logic-bench cases for fallback from reset and mode writes while locked.
   * - DR-8
     - Loop bench from preset with a 0.5 ns step; the proportional path moves vctrl by about 1.4 V.
     - Serious
     - The loop bench starts with a 50 ps phase error; the model's pump will follow the measured current against
       vctrl.
     - ``loop`` bench: the settling run starts 50 ps off (50.08 ps measured at tt) and settles within 5 ps of its
       final offset 0.57 to 0.62 us after the release at the three corners, to 1.00 ps at tt and 2.57 ps at
       worst (sign-off run 1b80b7e). ``model_error_pct`` waits for the model.
   * - DR-9
     - Slow corner, whole transistor loop; a few hundred PSP devices may need 18 to 36 minutes.
     - Serious
     - The 50 ps start shortens the settle; the loop bench prints its CPU time; a corner over 30 minutes takes the
       two-run path.
     - The case held on this machine: the whole transistor loop costs 8 to 9 ms a step, and one run at fast had
       not finished after 60 minutes of one core (doc/notes, the loop bench past its time-out). The ``loop``
       bench now takes the two-run path at every corner: a settling run on a phase model of the oscillator and
       divider fitted to three transistor runs of the oscillator level at that corner, and ten reference cycles
       of the whole transistor loop started in lock, which must count 32 and correct with the right sign. It
       prints ``cpu_s``: 652 s at tt, 590 s at slow and 696 s at fast (sign-off run 1b80b7e). The whole loop in
       one run is the bench ``loop_whole``, outside CI: at tt it took 3773 s of CPU and did not lock on the
       settling run's codes, because the settled oscillator runs about 11 MHz faster than the fit (listed as
       oscillator_drift in ``signoff/pending``).
   * - DR-10
     - div_cml and outbuf fed straight from a 0.45 to 0.55 V tank lose their tail headroom.
     - Moderate
     - Both inputs are AC-coupled and biased near 0.75 V, and their load counts in the tank.
     - ``vco`` bench loads the tank with the real div_cml and outbuf. The buffer's inputs sit at 0.9 V rather
       than 0.75 V to keep its tail in saturation.
   * - DR-11
     - In fallback the seven extra segment control sides add 0.16 to 0.32 pF to a 0.4 pF C2.
     - Moderate
     - Every load on vctrl counts in C2, and a matching cap_cmim is switched in during segmented mode.
     - lpf schematic carries a 0.30 pF capacitor switched in during segmented mode. An AC run of the leaves gave
       C2 seen at vctrl of 0.53 pF segmented and 0.52 pF fallback at tt (doc/notes, pump control load). The
       model bench will print it.
   * - DR-12
     - The search probes up to 7.2 GHz at fast; a CML divider past its range free-runs and gives a false count.
     - Moderate
     - div_cml 5.1 to 7.2 GHz and cml2cmos to 3.6 GHz at every corner.
     - ``vco`` bench, ``div_fmax_ghz``: 11.4 GHz at tt, 9.1 at slow, 9.5 at fast; ``div_fmin_ghz`` is 1 GHz at
       all three, the bottom of the search grid (sign-off runs f956394 and 1b80b7e alike). The converter was redesigned so the slow-cold crossing
       reaches 7.5 GHz.
   * - DR-13
     - No cnt_clk hangs the count handshake; the register port samples unsynchronised data.
     - Moderate
     - Start-up waits for counter activity, every count request has a time-out, the register port captures on the
       synchronised strobe.
     - Not built yet: logic-bench cases for no cnt_clk, reset during a count and register strobes.
   * - DR-14
     - 50 MHz/V of pushing at 5 mV and 25 MHz is 0.53 ps, and unfiltered taps add about 1 ps.
     - Moderate
     - The budget counts 0.53 ps, and taps and gate bias are filtered to -28 dB at 25 MHz.
     - Not built yet: the ripple bench.

Second review of the plan
-------------------------

A second reading of the plan and the specification, with nothing simulated, gave six more cases. Each was checked
against what is built, by the shortest run that shows it where a run serves.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - Locked at the top segment code, the die cools and the oscillator falls 20 MHz. Segmented vctrl reaches
       about ±19 MHz (31.7 MHz/V at tt), so the loop slips cycles about 10 MHz off, yet a 64-cycle window, one
       count of which is 94 MHz, still reads 63 or 64: lock stays set and calibration never reruns. Fallback has no
       tracking and fails the same way.
     - Serious
     - In both modes, vctrl outside the thresholds for a set time with no tracking step left clears lock and
       reruns calibration.
     - ``logic`` bench, case ``logic_drift_past_end`` (tests/cases): the oscillator drifts past the top code,
       lock clears and calibration reruns; ``logic_drift_fallback`` does the same in fallback. Both pass in the
       typical run of the ``logic`` bench on the working tree of 2026-12-22 (14 cases, no failure).
   * - SR-2
     - The plan's 2 us RC on each segment line also slows calibration (0.8 us a step moves a line 33%) and, in
       fallback, puts an 80 kHz pole in seven of the eight segments.
     - Serious
     - The bank as built has no RC on the segment lines: each line is switched by transmission gates between the
       two filtered taps or, in fallback, to vctrl itself, so calibration and fallback see no such pole. The other
       side of the case stays: with no slew, a tracking step moves the oscillator by a whole segment step at once
       inside a locked loop.
     - A scratch run of the oscillator level at typical switched one segment at 300 ns: the oscillator moved
       6.8 MHz within 5 ns (doc/notes, the oscillator's drift after start-up). The slewed tracking step is still
       open and listed in ``signoff/pending`` (tracking_slew).
   * - SR-3
     - vref_i is filtered below 100 kHz, so it has not settled when a 1 us start-up ends, and the lock-time row,
       run on a model fed by settled block benches, does not see it.
     - Serious
     - The bias block shorts its filter resistor through a transmission gate until a timer opens it (doc/notes,
       bias filter start).
     - A 1 us supply ramp on the bias block (the design deck bench/decks/bias_tb.sp) puts ib_cp within 1% of its
       final value 1.31 us after the ramp starts at tt, 1.43 us at slow and 1.23 us at fast, and opens the bypass
       at 2.06, 2.38 and 1.66 us. The ``model`` bench measures the same settling from its own ramp deck at each
       corner (``bias_settled_us``, 1.32 us at tt) and starts its lock-time runs from that ramp.
   * - SR-4
     - The count request reaches cnt_clk through one two-flop synchroniser, so the gate spans whole cnt_clk
       cycles and counting both edges gives only even counts. A request that lands on the sampling edge reads 62,
       64 or 66 in lock, and two windows off by 2 clear lock.
     - Serious
     - The gate is synchronised separately on each edge of cnt_clk, with one counter per edge, and the counts are
       added.
     - ``rtl/pll_ctrl_counter.sv`` synchronises the gate on each edge with its own counter and adds the counts.
       ``logic`` bench, case ``logic_count_on_sampling_edge``: request edges on the sampling point with the
       synchronisers resolving at random from a fixed seed; it passes in the same run.
   * - SR-5
     - The dividers run freely while the detector is held reset, so the phase error at release can be most of a
       reference cycle. At 18 MHz of pull that takes over 1.6 us to remove, longer than the 1.0 us of
       acquisition, and vc_hi then sends the segment search the wrong way.
     - Serious
     - The feedback divider restarts aligned to a reference edge when the detector is enabled and after each
       segment step; the lock-time sweep covers the initial divider phase.
     - Each tspc_div2 has a restart input (doc/notes, feedback divider restart). The deck
       bench/decks/divider_restart_tb.sp at tt, released from eight phases of the first stage, gives the first
       feedback edge 26.6 to 28.3 input cycles after restart falls, the last stage's clock gate taking eight off
       the first count (LR-19). The loop bench's run in lock holds restart for its first 20 ns. ``logic`` bench,
       case ``logic_divider_phase`` sweeps the initial divider phase, and the ``model`` bench's lock time is the
       worst of its cold starts, each from its own place on the code ladder and its own initial divider phase.
   * - SR-6
     - Segmented bandwidth is computed at 0.6 V, the steepest point of the varactor curve, but calibration accepts
       vctrl anywhere from 0.42 to 0.78 V, where the gain is lower; a part calibrated near 0.78 V can fall under
       2 MHz while the row prints 2.1 MHz.
     - Moderate
     - The model computes bandwidth and phase margin over the whole 0.42 to 0.78 V window in both modes and
       reports the worst, and the ±25% gain budget takes that spread.
     - The case holds: the ``vco`` bench at typical (``signoff sim`` on the netlists of commit 2c3fe2c) gives
       27.8 MHz/V at 0.42 V and 27.1 MHz/V at 0.78 V against 31.7 MHz/V at 0.6 V, 12 to 15% lower. The
       ``model`` bench fits its gain over 0.42 to 0.78 V and prints the worst bandwidth and phase margin over that
       window in each mode.

Review of the first loop
------------------------

The review of the first loop read the netlists, benches and run folders of sign-off run 1b80b7e and a
clean-clone CI run of b270adc, and found six more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - The lock rows pass while the transistor run in lock slides: at tt it went from -2.6 to -92.8 ps, with the
       tank at 6.0099 GHz against the fit's 6.0027 GHz, because the fit was taken 3 to 6 ns after start-up,
       before the oscillator's 11 MHz drift, and the run in lock started from the preset 0.6 V.
     - Serious
     - While startup is high, transmission gates short the tail-gate, varactor-bias and tap filter resistors of
       the oscillator (doc/notes, the oscillator's drift after start-up). The fit, the model and the jitter
       bench take the settled oscillator from one run per list of points with the bypass held 50 ns
       (bench/oscillator.py); the pump's gain comes from two short runs instead (doc/notes, the pump bench's gain
       runs). The preset codes follow that fit. The run in lock starts from the
       settling run's vctrl and filter zero node, 6 ps off lock, and prints its own largest offset.
     - The drift runs in doc/notes (the oscillator's drift after start-up): 100 ns after the bypass opens the
       oscillator lies 0.78, 0.84 and 0.33 MHz under its 1 us value at tt, slow and fast. ``loop`` bench,
       ``signoff sim`` on the working tree of 2026-12-22 before the bank's oxide fix, released 6 ps off lock:
       the run in lock holds +4.55 to +6.80 ps at tt, +2.03 to +5.80 ps at slow and +0.88 to +5.94 ps at fast,
       32 oscillator cycles in every feedback cycle, with the filter's charge step rising with the offset (0.33
       and 0.59 fC a ps at slow and fast, and 0.50 fC a ps at tt recomputed from that run's waveforms with the
       charge measure that the bench took on after it); the settling runs end at 0.38, 0.76 and 2.21 ps. After
       the bank's oxide fix, on the new preset codes (17 and 3, 16 and 2, 20 and 7), the same bench holds +0.60 to
       +5.87, +0.48 to +5.57 and +0.48 to +6.05 ps with 32 cycles a feedback cycle, vctrl settles at 0.575, 0.528
       and 0.529 V, and the model lies within 11.1, 13.7 and 18.9% of the step (working tree of 2026-12-22, the
       pump before its compensation). In the CI run of commit 44b3f1f, with C1 at 12 pF and the loop's fit
       from three settled points at its codes, the run in lock holds 5.72, 5.66 and 5.36 ps at its largest at
       tt, slow and fast with 32 oscillator cycles a feedback cycle, the filter's charge step rises 0.56, 0.40
       and 0.64 fC a ps of offset, and the model lies within 7.45, 7.50 and 5.81% of the step; the CI run of
       commit d0f2890 gives the same figures. ``make loop-whole`` at tt on the circuit of commit d0f2890 (run of
       commit 7c8306b, whose circuit and loop bench are the same, 2026-12-23): the whole transistor loop from the
       preset codes 17 and 3 releases 49.1 ps off lock, settles within 5 ps of its final -4.81 ps 0.744 us after
       the release and holds 5.43 ps at its largest over the last ten reference cycles, at 14.49 mW, vctrl
       0.521 V (403 354 steps, 4576 s of CPU).
   * - LR-2
     - The pump's equalising loop rings and oscillates at slow-cold (ss, 1.14 V, -40 C): a 2 mV kick on vctrl
       grows into a 225 MHz limit cycle.
     - Serious
     - The 0.6 pF from pgate to vdd is gone. A 0.8 pF Miller capacitor from rep back to pgate, through a 5 kOhm
       zero resistor above 1/gm of the replica source in both modes, splits the two poles. No source, sink or
       switch changed (doc/notes, ringing of the pump's equalising loop).
     - Deck bench/decks/cp_loopgain_tb.sp, run by hand on 2026-12-22 without mismatch: the equalising loop has
       98 to 118 degrees in normal mode and 69 to 84 in fallback at tt, slow, fast, slow-cold and fast-hot
       (4, 7, 10, -11 and 22 degrees in normal mode before), the replica amplifier's loop 87 to 116. ``pump``
       bench at tt, 30 samples: kick_decay_ratio 17.7 to 19.1 in normal mode, with static phase error and
       spur as before. Still open, and listed in ``signoff/pending``: in fallback pgate's kick decays only 3.8
       to 6.3 times in 10 ns, and at slow with vctrl at 0.9 V the loop has no gain because both sources are in
       triode.
   * - LR-3
     - The core pushes 380 MHz/V: 10 mV pp at 25 MHz on vdd moves the tank's edges 4.05 ps pp at tt, against
       2 ps, because the PMOS tail has under 0.2 V across it and sits in triode.
     - Serious
     - Mended for the rows. The core's PMOS tail is now the pass device of a regulator (vco_reg, on vco_core's
       sheet) that holds the tail node at a replica of the core's stack: a common-gate PMOS error amplifier from
       the replica's filtered level to the tail node drives the tail's gate, which is the loop's dominant pole
       and follows vdd, and the PMOS pairs' well is forward-biased one threshold under the tail node from a 5 uA
       diode. Its own deck (bench/decks/vco_reg_tb.sp, ``vco_reg``) reads 146 to 400 MHz of unity gain with 77
       to 90 degrees of margin and -17 to -23 dB from the supply to the tail node at 25 MHz over the corners and
       crossings (commit 583aab2, run folders build/signoff/own_CORNER and crossing_CORNER, 2026-12-25). Before it, split-supply runs put the core's supply on the frequency through the tail node
       alone (-270, -184 and -385 MHz/V at tt, slow and fast) and five candidates were weighed (doc/notes, the
       oscillator core's headroom; the regulated oscillator core). The pushing left, 105 to 129 MHz/V at 25 MHz,
       is over the architecture's 50 MHz/V, because the pass device sits in triode and the error amplifier's
       output conductances turn the gate's swing with vdd into an error at its input.
     - ``ripple`` bench in the CI run of commit 48eed07: 1.234, 1.110 and 1.372 ps pp segmented and 1.069, 0.973
       and 1.225 ps pp in fallback at tt, slow and fast, against 2 and 3 ps (2.73, 1.96 and 4.04 segmented in
       the CI run of commit 9801d0b); pushing_mhz_per_v 116.2, 104.6 and 129.1. ``make crossings`` on commit
       583aab2: 0.95 to 1.24 ps pp at fast_hot, slow_best_passives and fast_worst_passives, but 3.030 ps pp and
       285 MHz/V at slow-cold, where the reference is held 60 mV under the supply and the pass device has no range
       left (doc/notes, crossing runs). The pushing over the architecture's 50 MHz/V is listed in
       ``signoff/pending`` as supply_pushing, slow-cold's miss as crossing_slow_cold.
   * - LR-4
     - At ff, 1.26 V, -40 C an off band switch has its gate at 0 V while its drain and source swing 0.81 to
       1.66 V with the tank, beyond the thin oxide's 1.32 V.
     - Serious
     - MPO0 to MPO4 hold the off switches' drain and source at half the supply, from a divider of two 15 kOhm
       rppd resistors (40 uA), instead of vdd. At fast the ends of an off switch now swing 0.19 to 1.03 V, so it
       stays off (doc/notes, bank oxide stress).
     - The command ``python3 -m bench.oxide --corner CORNER`` (deck bench/decks/oxide_tb.sp, run by hand on the
       working tree of 2026-12-22) over bands 0, 16, 20 and 31 at vctrl 0.6 V: largest gate-source, gate-drain
       and drain-source voltages 1.284, 1.284 and 1.301 V at fast (1.697, 1.698 and 1.301 V before), 1.223,
       1.223 and 1.237 V at tt, 1.160, 1.160 and 1.170 V at slow. The ``vco`` bench now prints the same figures
       over every thin-oxide device of the oscillator level in its band-end runs of bands 0, 15, 16 and 31
       (vctrl 0.45 and 0.75 V), read 1.4 to 3.2 ns after the operating point: oxide_vgs_max, oxide_vgd_max and
       oxide_vds_max 1.284, 1.283 and 1.300 V at fast, 1.222, 1.222 and 1.236 V at tt, and 1.164, 1.164 and
       1.169 V at slow, and gate to body with no channel (oxide_vgb_max) 1.054 V at most (CI run of commit
       d0f2890). Still open, and listed in ``signoff/pending``: the tracking varactor exceeds 1.32 V when vctrl
       falls under about 0.32 V (1.635 V gate-source at vctrl 0 V at fast, ``bench.oxide``), which the model's
       cold start reaches, and the vco bench's runs hold vctrl within 0.35 to 0.85 V.
   * - LR-5
     - The fit deck held vctrl through 30 kOhm with no capacitor, the pump bench left the oscillator's and the
       comparators' loads off vctrl, and the comparators' 0.5 ns input filter filtered nothing.
     - Moderate
     - The settled oscillator runs drive vctrl through 100 Ohm into the loop filter and the window comparators,
       as the loop loads it. The comparators' input resistor is now 160 kOhm, an 8 ns pole with the input gates,
       which takes a 0.2 ns pump spike at each reference edge down about fortyfold before it reaches the
       hysteresis.
     - bench/oscillator.py, which every settled run of the loop, model and jitter benches and the pump's short
       gain runs go through. The comparators' 160 kOhm is in every run of the model and loop benches since commit 2092499; the model's
       DC sweep at slow puts the thresholds at 0.736 to 0.745 and 0.395 to 0.403 V. The pump bench's lock and kick
       decks carry the real comparators and the oscillator's 79 fF on vctrl since commit 7ecce76; at tt the ripple
       falls by 18% and the static phase error moves from -0.48 to +0.10 ps, and its sigma over 30 samples grows
       from 3.2 to 4.6 ps (doc/notes, cost of the pump bench).
   * - LR-6
     - The leaf schematics were written by a script (xschem/gen/, with a byte-for-byte test of the writer), and
       the sheets had no wires.
     - Moderate
     - xschem/gen/ and its test are gone, the .sch files are the sources, and the "Generated by" text is out of
       them. The cells edited since (vco_core, vco_bank, tspc_div2) have their new devices wired on the sheet.
     - Commit d7c0a74 and the netlists that ``make netlists`` builds from the sheets in every CI run.
   * - LR-7
     - At ss, 1.14 V, 125 C the varactor gates' replica source MPRS sits in triode (63 mV against 158 mV of
       saturation voltage) and sources 7.75 uA while the return MNRET sinks 10.23 uA from t68, so the tap divider
       supplies the difference and t68 and both taps sag (the low tap on the low comparator's trip).
     - Serious
     - The replica's return follows its source: an amplifier (MNRA/MNRB on a 5 uA tail, mirror load MPRA/MPRB)
       drives MNRET so that the replica's own source node follows t68, and t68 only sees a gate, so the divider
       carries none of the replica current (doc/notes, the bank's replica return). The second half of the fix,
       MPRS with its saturation voltage plus 100 mV at slow-cold, is not met and cannot be with the replica on
       t68: the replica varactor needs 0.47 to 0.59 V above the 0.641 V tap there, which leaves MPRS under its
       94 mV of saturation voltage on 1.14 V. A different reference for the replica is a change of the tuning
       plan and stays open.
     - Operating points of vco_bank with its bias (scratch decks, 2026-12-24): the current drawn from the divider
       falls from 1.93, 2.92, 0.87 and 3.36 uA to zero at tt, slow, fast and slow-cold, t68 reads 0.675, 0.641,
       0.709 and 0.641 V (its ratio of vdd) and the low tap 0.450, 0.428, 0.472 and 0.427 V. The ``vco`` bench
       now prints vgate_t68_v, tap_high_v and tap_low_v: 0.479, 0.750 and 0.450 V at tt, 0.464, 0.713 and
       0.428 V at slow, 0.478, 0.788 and 0.472 V at fast (CI run of commit 2f543a1). The bank's sign-off stays
       SIGNOFF PASS in the same run.
   * - LR-9
     - Every corner, fallback: C2 seen at vctrl was 575/832 fF (tt), 599/786 fF (slow) and 551/874 fF (fast),
       segmented/fallback, since the segment lines' loads sit on vctrl in fallback only; the fallback margin at
       fast was 1.1 degrees above its row.
     - Moderate
     - The mode capacitor is 0.50 pF, sized for the 197 fF that fallback adds at tt on the bank's extraction, and
       hangs from vctrl with its bottom plate switched to ground by an NMOS with the whole supply on its gate (the
       transmission gate it had did not conduct at slow-cold; doc/notes, the loop filter's mode switch). The model
       bench prints c2_segmented_ff and c2_fallback_ff at every corner.
     - Model bench on the extracted bank (run folder model_rc4, 2026-12-24): 772/777 fF at tt, 826/757 at slow,
       721/797 at fast; the fallback margin is 61.5 degrees at fast. The CI runs of commits aaf1a20, 97f6ed8 and
       9801d0b print both at every corner.
   * - LR-10
     - Every corner: pn_1mhz_dbc was printed from the locked output (-96.3, -99.5 and -91.6 dBc/Hz at tt, slow
       and fast), while the row and the specification ask for the oscillator's phase noise (-92.5, -96.6 and
       -88.5 dBc/Hz free-running).
     - Moderate
     - The jitter bench prints pn_1mhz_dbc from the free-running oscillator's own sources before the loop, and
       the locked output's figure as locked_pn_1mhz_dbc, at the point of worst jitter; the second name for the
       free-running figure is gone. The oscillator's noise runs at the vctrl of 6 GHz only, so the free-running
       figure is the same at every loop point, and bench.log says so. The phase-noise plot names both totals
       (doc/notes, the phase-noise row).
     - Jitter bench at tt (run folder i23jit_tt, 2026-12-25): -92.40 dBc/Hz free-running, -96.81 locked, rj
       0.810 ps as before; tests in tests/test_jitter_loop.py and tests/test_jitter_plot.py. CI run of commit 9801d0b: -92.40, -96.55 and -88.36 dBc/Hz free-running at tt, slow and fast (-96.81,
       -99.54 and -90.93 locked). The stretch
       row stays missed.
   * - LR-11
     - Fast: the jitter bench took Icp from the raw pump table, evaluated the loop only at the preset's vctrl and
       integrated on 13 points, which read 1.179 ps against about 1.40 ps at the window's high end.
     - Moderate
     - The jitter bench measures the comparators' window and the pump's charge gains at the corner, takes its
       tuning points at both window ends and 0.6 V, shapes every source with the loop at each end, integrates on
       40 points a decade, and prints the worse end (doc/notes, the jitter bench at its window's ends).
     - Jitter bench at tt (run folder jit_tt): 0.918 ps at the 6 GHz point, 0.961 ps at the high end, printed;
       at fast on the re-centred loop (jit_rc_fast): 1.009 ps at the 6 GHz point, 1.327 ps at the high end
       (0.825 V), printed. CI runs of commits aaf1a20 and 97f6ed8: 0.810, 1.171 and 1.327 ps at tt, slow and fast.
   * - LR-12
     - Fast: the comparators trip at 0.437 to 0.447 and 0.815 to 0.825 V, while the model and vco benches read a
       fixed 0.42 to 0.78 V; the gain at 0.825 V gave 2.04 MHz against the printed 2.165 MHz.
     - Serious
     - Both benches run the comparators' DC sweep at the corner. The model bench reads its tuning points and
       gains over the outer window (vc_lo's falling trip to vc_hi's rising one); the vco bench reads band ends,
       range and code overlap at the inner trips, the narrowest window (doc/notes, the bank's extraction in the
       loop). Both print window_low_v and window_high_v.
     - Model bench (run folder model_pex): windows 0.416 to 0.785 V (tt), 0.395 to 0.745 V (slow), 0.437 to
       0.825 V (fast); the segmented bandwidth at fast fell to 1.793 MHz at 0.825 V before the re-centring
       (LR-18). vco bench at tt (vco_rc_tt): 0.425 to 0.776 V. CI runs of commits aaf1a20 and 97f6ed8 at every
       corner.
   * - LR-13
     - Locked in segmented mode at count 4 with vctrl at a threshold and a ripple, vc_hi (or vc_lo) chatters near
       50% duty: no tracking step came (16 cycles in a row needed), and every outside cycle counted towards the
       5.5 us limit whether or not a step was left, so lock cleared and calibration reran with steps left.
     - Serious
     - Time outside counts only with no step left in the direction of vctrl (the count at its end, fallback, or
       tracking off). A step also comes when the comparator was high for half of the last four 16-cycle blocks
       (0.68 us), beside the 16 in a row, so a steady comparator steps as before (doc/notes, comparator chatter
       at a threshold). pll_ctrl grew from 225 to 279 flip-flops.
     - Logic cases logic_chatter_upper and logic_chatter_lower: on the old RTL lock cleared at 26.1 and 27.0 us;
       on the new one step at 16.02 and 15.84 us, lock held, no recalibration (logic bench, run folder
       i23logic_logic, 2026-12-25). CI run of commit 9801d0b: 16 cases, no failure; the flow's four slacks met with 2155 cells. In fallback, where no step exists, chatter still recalibrates after
       the time outside, as SR-1 above reads.
   * - LR-15
     - ss, 1.14 V, -40 C, band 0, no segment, vctrl 0.35 V: the core passes 0.555 mA with 19 mV across its tail,
       and its negative conductance is 1.32 times the tank's loss at 5.57 GHz (1.90 at band 31).
     - Serious
     - Mended in part. The regulated core (LR-3) holds the tail node at a replica of the stack at about 1.6 mA a
       side, so the core no longer starves where the thresholds are high, and its reference stays 60 mV under the
       supply where the replica would rise above it (ss, -40 C), so the pass device never sits at dropout; the
       PMOS pairs' well is forward-biased 0.4 to 0.55 V from a 5 uA diode, which also bounds the well's forward
       current. The start-up margin bench (bench/decks/startup_tb.sp, ``startup``, also in ``make crossings``)
       reads -Re(Ycore)/Re(Ytank) where Im(Ytotal) = 0 at both band ends with the start-up bypass held. The
       bottom band end at slow and slow-cold still misses 2.5; a lower stack of wider pairs lifts it only until
       the coil is re-centred for their capacitance, and a larger current while the core starts is what is left
       to try (doc/notes, the oscillator core's headroom; the regulated oscillator core).
     - Start-up bench on the regulated core (commit 583aab2, run folders build/signoff/own_CORNER and
       crossing_CORNER, 2026-12-25), bottom and top: 3.82 and 5.22 at tt, 2.29 and 3.34 at slow, 5.75 and 7.49 at fast, 1.80 and 2.58 at slow-cold, 4.36 and 5.77
       at fast_hot, 3.05 and 4.13 at slow_best_passives, 4.10 and 5.75 at fast_worst_passives (1.32 and 1.89 at
       slow-cold, 2.01 and 2.93 at slow and 3.25 and 4.45 at tt on commit 97f6ed8). The core passes 1.13 mA
       before the swing at slow-cold against 0.555. A second attempt, both pairs twice as wide, lifted
       slow-cold's bottom end to 2.46 but moved the bands down by 15%, and the smaller coil that re-centres them
       would take the gain back (scratch runs w1_CORNER; doc/notes, the regulated oscillator core). Slow's and
       slow-cold's bottom ends are listed in ``signoff/pending`` as startup_margin.
   * - LR-18
     - Both modes sat at 2.18 MHz at their worst, and on the extraction at the measured window three of the six
       bandwidths fell under 2 MHz (1.793 MHz segmented at fast, 1.756 MHz in fallback at slow).
     - Serious
     - The pump's output went from 420 to 640 uA (32 fingers at the old current a finger, switches and replica
       scaled with it), the fallback mirror to 3.9 um, the filter to 24 kOhm and 15.6 pF (doc/notes, the loop
       re-centred on the extracted gain).
     - Model bench on the extracted bank (run folder model_rc4): 2.31 to 3.46 MHz segmented and 2.53 to 3.03 MHz
       in fallback over the windows of tt, slow and fast, 61.4 degrees or more; at the crossings 2.13 to 4.10 MHz,
       with fast_worst_passives over the row (4.104 MHz) and fast_hot under the 2.2 MHz target, both in
       ``signoff/pending``. CI runs of commits aaf1a20 and 97f6ed8: 3.226, 3.277 and 2.312 MHz segmented and 2.940, 2.530 and 3.032 MHz in fallback at tt, slow and fast, the worst point of each window.
   * - LR-19
     - First feedback edge after a restart lagged its reference edge 2 ns; calibration failed at slow.
     - Serious
     - clkgate shortens the first divider count eight cycles; sequencer waits 160 cycles.
     - ``model`` ladder and relock rows (doc/notes, calibration after a divider restart).
