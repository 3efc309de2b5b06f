Clocking design notes
=====================

These notes cover ``clock_buffer``, ``clock_driver``, ``demux4`` and
``dqs_gate``, and how far the sampling clock moves after training with the
clock supply and the temperature. Every figure below comes from schematic
simulation, on the ``demux`` or ``droop`` bench or on a scratch deck of one or
two blocks, or from the model, as stated with each note.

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

Clock supply droop left by the relock
   20 mV less on the whole clock supply (the DAC, the master line and
   detector, the strobe path and the deskew lines and clock drivers) moves
   DQ1's rising slicer clock 34.1 ps later and its falling one 27.7 ps later
   at tt, while the master, as its detector sees it, moves 5.1 ps, 0.30 of a
   code (``droop`` bench, schematic, commit 856a162). The detector flips at
   code 19 on both supplies, so the loop keeps its code and the slicer
   clocks stay where the droop put them. The bias is a voltage against the
   DAC's supply, and the slave line, the deskew line and the untracked
   stages hold about twice the master's delay, so their share of the
   move is not taken up by a relock that moves the master by less than a
   code. The corners are in Sampling clock after training, below. The
   design is not changed. A drop that is there while training runs is
   trained out, and a change after it counts against the 45 ps row, which
   the retraining rule in that section covers.

Drift measured over 20 K near the corner's temperature
   The training bench measured ``drift_per_kelvin`` between the corner's
   temperature and one 20 K away, and the model extrapolated that slope. At
   ss_cold it read -0.02 ps/K between -40 and -20 C, and the training top
   then moved the sampling point by -2.9 ps after +65 K, while at ss it read
   0.42 ps/K between 85 and 105 C (committed parameter files of ``make
   model-params``, model). At ss and 1.71 V the untracked stages barely slow
   from -40 to -20 C and slow fastest near 105 C, so a slope taken at one end
   says nothing of the other. The bench now measures the drift between the
   corner's temperature and the end of the operating range farther from it,
   and the training top steps to both ends. At ss_cold the slope is now
   0.155 ps/K and the step to 105 C moves both DQ1 slicers 21.1 ps later
   (``signoff sim signoff/levar.toml training --corner ss_cold``, commit
   3fdb30e, model).

Model drift without the lines' own drift
   The model moves only the untracked stages with temperature and takes the
   slave and deskew lines as following the master's relock exactly. A lane
   trained on the model at ss_cold and run on transistors at ss, with the
   master relocked at ss's code, sampled 99.6 ps late (falling slicer) and
   72.9 ps late (rising), about 0.69 ps/K (design review, DR34, schematic
   lane). The model's chord over the same 145 K is given in Sampling clock
   after training. The difference is not in the model yet, so the datasheet
   must take its per-kelvin figure from the lane run.

Stopped runs read as late codes in the droop bench
   The first deck of the whole clock supply case ran each transient from the
   previous one's last state with a 10 ps first step, and about one run in
   five stopped at its first time point with "Timestep too small" on a pad's
   ESD diode. The bisection read the stopped run at code 31 as late and
   found the flip at code 32 at tt, where the training bench finds 19. Code
   18 at tt stopped the same way on a deck of that one run, with or without
   an operating point first. A 1 ps first step carried it through, and each
   run now starts with it. A run that still stops ends the deck with no
   figures.

Trapezoidal integration quadrupled the droop bench's runs
   With the trapezoidal rule the deck took 7.7 Newton iterations a time
   point at tt and 13.8 with the clock supply 20 mV low, and one run of the
   whole path took 48 and 97 CPU s on scratch copies. Gear integration took
   4.1 and 4.2 iterations a point and cut the lowered run to 26 CPU s. The
   deck runs with Gear.

