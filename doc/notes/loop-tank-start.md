# Operating point failed with a forced tank imbalance

The loop decks started the transistor oscillator with `.ic v(xpll.tank_p)=0.55 v(xpll.tank_n)=0.45`.
After the oscillator core was widened, the operating point of the whole loop no longer converged:
gmin and source stepping failed and the transient stopped at its first point ("trouble with node
clk_out_p"). The forced 0.45 and 0.55 V sit well below the tank's own common mode of 0.57 V, so the
initial conditions fight every block on the tank at once.

The decks now set no initial condition. The divider and buffer load the two tank sides slightly
differently, which leaves 0.1 uV of imbalance at the operating point, and the oscillation reaches full
swing from that within 2.5 ns, long before the release.
