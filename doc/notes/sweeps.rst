Crossed-corner sweeps
=====================

The four locked corners hold the specification's supply and temperature
range at its usual ends (tt, ss hot and cold at 1.71 V, ff cold at 1.89 V).
The sweeps run each block's shortest bench once more at the crossings that
the specification's ranges also allow, outside CI. ``bench/sweeps.toml``
includes ``bench/blocks.toml`` and adds the six corners below, so every block
bench, and the lane, runs at them. The block benches' configuration has one
row of its own, ``preamp_pair_saturation``, which the sweeps judge at every
corner. The specification's rows are judged at these corners only where a
bench that carries them runs here (the ``deskew``, ``dll`` and ``lane``
benches).

================  =======  ======  =====  ===============  =======
Corner            Process  vdd     Temp   Resistors, caps  vddq
================  =======  ======  =====  ===============  =======
``sf``            sf       1.8 V   27 C   typical          0.5 V
``fs``            fs       1.8 V   27 C   typical          0.5 V
``ff_hot_low``    ff       1.71 V  105 C  low              0.475 V
``ss_cold_high``  ss       1.89 V  -40 C  high             0.525 V
``ff_rc_high``    ff       1.89 V  -40 C  high             0.525 V
``ss_rc_low``     ss       1.71 V  105 C  low              0.475 V
================  =======  ======  =====  ===============  =======

Running the sweeps
------------------

``make sweeps`` runs every bench of ``SWEEP_BENCHES`` at every corner of
``SWEEP_CORNERS``, one ``signoff sim`` at a time. A run that misses a row or
is voided is reported as failed, and the sweep goes on to the next pair and
exits non-zero at the end with the list of failed pairs. Each run's output
and its CPU time (from ``/usr/bin/time``) go to
``build/sweeps/BENCH.CORNER.log``. To run one pair, you write for example::

    make sweeps SWEEP_BENCHES=deskew SWEEP_CORNERS=ff_hot_low

which runs ``signoff sim bench/sweeps.toml deskew --corner ff_hot_low``. The
lane is not in ``SWEEP_BENCHES``, since it takes about 16 CPU minutes a
corner. You run it at one corner with ``make sweeps SWEEP_BENCHES=lane
SWEEP_CORNERS=ff_hot_low``. The header of each run (kit corner files,
``.temp``, ``vdd`` and ``vddq``) is at the top of ``run.sp`` in the run's
folder under ``build/signoff/``.

Each block has one bench, so the shortest bench of a block is its own bench.
The slave bias's is ``bias_kick``. To run pairs side by side, you give each
worker its own clone, because a run empties its bench's folder under
``build/signoff/`` first.

Results
-------

Every figure is from schematic simulation. The first sweep ran all 48 pairs
of eight benches and six corners, and the lane at ``ff_hot_low``, on commit
3cc2ff4, eight runs at once on the machine's 8 cores, each worker in its own
clone. It took 19 minutes of wall time and 104 CPU minutes for the 48 pairs
(user time of each ``signoff sim``), and 16.2 for the lane. Its findings
changed the front end, the detector's level shifter, the training bench's
channel deck and the ``bias_kick`` and search decks (findings below), and
the benches that hold those were run again. The tables give the last run of
each pair and name its commit. CPU seconds were taken with up to eight runs
sharing the cores.

The ``slicer``, ``demux`` and ``driver`` benches have no row. Their figures
stand beside the locked corners' in the datasheet. The table is the first
sweep's (commit 3cc2ff4). The ``demux`` bench rerun on commit 3b6d924 gave
the same figures at every crossed corner, and the ``slicer`` bench there its
aperture behind the standard-threshold preamp within 2.4 ps of the first
sweep's.

===========================  ======  ======  ==============  ================  ==============  =============
Bench                        ``sf``  ``fs``  ``ff_hot_low``  ``ss_cold_high``  ``ff_rc_high``  ``ss_rc_low``
===========================  ======  ======  ==============  ================  ==============  =============
Slicer resolve, 6 mV (ps)    256.0   260.1   245.4           261.1             196.6           331.4
Slicer aperture (ps)         64.9    60.2    58.7            63.3              47.6            75.9
Slicer trim step (mV)        5.16    5.34    5.16            4.97              5.34            4.78
Slicer trim range (mV)       149.9   155.1   149.1           154.4             164.9           143.1
Demux order errors, 32 bits  0       0       0               0                 0               0
Demux shift margin (ps)      194.3   179.3   201.2           167.1             134.6           258.1
Driver phase range (ps)      97.4    88.8    94.1            98.7              78.1            112.9
Driver largest step (ps)     14.8    13.3    14.2            14.7              11.8            17.0
Driver slowest edge (ps)     47.1    43.9    50.2            41.7              39.5            55.0
CPU s, slicer                131     110     113             128               140             105
CPU s, demux                 37      29      37              34                34              33
CPU s, driver                17      14      15              15                20              16
===========================  ======  ======  ==============  ================  ==============  =============

