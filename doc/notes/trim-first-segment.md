# First code of the trim sweep

The trim sweep holds each code for 1 us and averages the tail current over the last 0.3 us. The first code also carries the bias and the CMFB from their operating point, and with a first segment of 2 us code 0 read 18.2 uA at ss_cold, against about 25 uA that the other codes' slope gives. The chosen code (10) was right, because code 0 was far from target, but a part whose best code is 0 would have been trimmed on an unsettled reading.

Fix: the first segment is 4 us, so code 0 is read after the same settling as the others.
