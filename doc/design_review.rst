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
     - ``vco`` bench prints ``peak_gain_vctrl`` at each corner (target 0.5 to 0.7 V).
   * - DR-2
     - Any corner, 6.000 GHz between two adjacent segment codes. A segment switched rail to rail moves more than
       the tracking segment sweeps in the window, so half of all targets find no code.
     - Serious
     - Segments 1 to 7 switch between filtered taps at 0.45 and 0.75 V, the window's ends; comparators sit at
       0.42 and 0.78 V.
     - ``vco`` bench prints ``code_overlap`` (tracking sweep between thresholds over one code step, at least 1.2).
   * - DR-3
     - Slow and fast corners with Kvco fixed. A beta-multiplier pump current makes Icp·R vary 1.8 to 2.9 times.
     - Serious
     - The pump unit and the oscillator tail take vref_i, a filtered fraction of vdd across an rppd matched to the
       filter resistor; C1/C2 of 20 to 25.
     - ``pump`` bench prints ``icp_r_v`` at each corner. Bandwidth and margin come from the loop model, which is
       not built yet.
   * - DR-4
     - Slow corner under mismatch. A detector of kit flip-flops overlaps 0.45 to 0.5 ns, and 6% mismatch gives
       27 to 34 ps of static phase error.
     - Serious
     - Own resettable flip-flops with an inverter-chain reset delay (100 to 250 ps overlap) and an up/down
       equalising loop in the pump.
     - ``pump`` bench prints ``overlap_ps``; the row static_phase_error runs 30 samples at three corners.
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
     - ``loop`` bench (50 ps start). ``model_error_pct`` waits for the model.
   * - DR-9
     - Slow corner, whole transistor loop; a few hundred PSP devices may need 18 to 36 minutes.
     - Serious
     - The 50 ps start shortens the settle; the loop bench prints its CPU time; a corner over 30 minutes takes the
       two-run path.
     - ``loop`` bench prints ``cpu_s`` and ``steps``.
   * - DR-10
     - div_cml and outbuf fed straight from a 0.45 to 0.55 V tank lose their tail headroom.
     - Moderate
     - Both inputs are AC-coupled and biased near 0.75 V, and their load counts in the tank.
     - ``vco`` bench loads the tank with the real div_cml and outbuf.
   * - DR-11
     - In fallback the seven extra segment control sides add 0.16 to 0.32 pF to a 0.4 pF C2.
     - Moderate
     - Every load on vctrl counts in C2, and a matching cap_cmim is switched in during segmented mode.
     - lpf schematic carries the switched capacitor; C2 as seen at vctrl waits for the model bench.
   * - DR-12
     - The search probes up to 7.2 GHz at fast; a CML divider past its range free-runs and gives a false count.
     - Moderate
     - div_cml 5.1 to 7.2 GHz and cml2cmos to 3.6 GHz at every corner.
     - ``vco`` bench prints ``div_fmin_ghz`` and ``div_fmax_ghz``.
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