The ``deskew`` bench's rows are ``deskew_range`` (at least 200 ps) and
``deskew_step`` (at most 25 ps) from the specification, and the project's
``deskew_narrow_high`` (at least 450 ps) and ``deskew_duty_error`` (at most
30 ps). The table is of commit 8eafc26, with the high_po level shifter. In
the first sweep the bench failed at ``fs`` (below) and gave the same figures
at the other corners, but for ``ff_rc_high``, where it biased one code lower.

==============================  ======  ======  ==============  ================  ==============  =============
Deskew bench                    ``sf``  ``fs``  ``ff_hot_low``  ``ss_cold_high``  ``ff_rc_high``  ``ss_rc_low``
==============================  ======  ======  ==============  ================  ==============  =============
Bias code (detector flip)       17      13      10              22                17              14
Usable codes                    32      32      32              32                32              32
Range (ps)                      416.5   411.6   432.6           382.4             399.6           429.6
Largest step (ps)               16.5    15.4    15.7            14.0              15.7            14.7
Narrow high phase (ps)          520.6   559.0   541.9           551.6             541.6           540.9
Duty change (ps)                18.9    21.5    11.5            2.6               7.2             13.2
First pulse's rising edge (ps)  7.1     6.5     9.9             3.8               4.7             9.8
CPU s                           73      68      72              68                83              64
==============================  ======  ======  ==============  ================  ==============  =============

The ``dll`` bench's row is ``dll_lock_time`` (1500 ns). Its design targets
are a dither of two codes after lock and the reference's headroom. Its runs
with the xhigh_po level shifter are the first sweep's, and those with the
high_po one were made on commit 3cc2ff4 with the level shifter of commit
010bced (master DLL design notes), whose lock times all equal the first
sweep's. The 10 ps row is of the bench with its longest time step cut from 50
to 10 ps, on commit 983d8cc, whose lock times equal the rows above.

==========================  ========  ========  ==============  ================  ==============  =============
DLL bench                   ``sf``    ``fs``    ``ff_hot_low``  ``ss_cold_high``  ``ff_rc_high``  ``ss_rc_low``
==========================  ========  ========  ==============  ================  ==============  =============
Lock from reset (ns)        623.9     683.9     683.9           623.9             623.9           683.9
Lock code, xhigh_po         16        12        10              20                16              12
Lock code, high_po          18        12        10              20                18              12
Codes after lock, xhigh_po  15 to 17  12 to 14  8 to 10         20 to 22          16 to 32        12, 13
Codes after lock, high_po   15 to 18  12 to 14  9, 10           20 to 22          15 to 18        12, 13
Codes after lock, 10 ps     16, 17    12, 13    9, 10           21, 22            15, 16          13, 14
Follower headroom (mV)      456       613       669             409               621             450
CPU s, xhigh_po             229       224       223             236               381             207
==========================  ========  ========  ==============  ================  ==============  =============

The ``master`` bench sweeps the master line over every code and reads the
detector's last decision of each code's run. The high_po row at ``sf`` and
``ff_hot_low`` is of commit 8eafc26, and at the other corners of the runs in
the master DLL design notes.

=========================  ======  ======  ==============  ================  ==============  =============
Master bench               ``sf``  ``fs``  ``ff_hot_low``  ``ss_cold_high``  ``ff_rc_high``  ``ss_rc_low``
=========================  ======  ======  ==============  ================  ==============  =============
Lock code, xhigh_po        17      none    10              62                16              none
Lock code, high_po         17      13      10              22                16              14
Code nearest T             17      13      10              22                16              15
Lock less T, high_po (ps)  0.1     9.2     -2.1            4.9               4.3             9.6
Stalled codes              10      2       0               11                10              2
CPU s, xhigh_po            290     275     291             273               323             267
=========================  ======  ======  ==============  ================  ==============  =============

The ``bias_kick`` bench finds the master's lock with the detector, biases the
slave line there and sends a ten-pulse burst from rest. It prints the worst
slicer clock edge against an ideal bias and the path's first edges. In the
first sweep its runs at ``fs``, ``ff_hot_low`` and ``ss_cold_high`` stopped
in their first steps (below). The table is of commit 8eafc26.

