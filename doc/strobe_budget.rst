Strobe path budget
==================

Every delay in the strobe path adds to the strobe, while the data path holds
only the preamp. The plan budgets the path, without the slave line's quarter
period, to two UI (1250 ps, or 8 T/8), so that bit n is sampled by the strobe
edge that began bit n-2. The table gives each stage's delay from the DQS pads
to the rising-edge slicer clock, with the deskew line at code 16 (mid code).

The figures come from the lane bench's calibration runs (schematic,
``signoff sim signoff/levar.toml lane`` at each corner, 64 PRBS7 bits with
the slave on tap 2 and both deskew lines at code 16). Each is the median over
the last eight rising strobe edges, from 50 % to 50 % (the pads from their
differential zero crossing), along the rising slicer's path. One T/8 is
156.25 ps.

========================================  ==========  ========  ========  ========  ========
Stage                                     tt (T/8)    tt (ps)   ss        ss_cold   ff
========================================  ==========  ========  ========  ========  ========
Receiver (pads to ``dqs_rx`` output)      2.00        313       405       324       239
Gate                                      0.53        82        109       103       61
Slave line, tap 2, with its mux           2.90        454       495       483       424
Spine (four inverters)                    1.39        217       281       274       167
Split (``clock_driver``)                  1.07        167       212       215       131
Deskew line at code 16                    7.21        1127      1180      1098      1065
Clock buffer                              0.68        106       134       124       84
Total                                     15.78       2465      2816      2621      2171
Total without the slave line              12.87       2012      2321      2137      1747
Budget (two UI)                           8.00        1250      1250      1250      1250
========================================  ==========  ========  ========  ========  ========

The path misses its two-UI budget by 762 ps at tt (4.9 T/8). The spine had
to be built from plain inverters, because a starved stage at the locked
current stalls above a fanout of about 1.2, and the deskew line's shortest
delay is long because six loaded nodes are needed to keep every stage below
its speed limit at code 31. The split ahead of the two deskew lines of each
DQ adds 167 ps at tt. The lane still samples every bit, since the bit that
each strobe edge samples is found by the alignment, and the slave tap and the
deskew take up the rest of the delay modulo one UI. The tracked share (slave
line and deskew line, built of starved stages on the master's bias) is 64 %
of the total.
