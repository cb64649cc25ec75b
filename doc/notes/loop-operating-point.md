# Behavioural oscillator stopped the run at the operating point

With the transistor pfd, cp and lpf in an otherwise behavioural loop, ngspice printed
"Error: -253.795 out of range for sqrt" from the frequency source of vco_bank_behav. The run went on
after dynamic gmin stepping, but the bench treats any error line as a failed simulation.

The capacitance node is a controlled source of other nodes, and during the operating-point iterations
those nodes take values that their own sources do not allow, so the square root saw a negative
argument. The fix is a floor of 0.25 on the relative capacitance inside the square root, which no
code or control voltage reaches in a converged solution.