==============================  ======  ======  ==============  ================  ==============  =============
Bias kick bench                 ``sf``  ``fs``  ``ff_hot_low``  ``ss_cold_high``  ``ff_rc_high``  ``ss_rc_low``
==============================  ======  ======  ==============  ================  ==============  =============
Bias code                       17      13      10              22                17              14
Worst edge against ideal (ps)   1.67    2.08    2.49            1.70              2.08            1.32
First edge against ideal (ps)   0.96    1.13    1.40            0.80              1.59            0.67
Path's first rising edge (ps)   27.9    6.6     22.4            5.1               7.4             26.7
Path's first falling edge (ps)  2.2     8.0     1.3             6.8               5.5             0.2
CPU s                           106     96      95              115               145             96
==============================  ======  ======  ==============  ================  ==============  =============

The ``frontend`` bench's figures before and after the change of the input
pairs, at all ten corners, are in the front end design notes. After it, the
preamp's gain at 1 GHz is 2.92 to 4.72 over the ten corners, and its pair
keeps 404 to 786 mV of margin to saturation, against 100 mV in
``preamp_pair_saturation``.

The lane in reads at ``ff_hot_low`` judged the specification's lane rows
there, and met every one of them in each run. On commit 363f3eb, between
the two, it gave the same figures but for 2.71 pJ/bit and 979 CPU s.

==================================  ==============  ==============
Lane at ``ff_hot_low``              Commit 3cc2ff4  Commit 8eafc26
==================================  ==============  ==============
Bit errors, bits compared           0, 128          0, 128
Worst edge (ps)                     -29.9           -21.4
Eye height (mV)                     91.4            354.1
Eye width (UI)                      0.777           0.824
Energy (pJ/bit)                     2.72            2.70
Model agreement (%)                 8.8             6.7
Detector early share                0.375           0.375
Timing margin at 1e-12, model (UI)  0.754           0.785
CPU s                               970             813
==================================  ==============  ==============

The lane at the other five crossed corners ran on commit f188c7d, five runs
at once on the machine's 8 cores beside two other simulations, each in its
own clone (``make sweeps SWEEP_BENCHES=lane SWEEP_CORNERS=CORNER``,
schematic). It met every one of the specification's lane rows at each of
them. The CPU seconds are each run's user time on that busy machine, about
three times a quiet run's.

==================================  ======  ======  ================  ==============  =============
Lane, commit f188c7d                ``sf``  ``fs``  ``ss_cold_high``  ``ff_rc_high``  ``ss_rc_low``
==================================  ======  ======  ================  ==============  =============
Bit errors, bits compared           0, 128  0, 128  0, 128            0, 128          0, 128
Worst edge (ps)                     -27.1   -16.9   -7.4              +25.3           -23.3
Worst rising edge (ps)              -27.1   -16.9   -7.4              -11.0           -23.3
Worst falling edge (ps)             +10.8   +15.2   +5.8              +25.3           -12.8
Eye height (mV)                     532.9   491.4   693.7             576.8           405.5
Eye width (UI)                      0.815   0.824   0.822             0.849           0.797
Energy (pJ/bit)                     2.69    2.72    2.81              2.89            2.63
Model agreement (%)                 9.3     5.8     5.3               2.6             9.1
Detector early share                0.375   0.635   0.365             0.644           0.375
Timing margin at 1e-12, model (UI)  0.776   0.780   0.773             0.794           0.766
Rising, falling phase trim code     2, 5    6, 3    6, 0              5, 2            5, 3
Coarse tap, gate tap                0, 4    0, 4    0, 4              1, 4            1, 4
Gate open ahead of first edge (ps)  1688.4  1766.5  1634.3            1742.3          1652.6
CPU s                               2939    2889    2965              4041            2785
==================================  ======  ======  ================  ==============  =============

The falling slicers' phase trim takes up the receiver's duty error at every
crossed corner. At ``ss_cold_high``, where the receiver's high phase is
36.1 ps long, training set the falling trim to its end code 0, so the trim
has no reach left there for a mismatch duty error in the same direction.

Findings
--------

Preamp out of saturation at ``ff_hot_low`` and ``fs``
   The preamp's gain at 1 GHz was 1.17 at ``ff_hot_low`` and 1.91 at ``fs``,
   against 2.21 to 3.19 at the locked corners, because its lvt input pair's
   source sat too low to keep the pair in saturation. The pair is now of
   standard threshold, and the gain is 2.92 to 4.72 at the ten corners
   (front end design notes, DR32). The lane at ``ff_hot_low`` read every
   bit before and after, with an eye of 91.4 mV before and 354.1 mV after.

Strobe receiver duty at ``fs`` and ``ss_cold_high``
   On the slow-edged burst the receiver's high phase came out 47.3 ps short
   at ``ff_hot_low``, 29.1 ps short at ``fs`` and 33.6 ps long at
   ``ss_cold_high``, and after the change of the input pairs 29.4 ps short,
   28.8 ps short and 36.1 ps long, against the plan's 20 ps. The sharp burst
   at ``fs`` comes out 47.2 ps short. The falling slicers' phase trims take
   it up in the lane at every crossed corner (table above), but at
   ``ss_cold_high`` training set the falling trim to its end code. A
   receiver of two converters of opposite sense meeting in a cross-coupled
   latch held the duty within 8 ps at all ten corners, but it lengthened the
   strobe path by up to 100 ps at ss and was not taken (front end design
   notes). Listed.

