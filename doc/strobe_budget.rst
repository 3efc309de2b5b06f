Strobe path budget
==================

Every delay in the strobe path adds to the strobe, while the data path holds
only the preamp. The plan budgets the path, without the slave line's quarter
period, to two UI (1250 ps, or 8 T/8), so that bit n is sampled by the strobe
edge that began bit n-2. The table gives each stage's delay from the DQS pads
to the rising-edge slicer clock, with the deskew line at code 16 (mid code).

The table below is the earlier path, with the slave at tap 2 behind a 2:1 mux
and the first deskew line. Its figures come from the lane bench's calibration runs (schematic,
``signoff sim signoff/levar.toml lane`` at each corner, 96 PRBS7 bits at
deskew code 16). Each is the median over the last eight rising strobe edges,
from 50 % to 50 % (the pads from their differential zero crossing). One T/8
is 156.25 ps.

========================================  ==========  ========  ========  ========  ========
Stage                                     tt (T/8)    tt (ps)   ss        ss_cold   ff
========================================  ==========  ========  ========  ========  ========
Receiver (pads to ``dqs_rx`` output)      1.99        312       407       323       240
Gate                                      0.53        83        108       103       62
Slave line, tap 2, with its mux           2.90        453       495       484       422
Spine (four inverters)                    1.48        232       298       295       180
Deskew line at code 16                    7.33        1145      1202      1120      1076
Clock driver                              1.14        179       226       222       146
Total                                     15.38       2403      2735      2547      2126
Total without the slave line              12.48       1950      2241      2062      1704
Budget (two UI)                           8.00        1250      1250      1250      1250
========================================  ==========  ========  ========  ========  ========

The path misses its two-UI budget by 700 ps at tt (4.5 T/8). The spine had
to be built from plain inverters, because a starved stage at the locked current stalls
above a fanout of about 1.2, and the deskew line's shortest delay is long
because six loaded nodes are needed to keep every stage below its speed limit
at code 31. The lane still samples every bit, since the bit that each strobe
edge samples is found by the alignment, and the deskew takes up the rest of
the delay modulo one UI. The tracked share (slave line and deskew line, built
of starved stages on the master's bias) is 67 % of the total.

Byte coarse tap
---------------

The slave line now has eight taps one master stage apart, and training picks
the byte's tap code, so the strobe's phase against the data is set in T/8
steps for the whole byte and each deskew line takes up only the rest. The
path's total delay then matters only for the bit order (bit n sampled by the
edge that began bit n - m, with m at most 4) and for its drift, not for
coverage. The new blocks change the path against the table above as follows,
each from its block bench (schematic, ``signoff sim signoff/levar.toml``
``master`` and ``deskew`` at each corner, figures in the coarse tap and
deskew line design notes):

* The slave's selector adds 338 to 360 ps behind the tapped stage at tt,
  248 to 287 ps at ff and up to 462 ps at ss_cold, against about 150 ps at
  tt for the 2:1 mux. It is plain CMOS, so it adds to the untracked share.
* The deskew line's varactors are two thirds of their earlier length and n1
  carries one fixed varactor. On its block bench, driven through 50 ohm with
  50 ps edges, the line at code 16 takes 1070, 1124, 1068 and 1014 ps at tt,
  ss, ss_cold and ff. The table's row was measured behind the spine, so the
  two are not the same measurement.

The lane has not been rerun with the new blocks, so the table above is not
remade and the path's total with the coarse tap is not measured yet.

Trained lane
------------

The table gives the same stages in the lane at the codes that the logic found
on the model, from the sign-off run that the README names (schematic, bench
``lane``, median over the last eight rising strobe edges). The coarse tap and
deskew codes differ from corner to corner, so the rows are not comparable
across corners stage by stage.

========================================  ========  ========  ========  ========
Stage (ps)                                tt        ss        ss_cold   ff
========================================  ========  ========  ========  ========
Receiver (pads to ``dqs_rx`` output)      471.1     596.2     505.1     373.7
Gate                                      97.0      126.5     142.1     70.7
Slave line with its selector              768.2     568.0     551.1     538.7
Spine (four inverters)                    214.7     271.0     271.5     169.8
Deskew line                               1039.3    949.8     997.7     818.5
Clock driver                              240.6     321.7     349.1     192.0
Total                                     2830.8    2833.2    2816.6    2163.5
Coarse tap code, deskew code              2, 22     0, 11     0, 20     1, 4
========================================  ========  ========  ========  ========