First strobe pulse after static low through the strobe path
   A read's first slicer clock edges left their steady place, so the path
   was probed stage by stage. The deck is ``bias_kick``'s path on the slave
   bias as built, one copy: DQS static low for 3.5 ns, then ten 45/55 pulses
   with 80 ps edges through 40 ohm, slave tap code 3, the victim's deskew
   line at code 31 with its clock driver, and the other seven deskew lines
   at code 16. The DAC sits at code 19 (tt) and 8 (ff). Each figure is a
   node's first edge less its tenth, each timed from its own DQS crossing,
   in ps (scratch deck, schematic). The leading edge follows DQS rising and
   sets the rising slicer clock, the trailing edge sets the falling one.

   ======================  ==============  ==============
   Stage                   tt              ff
                           lead, trail     lead, trail
   ======================  ==============  ==============
   Pads and ``dqs_rx``     -8.3, -6.0      -6.3, -3.5
   ``dqs_gate``            -0.1, +0.1      +0.0, -0.2
   Slave stages 1 to 4     +9.7, -0.9      +9.1, -0.4
   Slave selector          +0.3, -0.1      +0.3, -0.2
   Spine                   +0.2, -0.1      +0.1, +0.3
   ``deskew_line``         +9.1, +1.0      +6.0, -0.5
   ``clock_driver``        +0.0, +0.0      -0.1, +0.0
   Rising slicer clock     +10.8           +9.1
   Falling slicer clock    -6.1            -4.5
   ======================  ==============  ==============

   At the lock codes of the ``dll`` bench, 14 (tt) and 6 (ff), the same deck
   gave +22.2/-9.2 ps (tt) and +13.3/-5.8 ps (ff) on the rising and falling
   clocks, the deskew line's share growing on the slower bias. The gate, the
   spine and the clock driver add less than 0.5 ps. Three parts carry the
   error.

   #. The starved slave stages leave the leading edge 2 to 3 ps late each,
      for the same cause as the deskew stages did before their switches were
      halved (deskew line design notes).
   #. The deskew line at code 31 leaves it 6 to 14 ps late.
   #. The receiver leaves the whole first pulse early. Its bias ``pb``, a
      diode-connected 2 um pfet, feeds the current sources' gates. When the
      burst starts, ``o2`` drops from vdd to a mean of 0.8 V and ``tail2``
      rises by 0.1 V, and both kick ``pb`` through the sources' gate-drain
      capacitance. ``pb`` falls 8 mV over the first period and is back by the
      ninth, so the sources carry more current for the first pulse.

   The receiver's early pulse offsets part of the lines' late leading edge.
   The path alone therefore moves a read's first clock edges by at most
   about 22 ps, well short of the 87 to 111 ps that the lane in reads showed
   before the slave bias and the deskew line's half switches.

   Attempts, each at tt and ff on the deck above:

   #. Switches at half size in every stage of ``master_line``,
      ``slave_line``, the replica stage and the dummy next stage, nothing
      else. The stages got faster, and at ff the master stood at 1119 ps at
      code 1, so it could no longer reach T. Dropped.
   #. Half switches as in the first attempt, with a minimum inverter
      (0.42/0.42 um) on every stage input to give back the gate load. The
      rising clock's first edge fell from +10.8 to +4.4 ps (tt) and from
      +9.1 to +2.7 ps (ff) at the codes above, and from +22.2 to +17.4 ps and
      +13.3 to +8.9 ps at the lock codes, which moved to 12 (tt) and 4 (ff).
      At code 63 the stages were slower, so the master reached the old lock
      delay near code 44 at ss_cold against 30, and the deskew line's reach
      there fell from 360.3 to 332.6 ps (line alone, ideal bias). Not kept in
      this revision, because the change moves every lock code and the
      deskew reach, and it was not run through the ``dll`` bench at ss and
      ss_cold, the ``deskew`` bench, the training bench or the lane.
   #. A 25 x 25 um MIM cell, about 1.3 pF, from ``pb`` to vdd. The
      receiver's share fell to -1.4/-0.8 ps (tt) and -1.1/-0.6 ps (ff), but
      the rising clock then stood at +20.1 ps (tt) and +15.1 ps (ff), later
      than without the cell, since the cancellation was gone. Not kept until
      the lines' share is cut as well.