Channel deck lost a strobe pulse at ``ff_hot_low``
   With the new receiver the training bench's channel deck found only two
   whole pulses at ``ff_hot_low`` and the lane stopped before its
   transient. The deck now runs to 8 ns (front end design notes).

Kick bench stopped in its first steps
   At ``fs``, ``ff_hot_low`` and ``ss_cold_high`` the ``bias_kick`` bench's
   transients stopped at 0.05 or 0.1 ps on a too small time step at a strobe
   pad's ESD diode, on KLU and on the default solver alike. The diode's
   convergence test counts its junction charge current, whose conductance
   grows as the step is cut, so no cut recovered. Which start fails was not
   found, and it changed with the master code. Each transient now takes a
   1 ps print step, from which ngspice sizes its first steps, and the bench
   ran through at ``ff_hot_low`` and ``ss_cold_high`` and gave the same
   figures at tt to the last digit (``signoff sim`` on a scratch clone of
   commit 3cc2ff4 with the change). Other cures also ran through on scratch
   copies, each slower: Gear integration (101 CPU s a search transient),
   ``abstol`` of 1e-11 (62 s) and a 20 ps print step (72 s), against about
   15 s. At ``fs`` the search then read late at every code, which the
   detector's level shifter caused (below). On commit 8eafc26 the bench
   runs at every crossed corner. Its path's first rising edge there reaches
   27.9 ps at ``sf``, 26.7 ps at ``ss_rc_low`` and 22.4 ps at
   ``ff_hot_low``, against 14.0 ps at tt on the same commit, which stands
   with the path's first-edge error that is listed.

Detector's level shifter left the supply
   The ``dll`` bench at ``ff_rc_high`` locked at code 16 and then raised
   the code by one at every update, to 32, because one long time step
   across the latch's kickback took the detector's level shifter of
   xhigh_po, whose kit model turns negative near 40 V, tens of volts outside
   the supply, and the loop read the silent detector as late. The same
   model gave the ``master`` bench and the deskew search, which start each
   code from an operating point at full supply, a false solution at ``fs``,
   ``ss_rc_low`` and ``ss_cold_high``, so the master bench found no lock at
   the first two and a lock 379.2 ps short of T at the third, and the
   deskew search gave up at ``fs``. The level shifter is now high_po, each
   search stops with an error when the divider leaves the supply, and the
   master bench skips a late code 63 as the loop does (master DLL design
   notes). The ``dll`` bench then locks at every crossed corner and the
   master bench finds the lock within 9.6 ps of T. At ``sf`` and
   ``ff_rc_high`` the loop's code still visited four codes after lock,
   against two to three. That was the ``dll`` bench's 50 ps time step,
   which moved the master's delay at one code by up to 15 ps, and with a
   10 ps step the code takes two codes at all ten corners (master DLL
   design notes). At three crossed corners the master line's delay falls
   again toward its stall, which gives the search a second early-to-late
   change. From reset the search passes it at every crossed corner, but a
   preset into it locks there, and at sf, 1.89 V, 27 C, a crossing that
   the sweeps do not hold, the line never reaches T and the loop locked
   from reset up to 55.3 ps short of it without raising ``range_error``
   (scratch runs, master DLL design notes). Both are listed.

Gate flop clocked half a period early
   The lane at ``fs`` and ``ss_cold_high`` took the gate's launch 133 to
   157 ps ahead of the flop's clock, and at ff, a locked corner, 17 ps,
   because the lane bench's stand-in for the tap selector clocked the flop
   on the wrong edge. It now clocks it on the edge that the retimer
   intends (lane design notes), and the lanes of the table above ran before
   that change.

Deskew line at ``ff_hot_low``
   The earlier sweep found the deskew line's first high phase lost at code
   31 at this corner, with the master locked next to the stall. With the
   slave bias and the half-size deskew switches the line keeps 541.9 ps and
   a duty change of 11.5 ps at every usable code.

Termination
   The 60 ohm termination of ``res_high_po`` reads 53.4 ohm with low
   resistors and 66.7 ohm with high ones at the crossed corners, as it reads
   50.5 to 70.5 ohm at the locked ones. The design has no calibration of it.

Slicer, demultiplexer and clock driver
   Every crossed corner keeps the slicer's trim step under 5.4 mV and its
   range above 143 mV, the demultiplexer's bit order with 134.6 ps or more
   of shift margin, and the clock driver's phase trim monotonic with 78.1 to
   112.9 ps of range.
