Clocking design notes
=====================

These notes cover ``clock_buffer``, ``clock_driver``, ``demux4`` and
``dqs_gate``. Every figure below comes from schematic simulation, on the
``demux`` bench or on a scratch deck of one or two blocks, as stated with
each note.

Demultiplexer design
--------------------

``demux4`` takes ``d`` a delay after each rising edge of ``clk``,
shifts it into a four-stage shift register and copies the register into four
word latches once every four samples, earliest sample in ``q0``. ``clk`` is
the clock of the slicer that drives ``d``, so each demultiplexer takes its
slicer's decision inside the strobe phase that made it. The rising and the
falling slicer use the same cell, on ``outp`` and ``outn`` of the clock
driver.

Three inverters delay and invert ``clk`` into ``clocklate``, and the
register shifts on its falling edge. The first two are 0.5 um long, so the
delay follows the slicer's resolve time over the corners:

=========  ======================  ======================  ==========
corner     ``clk`` to shift (ps)   slicer resolve, 6 mV    difference
=========  ======================  ======================  ==========
tt         436                     255                     181
ss         578                     332                     246
ss_cold    540                     317                     223
ff         329                     197                     132
=========  ======================  ======================  ==========

The shift delay is from ``clk`` rising to the gated clock ``ck`` falling,
on a scratch deck of ``demux4`` alone with its clock through 100 ohm and
50 ps edges. The resolve times are the datasheet's, from the ``slicer``
bench. The falling slicer decides on the burst's last falling strobe edge,
and its demultiplexer takes that bit on this delayed edge, though the
postamble gives ``outn`` no further edge.

A two-bit Johnson counter (``lead`` takes not ``lag``, ``lag`` takes
``lead``) counts the samples. Its states run 00, 10, 11, 01, and a word is
loaded on leaving 01 once the ``armed`` flip-flop is set. ``clk200`` is
``lag`` gated by the ``seen`` latch, so it is a 50 % clock that rises two
samples after each load.

The counter clock ``ck`` is ``clocklate`` gated off by ``rst``. In reset
every counter master is shut and every slave open, so ``rst`` acts in either
clock phase. It forces the masters of ``lead`` and ``lag`` to the start
state through transmission gates and clears ``armed`` and ``seen``:

=========  ===================  ======================
``start``  reset state          first word, samples
=========  ===================  ======================
0          00, ``armed`` set    1 to 4
           on the first edge
1          01                   2 to 5
2          11                   3 to 6
3          10                   4 to 7
=========  ===================  ======================

A sample is a decision of the slicer after the gate opens. Each
demultiplexer has its own start pins, and training sets each count to the
number of preamble decisions before bit 0 on that side. If bit n is sampled
by the edge that began bit n - m, with m from 0 to 4, the rising side skips
2 - m/2 samples and the falling side 2 - (m + 1)/2, both rounded up, so the
counts run from 0 to 2. A preamble pulse that the strobe path narrows away
takes one sample off its side's count, which training finds the same way.

The word latches open while ``clocklate`` is low after a load. The window
is decoded from the counter's master nodes, which hold the state after the
last shift through the whole low phase, so it cannot open at another edge.
The latches read the inverted slave nodes of the shift stages.

========================  =======  ===========================================
part                      devices  storage
========================  =======  ===========================================
clock delay               6
clock gating, ``rstb``    8
start decode              6
``lead``, ``lag``         30       static flip-flops, masters forced in reset
``armed``                 19       static flip-flop, master cleared in reset
word window               12
``seen``                  12       set-reset latch, cleared by ``rst``
``clk200`` gate           4
shift register            40       static masters, slaves refreshed every
                                   625 ps
word latches              28       static, hold ``q3`` to ``q0`` through reset
total                     165      436 in the first version
========================  =======  ===========================================

The devices were counted by expanding the local cells of ``spice/demux4.sp``.
The flip-flops and shift masters keep their nodes with keepers whose nfet is
3 um long, except the first shift master, whose keeper is clocked. The
slicer's decision reaches that master only 140 to 260 ps before the shift
(``shift_margin_ps`` below), so its keeper is off while the master is open
and on while it is shut. The word latches switch their keeper's nfet off while open. The shift masters
are static because the word latches still read them while the clock stops
after a load, until ``rst`` closes the window.

Design failures and fixes
-------------------------

Strobe duty skewed by the gate
   The first ``dqs_gate`` ended in a NAND gate and an inverter. Its high
   time came out 23 to 37 ps long over the four corners (scratch deck of the
   gate and driver), and outp and outn rose 18 to 33 ps off their 625 ps
   spacing. The enable now switches a transmission gate with a pull-down,
   followed by two inverters of equal fanout, and the gate's duty error is
   -1 to +5 ps.