First strobe pulse after a read's rest, in the lane
   The lane in reads gives the same split on the whole byte's bias, after
   each read's rest with the gate closed rather than after 2T of static low.
   Each figure is a stage's delay on a read's first strobe pulse less its
   mean over the read's eighth to seventeenth pulses, averaged over the four
   reads, in ps, rising edge then falling edge (lane in reads, ``signoff
   sim`` of commit a02446e at tt and ss_cold and of ba13a3b at ss and ff,
   schematic). The ``dqs_rx`` row is timed from the pad's differential
   crossing.

   ======================  ==============  ==============  ==============  ==============
   Stage                   tt              ss              ss_cold         ff
   ======================  ==============  ==============  ==============  ==============
   Pads and ``dqs_rx``     +9.9, -10.4     +14.3, -19.0    +4.9, -11.8     +9.1, -9.2
   ``dqs_gate``            -1.3, -0.3      +0.4, +0.8      +0.6, -1.3      +0.5, -0.1
   ``slave_line``          +4.6, -3.5      +7.4, -6.5      +3.8, -8.8      +12.0, -17.2
   Spine                   +0.1, +0.6      +0.8, -0.6      +1.0, -0.2      -1.6, +0.8
   ``deskew_line``         +2.3, -3.4      +9.3, -11.0     +4.4, -2.0      +1.1, -6.9
   ``clock_driver``        +0.1, -0.3      -0.1, -1.6      -0.7, -0.0      -0.2, -0.1
   Whole path              +15.8, -17.4    +32.1, -37.8    +14.0, -24.2    +21.0, -32.9
   ======================  ==============  ==============  ==============  ==============

   The rising slicer clock's first edge is late and the falling one's early
   at every corner, and by more than the chained path deck gives the model
   after 2T of static low (+18.6/-10.7 ps at ss and +6.5/-4.5 ps at ff in the
   same runs). The receiver's share grows at ss, and the slave line's at ff,
   where it runs at slave code 5 near the DAC's slow end. These first edges
   set the lane's worst sampling edges, -70.3 ps at ss and -68.0 ps at ff,
   against means of -11.7 and -3.2 ps.

   The receiver now holds its bias on MIM and peaks its input stage against
   the channel's loss (frontend design notes). Timed from the DRAM driver's
   edge, the path deck through the lane's channel gives a read's first
   edges at the slicer clock against the steady path as below, rising edge
   then falling edge, in ps (schematic, slave tap 1, deskew code 16). The
   first row comes from the training inside the lane runs of commit db9be33
   at tt and ss (``signoff sim signoff/levar.toml lane``), the others from
   ``make model-params``, each corner's ``signoff sim signoff/levar.toml
   training`` on the commits named.

   ======================  ==============  ==============  ==============  ==============
   Receiver                tt              ss              ss_cold         ff
   ======================  ==============  ==============  ==============  ==============
   As before (db9be33)     +52.9, -40.0    +63.4, -62.9    not run         not run
   Bias held (45dca4b)     +51.7, -30.9    +63.3, -40.2    +45.7, -25.5    +44.2, -30.1
   Peaking (600e644)       +19.2, -2.6     +22.1, +5.4     -5.8, +11.8     +21.2, -10.0
   ======================  ==============  ==============  ==============  ==============

   On the receiver's own deck the peaking takes its first edges from the
   driver to within 11.7 ps, so most of the rising edge's remaining 19 to
   22 ps at tt, ss and ff lies in the starved slave and deskew lines, whose
   leading edge leaves the rest late.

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

Sampling clock after training
-----------------------------

Training centres each slicer on the supply and temperature at which it runs.
A later change moves the slicer clocks, and only the part that the master's
relock takes up goes away. The ``droop`` bench measures the supply's share
and the training top the temperature's.

Clock supply droop
~~~~~~~~~~~~~~~~~~

Run the bench at one corner with::

    make droop CORNER=ss

