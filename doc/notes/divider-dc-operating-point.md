# The divider level has no DC operating point in ngspice without a node leak

A transient of spice/divider.spice (div_cml, cml2cmos and five tspc_div2) fails its operating point at
every attempt (gmin stepping, source stepping, transient op), reporting trouble with node ib_div. Four
TSPC stages converge, five do not, and five stages clocked from an ideal rail converge. TSPC nodes float
at DC in one clock phase or the other (for example the state node while clk is low), and the chain of
floating nodes behind the self-biased converter leaves the Jacobian nearly singular. `.ic` and `.nodeset`
on the chain did not help, nor did gmin, itl1 or klu.

Fix: `.options rshunt=1e11` (10 pA/V from every node, far below any leakage that matters here) lets the
operating point converge at typical, and the divider level then divides a 6 GHz input to 187.5 MHz on fb
and 93.75 MHz on cnt_clk. rshunt of 1e12 is not enough. The sign-off options in signoff/pll.toml and any
deck holding the whole divider need this option.