Strobe high time cut by the gate and the spine
   Behind the channel, the receiver's output rises slowly and falls fast,
   and the first stages of the gate and of the spine, each with a pfet
   twice its nfet, tripped late on those rising edges. In the lane (``signoff
   sim signoff/levar.toml lane``, schematic) the gate shortened the strobe's
   high time by 26 to 47 ps and the spine by 11 to 22 ps over tt, ss and
   ss_cold. The gate's first inverter now has its nfet as wide as its pfet,
   and the spine's first nfet is 0.6 um. On the training bench's channel and
   strobe decks the gate now changes the high time by -22 to +5 ps over the
   corners (against -16 to -51 ps) and the spine by +4 ps at tt and -1 ps at
   ss_cold (against -12 and -25 ps), and the gate and the spine each lose
   13 to 21 ps of delay at tt and ss_cold.

Driver spacing spread over temperature
   With a 0.42/0.84 um first inverter, the spacing of the outp and outn
   rising edges moved from -6 ps at ``ss`` to +7 ps at ``ff`` for a 50 %
   input, and to -12 ps at ``ss`` behind the gate (scratch decks). The first
   inverter is now 0.84/1.68 um. The spacing is then 3 to 6 ps over 625 ps
   for 50 ps input edges through 200 ohm, 5 to 8 ps for 150 ps edges, and
   -1 to +5 ps behind the gate (scratch decks, all four corners).

Spurious word at the end of the skipped samples
   A 2-bit counter loaded with minus ``start`` (modulo 4) passes count 3
   once inside the skipped samples when ``start`` is 1 to 3, and would load
   a word of old samples there. This was found while writing the counter,
   before simulation. An armed bit, set at that first pass and preset for
   ``start`` = 0, now gates the load, and a seen bit holds ``clk200`` low
   until the first word is out. The present ``demux4`` keeps both bits.

Second burst lost in the bench
   The strobe's two pulse sources in series with a 2 ps time step stopped
   the transient at the second burst ("timestep too small"). The bench now
   runs with a 10 ps step.

Clean low samples counted as missing
   The bench marks a sample that cannot be taken with -1 before each
   measure, and tested it with ``< 0``, so a low output at -0.3 mV counted
   as a wrong bit. The test is now ``lt -0.5``.

Counter stuck behind its keepers
   The first lean version had 1 um keepers in its latches. A
   transmission gate lifted a master node only to 0.8 V against the
   keeper's nfet at ``tt`` (scratch copy of the ``demux`` bench), so the
   counter never counted. The keeper nfet is now 3 um long, and a minimum
   transmission gate lifts the node to 1.34 V against it at ``ss_cold``
   (scratch deck).

Word latch written through two gates
   A word latch is written through the shift stage's slave gate and its
   own. With the 3 um keeper, ``q2`` stopped at 0.77 V at ``tt`` and drifted
   (scratch copy of the ``demux`` bench). The word latch's keeper nfet is now
   switched off while the latch is open.

``clk200`` pulse at the first load
   A ``seen`` flip-flop set on the load edge rose about 100 ps before
   ``lag`` fell at ``tt``, and ``clk200`` pulsed at the load. Setting
   ``seen`` from the word window once ``lag`` was low then failed at ``ss``
   (20 order errors), since ``lag`` fell 400 ps after the edge and the
   window closed about 200 ps later. ``seen`` is now a latch set in state 00
   once armed, which lasts a whole clock period, and ``armed`` is a
   flip-flop set on leaving 00.

Counter missed an edge at ``ss_cold``
   With 0.42 um pfets in the transmission gates, a master node took 170 ps
   to cross half against its keeper at ``ss_cold`` and the master's output
   430 ps (scratch deck). ``lead`` and ``armed`` missed the second edge and
   the word window opened four samples early (24 order errors). The
   transmission-gate pfets are now 0.84 um and the latch inverters
   0.84/1.68 um, and the same node crosses in 100 ps, the output in 260 ps.

Intermediate measures read as figures
   The bench's measures of single samples and clock edges printed as
   ``name = number`` lines, which ``signoff`` reads as figures. They now go
   to ``/dev/null``, and the bench prints its three figures alone.

Falling slicer's last bit left in the slicer
   The previous ``demux4`` shifted on the falling edge of ``clk``. For the
   falling slicer that is the next rising strobe edge, which the postamble
   never gives, so bit 15 of every burst stayed in the slicer, and the
   falling side shifted one stale sample first. The ``demux`` bench as it
   stands gives 14 order errors at ``tt`` with that version (the bench's
   deck run on a copy of the cells with the previous ``demux4``). Each
   demultiplexer now shifts a delay after the rising edge of its own clock,
   and takes its slicer's decision inside the same phase.

Last bit lost at a load
   With the delayed clock, the first shift master still had a 3 um keeper,
   against which its transmission gate pulls the node up slowly. The
   falling slicer's last decision of the first burst changed ``q`` from 0
   to 1 at a load, 190 ps before the shift, and bit 15 came out 0 (2 order
   errors, ``demux`` bench at ``tt``). A scratch deck of ``demux4`` alone
   with the same timing showed the master node at 1.37 V when the master
   shut, dipping to 1.28 V as the slave and the open word latch loaded the
   master's inverter, so the capture was marginal. The first master's
   keeper is now clocked, off while the master is open, and the node
   reaches 1.83 V 100 ps after ``d`` rises (same scratch deck).

