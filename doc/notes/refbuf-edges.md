# refbuf: edges too slow into the real loads

The first sizing (second inverter 3/6 um) was checked against the real pfd reference input and a real tspc_div2
clock input. It gave 77 ps rising edges at typical and 102 ps at slow. Those two inputs take about 32 fF (charge per
rising edge at typical, from a scratch run), three times the 10 fF first assumed.

The second inverter is now 14/35 um in seven fingers and the first is 4/8 um. Rising and falling edges are 43 and
44 ps at slow, and the reference source sees about 24 fF.
