# cml2cmos failed at the slow-cold crossing

At mos_ss, res_wcs, cap_wcs, 1.14 V and -40 C the divrange bench failed at 6 GHz: div_cml still
divided, but the converter output stayed at a rail for several cycles at a time (2 output periods
where 16 were expected). An ideal 50 uA bias failed the same way. The bias block gives 30 uA on
ib_c2c and ib_div at that corner (48 uA typical, 77 uA fast-hot, DC operating point), so div_cml's
swing is smaller there as well.

Cause: the amplifier was a self-biased inverter with its gate at its own trip point. At slow-cold
the NMOS and PMOS thresholds add up to nearly 1.14 V, so both devices sat near subthreshold and the
stage had too little gain at 3.6 GHz; the inverter after it had the same weakness. An NMOS stage with
a PMOS current-source load (the first plan) gained enough, but its output rests at the NMOS Vgs, which
moves against an inverter's trip point from corner to corner: duty cycles of 36 to 73 % over the
sizings tried (6 and 7.2 GHz, ideal 50 uA bias).

Fix: both stages before the output inverter are class-AB inverters whose two gates are biased apart.
Each PMOS gate is AC-coupled and held at pbias, a PMOS diode fed a 1:1 copy of ibias; the PMOS sets
the stage current (200 uA in the input stage, 150 uA in the drive stage, at 50 uA in). Each NMOS gate
sits at its stage's own level: through the feedback resistor in the input stage, and DC-coupled from
amp_p in the drive stage. Both NMOS devices run at one current density, so the drive stage switches
where amp_p rests at every corner. The cross-coupled keepers are gone. 11 MOS devices (15 before),
5 cap_cmim, 5 rppd.

Bench divrange (div_cml, cml2cmos, a tspc_div2 load, the bias block), `signoff sim CONFIG divrange
--corner NAME` from the repository root, where CONFIG lists the divrange bench with those four cells
and the corners below (signoff/pll.toml does not list this bench). fmin 1.00 GHz is the grid's end.

| corner | fmin GHz | fmax GHz | duty at 6 GHz | cml2cmos supply at 6 GHz |
|---|---|---|---|---|
| tt | 1.00 | 11.40 | 51.2 % | 0.494 mA |
| slow (ss, 1.14 V, 125 C, wcs) | 1.00 | 9.10 | 49.5 % | 0.495 mA |
| fast (ff, 1.26 V, -40 C, bcs) | 1.00 | 9.50 | 50.8 % | 0.534 mA |
| slow_cold (ss, 1.14 V, -40 C, wcs) | 1.00 | 7.50 | 53.9 % | 0.353 mA |
| fast_hot (ff, 1.14 V, 125 C, bcs) | 1.10 | 12.30 | 50.2 % | 0.629 mA |
| tt_res_wcs (tt, res and cap wcs) | 1.00 | 10.85 | 51.2 % | 0.477 mA |
| tt_res_bcs (tt, res and cap bcs) | 1.00 | 12.00 | 51.1 % | 0.518 mA |

A separate transient deck (the same three cells, ideal bias sources set to the bias block's DC output
at each corner) swept 5.1 to 7.2 GHz in seven steps at all seven corners: worst-cycle duty 49.8 to
54.2 %, highest at slow_cold 6.3 GHz. That sweep ran before the 3 fF wire load on pbias was added;
the final netlist repeated at 5.1 and 7.2 GHz gave the same duty to 0.1 %. Duty is steep in the drive PMOS width at slow_cold 7.2 GHz
(7 um instead of 6 um gave 42 %), so keep the 2:1 PMOS to NMOS ratio of the drive stage.