Held word read at the end of the run
   The bench read the second burst's held word at 40 ns, the last point of
   the transient. Those eight measures failed and counted as wrong bits.
   The bench now reads the word at 39.8 ns.

Behaviour that you must allow for
---------------------------------

``clk200`` rises two samples after a word is loaded, so a word gets its
rising edge only if two more samples follow inside the burst. The last word
of a burst usually has none. It stays on ``q3`` to ``q0`` through the reset
until the next gate opening, and the word logic takes it from there once the
gate has closed.

The last word settles after the last shift, so ``rst`` must not rise before
then. Measured from the last strobe edge at the gate's input, on copies of
the ``demux`` bench's deck that write waveforms, with only the gate and the
driver in the clock path:

===========================================  =====  =====  =======  =====
event after the burst's last strobe edge     tt     ss     ss_cold  ff
===========================================  =====  =====  =======  =====
falling side's last shift (ps)               704    921    881      545
last word settled on ``q3`` to ``q0`` (ps)   854    1126   1108     654
===========================================  =====  =====  =======  =====

The shift row is the later of the two bursts. The settled row is the first
burst's, since the second burst's last word is loaded before its last edge.
The bench raises ``rst`` 1400 ps after that edge, and the window then shuts
124 ps (``ff``) to 244 ps (``ss``) later. In a DQ slice the slave line, the
spine and the deskew line lie between the gate and the driver as well, so
``rst`` must follow the gate's closing by their delay too.

Within a burst, ``q3`` to ``q0`` settle 101 ps (``ff``) to 240 ps
(``ss_cold``) after the shift that loads them, and ``clk200`` rises
2T + 227 ps (``ff``) to 2T + 417 ps (``ss_cold``) after that shift.

``rst`` presets the counter asynchronously, in either clock phase. The
rising side's ``clocklate`` is high while the gate is closed and the falling
side's is low, so the two sides leave reset in opposite clock phases.

Until the first word after power-up, ``q3`` to ``q0`` are unknown. At
``ss_cold`` the operating point left one word latch of the previous version
at 0.69 V until its first load (its equivalence deck), and the word latches
are unchanged.

Results
-------

The ``demux`` bench carries two BL16 bursts through ``dqs_gate``,
``clock_driver``, both slicers and both demultiplexers. Each burst has 2T
of static low, a 2T preamble and a static postamble low, and the gate and
``rst`` close 1.4 ns after the last strobe edge. The slicers see 6 mV of
differential data, the condition of the datasheet's resolve time. In the first burst the edge that
begins each bit samples it (m = 0) and both start counts are 2. In the
second, the data lead the strobe by three UI (m = 3), and the start counts are 1
(rising) and 0 (falling). The bench checks every bit of both bursts in
order, in the first word of each side at its ``clk200`` rising edge and in
the held last word after the reset, reads the first burst's held words again
after the second gate opening, and counts the ``clk200`` rising edges.
Schematic simulation, ``signoff sim signoff/levar.toml demux --corner X``:

=========  ======  ======  =====  ======  ======  ======  ===========
corner     order   bits    words  skew    margin  last    CPU seconds
=========  ======  ======  =====  ======  ======  ======  ===========
tt         0       32      10     0.58    191.9   704.0   111
ss         0       32      10     -1.41   260.2   921.4   95
ss_cold    0       32      10     1.25    232.3   881.1   111
ff         0       32      10     5.02    139.9   545.1   132
=========  ======  ======  =====  ======  ======  ======  ===========

The columns are ``order_errors``, ``bits_checked``, ``words_checked``,
``outp_outn_skew_ps`` (the worst spacing error of the ``outp`` and ``outn``
rising edges), ``shift_margin_ps`` (the least time from a change of a
slicer's ``q`` to the shift that takes it) and ``last_shift_ps`` (from the
last strobe edge to the falling side's last shift). CPU seconds are the
user and system time of each ``signoff sim`` command, on a machine shared
with other runs. The previous bench,
35 ns long and without the slicers, took 31 CPU seconds at ``tt``.

The bench tries start counts 0 to 2. A scratch deck of two ``demux4``,
one with its clock stopped low and one stopped high as ``outp`` and
``outn`` stop, runs four bursts of ``start`` + 4, + 5, + 7 and + 8 samples
for each ``start`` from 0 to 3 at each corner. Its data change 197 to 332 ps
after each rising clock edge, the slicer's resolve time at the corner, and
``rst`` rises 1.4 ns after the falling side's last rising clock edge. Each
burst's last whole word, read 2.8 ns after ``rst`` rises, was right on both
sides in all 16 runs (schematic simulation). The scratch deck checks only
the held words, not the words at the ``clk200`` edges.
