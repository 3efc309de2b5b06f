Strobe path budget
==================

Every delay in the strobe path adds to the strobe, while the data path holds
only the preamp. The plan budgets the path, without the slave line's quarter
period, to two UI (1250 ps, or 8 T/8), so that bit n is sampled by the strobe
edge that began bit n-2. The table gives each stage's delay from the DQS pads
to the rising-edge slicer clock, with the deskew line at code 16 (mid code).

The figures come from the lane bench's calibration run at tt (schematic,
``make lane``, 64 PRBS7 bits at deskew code 16). Each is the median over the
last eight rising strobe edges, from 50 % to 50 % (the pads from their
differential zero crossing). One T/8 is 156.25 ps.

STAGES

The path misses its two-UI budget by BUDGETMISS. The spine had to be built
from plain inverters, because a starved stage at the locked current stalls
above a fanout of about 1.2, and the deskew line's shortest delay is long
because six loaded nodes are needed to keep every stage below its speed limit
at code 31. The lane still samples every bit, since the bit that each strobe
edge samples is found by the alignment, and the deskew takes up the rest of
the delay modulo one UI. The tracked share (slave line and deskew line, built
of starved stages on the master's bias) is TRACKED of the total.
