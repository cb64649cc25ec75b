title = "Short, long and changing-data register strobes"
stimulus = """
Writes to the pump register (address 1) during start-up and band search, each with address and data set two
clk_ctl cycles before the strobe:
- 1.5 us, 0x03 with a strobe of 2 cycles, half the rule's four: the synchroniser still sees it, so it writes;
- 2.0 us, 0x0a with a strobe of 0.4 cycles: it may be missed, but must write 0x0a or nothing;
- 2.5 us, 0x05 with a strobe held 200 cycles and the data changed to 0x0c after 100 cycles: it writes 0x05 once;
- 5.0 us, 0x09 with a strobe of 6 cycles and the data changed to 0x06 after 4.5 cycles, inside the strobe but
  after the capture: it writes 0x09;
- 5.5 us, 0x0e with a strobe of 6 cycles and the data changed to 0x02 after 0.5 cycles, which breaks the rule:
  it writes one of the two, once.
The run lasts 6.5 us.
"""
stop_us = 6.5

[[write]]
at_us = 1.5
address = 1
data = 0x03
hold_cycles = 2

[[write]]
at_us = 2.0
address = 1
data = 0x0a
hold_cycles = 0.4

[[write]]
at_us = 2.5
address = 1
data = 0x05
hold_cycles = 200
change_cycles = 100
changed_data = 0x0c

[[write]]
at_us = 5.0
address = 1
data = 0x09
hold_cycles = 6
change_cycles = 4.5
changed_data = 0x06

[[write]]
at_us = 5.5
address = 1
data = 0x0e
hold_cycles = 6
change_cycles = 0.5
changed_data = 0x02

[[check]]
kind = "steady"
signal = "icp"
from_us = 0.2
to_us = 1.5
value = 8
about = "icp resets to 8"

[[check]]
kind = "value"
signal = "icp"
at_us = 1.9
value = 3
about = "the 2-cycle strobe writes 0x03"

[[check]]
kind = "steady"
signal = "icp"
from_us = 1.9
to_us = 2.5
one_of = [3, 10]
about = "the 0.4-cycle strobe writes 0x0a or nothing"

[[check]]
kind = "steady"
signal = "icp"
from_us = 2.6
to_us = 5.0
value = 5
about = "the held strobe writes 0x05 once and never the changed data"

[[check]]
kind = "steady"
signal = "icp"
from_us = 5.1
to_us = 5.5
value = 9
about = "data changed after the capture is not written"

[[check]]
kind = "steady"
signal = "icp"
from_us = 5.6
to_us = 6.5
one_of = [14, 2]
about = "data changed before the capture writes one of the two values"

[[check]]
kind = "edges"
signal = "icp"
edge = "change"
from_us = 5.45
to_us = 6.5
value = 1
about = "and writes once"

[[check]]
kind = "value"
signal = "rdata"
at_us = 4.0
value = 5
about = "pump reads back 0x05"

[[check]]
kind = "steady"
signal = "fallback"
from_us = 0.0
to_us = 6.5
value = 0
about = "no write reaches the ctrl register"
