# vco_bank: equal segments give a code overlap just under 1.2

With all eight segments equal, the tracking segment swept from 0.42 to 0.78 V and the switched segments moved
from 0.45 to 0.75 V. The code overlap was 1.196 at typical. A varactor driven by a large swing has a gain that
falls off either side of its peak, so the extra 30 mV at each end of the tracking sweep adds less than its share.

Segment 0, which tracks vctrl, is now 7/6 of a switched segment (9.4 um against 8 um), which gives 1.32 at typical, 1.44 at slow and 1.21 at fast, the last with little margin.
In fallback every segment follows vctrl, so by size the gain is (7 x 8 + 9.4) / 9.4 = 7.0 times the segmented gain
rather than 8 times. The bench measures 7.2 to 7.9 times over the three corners.
