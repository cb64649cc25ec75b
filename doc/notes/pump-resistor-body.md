# Floating resistor body

The rppd symbol's default body is sub!, which inside a subcircuit becomes a local node with no other
connection. The filter and preset resistors now take vss as their body.
