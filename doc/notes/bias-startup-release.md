# bias: start-up device never released at the fast corner

The start-up node is pulled up by a weak long PMOS and released by an NMOS on the core's nb node. In the first
cut (pull-up 0.5/10 um, release 1/0.5 um) the node stayed at 0.52 V at ff and -40 C, because the release device,
driven from nb, could not sink the pull-up current there. That node also holds the start-up timer, so the vref_i
filter bypass never opened.

The fix was a weaker pull-up (0.4/20 um, under 1 uA) and a release device four times wider (4/0.5 um). The node
now sits below 10 mV once the core runs, at each of the seven corners run (8.1 mV at ss and -40 C).