which calls ``signoff sim bench/blocks.toml droop --corner ss``. No row reads
it. The deck holds ``master_dll``, the strobe path at slave tap 1 with the
other seven deskew lines' first two stages, DQ1's deskew line at code 16 and
clock driver at trim code 4, and DQ1's pad, Vref ladder and preamp. DQS comes
through the 40 ohm drivers, and the bias is held on 100 pF at the DAC's
operating point. One ``control_dac`` biases the master, the slave line and the
deskew lines, as ``master_dll`` does today. A design that gives the slave and
deskew lines a bias of their own must put that DAC on the lowered supply as
well.

The deck finds the detector's flip code by bisection on nominal supplies,
with the strobe held low, and then walks to the flip code with the clock
supplies 20 mV low. That code is the upper of the two codes that the loop
dithers between. On the ``dll`` bench the loop locked at 18 to 19 (tt), 35 to
36 (ss), 38 (ss_cold) and 7 to 8 (ff), where this deck finds 19, 36, 38 and
8. A loop run in ``d_cosim`` on both supplies would cost the ``dll`` bench's
7 to 11 CPU minutes twice over. The bench then times DQ1's slicer clocks
from the DQS pads on the third strobe edges, at the nominal flip code on
nominal supplies and in each of three cases:

=================================  ==============================================================
Case                               Supplies lowered by 20 mV
=================================  ==============================================================
DQ supply                          the DQ's front end and its slicers' clock inputs (``vdd_dq``)
DQ's clock supply                  DQ1's deskew line and clock driver alone (``vdd_clock``)
Whole clock supply                 ``vdd_clock`` and ``vdd_byte``, which carries the DAC, the
                                   master and detector, the strobe path and the other deskew lines
=================================  ==============================================================

