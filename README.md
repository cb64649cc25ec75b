# SG13G2 6 GHz forwarded-clock PLL

This is a 6.000 GHz integer-N charge-pump PLL for forwarding the clock of a die-to-die link on an IHP SG13G2
chiplet base die. It multiplies a 187.5 MHz reference by 32 and runs from sg13_lv devices at 1.2 V ±5% over
-40 to 125 C. The oscillator is an LC VCO with a 5-bit cap_cmim bank and eight MOS-varactor segments, seven of which
are parked at the ends of the control window while one follows the control voltage, so the gain in lock is about an
eighth of the full varactor's. Every analog block is a transistor-level xschem schematic on the kit's devices.

```
ref_in ─► refbuf ─┬──────────────► pfd ─ up/dn ─► cp ─► lpf ── vctrl ──┬─► vco_bank ─┐
                  │                 ▲              ▲                    │   vco_core ◄┤ coil (pi model)
                  └─► tspc_div2     │             bias ─► vcomp         │             ├─► outbuf ─► clk_out_p/n
                      clk_ctl       fb ◄─ tspc_div2 ×4 ◄─ cml2cmos ◄─ div_cml ◄─────────┘
                                    └─► tspc_div2 ─► cnt_clk (fvco/64)
```

## Results

RESULTS_TABLE

## Quick start

Two commands, from a fresh clone on a machine with the kit and the EDA tools:

```
make loop    # netlists, then the whole transistor loop at typical, and its lock-transient plot
make test    # netlists, then the tests of the measurement scripts and the netlists' ports
```

`make vco` and `make pump` run the other benches at typical, and `make signoff` runs the whole sign-off.

## Sign-off

The project needs `signoff`, the machine's sign-off command, which runs the benches at the typical, slow and fast
corners (with fixed-seed mismatch samples where the rows ask for them) and holds every figure to the
specification's rows. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`, which also holds every part of the specification that is not built yet. CI runs
`signoff run` on every configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file |
| spice/ | the levels above the leaves (vco, divider, pll) and the coil's pi model |
| behav/ | behavioural views of the leaves, with the same ports, for bring-up and the loop model |
| bench/ | the command benches that sign-off runs (vco, pump, loop) and their plots |
| meas/ | measurement code shared by the benches, with tests in tests/ |
| signoff/ | the sign-off configuration, the locked rows and the open items |
| doc/ | design review, design notes and plots |

## Tools

ngspice 45 with the kit's OSDI models, xschem, Python 3 with NumPy and Matplotlib, pytest, and `signoff`.