Schematic simulation, ``signoff sim bench/blocks.toml droop --corner X``
(tt, ss and ff at commit 856a162, ss_cold at commit 61be584, which changed
only the walk's first step, one code at the other three corners). Moves are
later for positive figures, in ps.

=========================================  ======  ======  =======  ======
Figure                                     tt      ss      ss_cold  ff
=========================================  ======  ======  =======  ======
Flip code, nominal (``flip_code``)          19      36      38       8
Flip code, whole clock supply low           19      37      42       8
Master's move before the relock             5.1     10.9    26.8     1.5
Master's move in codes                      0.30    1.16    2.92     0.05
Rising clock, before the relock             34.1    48.1    78.8     18.4
Falling clock, before the relock            27.7    43.3    65.3     15.8
Rising clock, after the relock              34.1    38.2    43.9     18.4
Falling clock, after the relock             27.7    32.8    34.0     15.8
Rising clock, DQ's clock supply alone       26.4    24.4    37.0     23.6
Falling clock, DQ's clock supply alone      37.6    35.2    44.4     39.2
Sampling point, DQ supply                   -0.60   -0.82   -0.58    -0.53
Preamp output, DQ supply                    0.37    0.53    0.31     0.23
CPU s                                       324     250     437      372
=========================================  ======  ======  =======  ======

The figures are ``clock_droop_*_relock_ps``, ``clock_droop_master_*``,
``clock_supply_droop_*_ps``, ``droop_sampling_shift_ps`` and
``droop_data_shift_ps``. The worse slicer's figures are
``clock_droop_before_relock_ps``, ``clock_droop_after_relock_ps`` and
``clock_supply_droop_shift_ps``. The master's move is its buffered line edge
less its buffered reference edge, at the nominal flip code. CPU seconds are
the user time of each ``signoff sim`` command on 8 cores that other work kept
busy.

A relock of one code moves the slicer clocks back by 9 to 10 ps at ss and
ss_cold, while the droop moves them by several codes' worth and the master by
at most three codes. The relock therefore leaves 16 to 44 ps of the move, and
all of it wherever the master stays inside its code (tt and ff). On the DQ's
own clock supply the falling clock moves 7 to 16 ps more than the rising one,
which this deck does not explain.

The table above is of the design before the replica stage, the slave bias
and the high_po level shifter. The replica stage moved the detector's
buffers into ``detector_side``, and the bench, which no CI run holds, then
stopped on measures of nodes that no longer existed. It now reads them
there, and its run at commit 19568a2 (``signoff sim bench/blocks.toml droop
--corner X``, schematic) gives the figures below.

=========================================  ======  ======  =======  ======
Figure, commit 19568a2                     tt      ss      ss_cold  ff
=========================================  ======  ======  =======  ======
Flip code, nominal (``flip_code``)          7       28      31       5
Flip code, whole clock supply low           15      29      34       5
Rising clock, before the relock             34.5    51.8    72.9     24.1
Falling clock, before the relock            29.3    45.8    64.7     20.8
Rising clock, after the relock              -132.7  42.5    49.3     24.1
Falling clock, after the relock             -122.9  36.9    44.0     20.8
Rising clock, DQ's clock supply alone       29.2    28.0    36.0     25.7
Falling clock, DQ's clock supply alone      39.3    32.9    42.3     33.4
Sampling point, DQ supply                   -0.65   -0.75   -0.83    -0.59
Preamp output, DQ supply                    0.41    0.46    0.56     0.34
CPU s                                       370     188     225      356
=========================================  ======  ======  =======  ======

At ss, ss_cold and ff the nominal flip codes equal the ``deskew`` bench's
bias codes. At tt the bisection, which takes code 0 as late, found code 7,
where the loop locks at 14. The master line's delay falls again toward its
stall below the flip (master DLL design notes), and in the bench's 4.2 ns
static run code 7 read early. The tt column is therefore not of the lock,
and the relock step of 1241.3 ps that it gives is a period. The loop's own
search, which steps down from code 63, locked at 14 on the ``dll`` bench.
The bench's search is not mended (listed).

Temperature
~~~~~~~~~~~

The training top trains on the model, measures every slicer, steps the
temperature to 105 C and then to -40 C without retraining and measures again
(model notes, Training top). The model moves only the untracked stages, by
``drift_per_kelvin``, which the training bench measures between the corner's
temperature and the end of the range farther from it.

The tt and ss_cold columns are ``signoff sim signoff/levar.toml training
--corner X`` at commits 6fe5270 and 3fdb30e, whose training top and drift
measurement are the same.
The ss and ff columns are the training top of commit 3fdb30e run on the
logic bench's parameter files of ``make model-params`` (commit 73ddde5),
whose ``drift_per_kelvin`` is still the slope over 20 K near the corner's
temperature. All are model figures, in ps unless marked.

=========================================  ======  ======  =======  ======
Figure                                     tt      ss      ss_cold  ff
=========================================  ======  ======  =======  ======
``drift_per_kelvin`` (ps/K)                0.715   0.419   0.155    0.526
measured between (C)                       27,     105,    -40,     -40,
                                           105     85      105      -20
Step to 105 C (K)                          78      0       145      145
DQ1 rising, falling                        55.1,   1.9,    21.1,    77.2,
                                           55.6    2.0     21.1     77.0
Step to -40 C (K)                          -67     -145    0        0
DQ1 rising, falling                        -47.2,  -62.7,  1.4,     -0.9,
                                           -47.7   -62.7   1.4      -0.6
Worst of the 16 slicers, hot step          55.6    2.0     21.1     77.2
Worst of the 16 slicers, cold step         -47.7   -62.7   1.5      -0.9
Rising, falling (ps/K, over 145 K)         0.706,  0.445,  0.135,   0.538,
                                           0.713   0.446   0.135    0.535
=========================================  ======  ======  =======  ======

A step of 0 K moves the sampling point by up to 2 ps, because the trained
point is the mean over eight bursts and each step's over four. The model
lumps the drift into the shared receiver, so every slicer of the byte moves
alike. On transistors a lane trained on the model at ss_cold and run at ss
with the master relocked sampled 72.9 ps (rising) and 99.6 ps (falling) late
(design review, DR34), against the model's 21.1 ps over the same 145 K, so
at least 50 ps of the move at ss lies in what the model leaves out: the
slave and deskew lines' departure from the master's relock, and the lane's
residual error at ss_cold.
