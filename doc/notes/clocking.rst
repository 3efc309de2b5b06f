Clocking design notes
=====================

These notes cover ``clock_buffer``, ``clock_driver``, ``demux4`` and
``dqs_gate``. Every figure below comes from schematic simulation, on the
``demux`` bench or on a scratch deck of one or two blocks, as stated with
each note.

Demultiplexer design
--------------------

``demux4`` shifts ``d`` into a four-stage shift register on each falling
edge of ``clk`` and copies the register into four word latches once every
four samples, earliest sample in ``q0``. A two-bit Johnson counter (``lead``
takes not ``lag``, ``lag`` takes ``lead``) counts the samples. Its states
run 00, 10, 11, 01, and a word is loaded on leaving 01 once the ``armed``
flip-flop is set. ``clk200`` is ``lag`` gated by the ``seen`` latch, so it
is a 50 % clock that rises two samples after each load.

The counter clock ``ck`` is ``clk`` gated off by ``rst``. In reset every
counter master is shut and every slave open, so ``rst`` acts in either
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

The word latches open while ``clk`` is low after a load. The window is
decoded from the counter's master nodes, which hold the state after the
last falling edge through the whole low phase, so it cannot open at another
edge. The latches read the inverted slave nodes of the shift stages.

========================  =======  ===========================================
part                      devices  storage
========================  =======  ===========================================
clock gating, ``rstb``    8
start decode              6
``lead``, ``lag``         30       static flip-flops, masters forced in reset
``armed``                 19       static flip-flop, master cleared in reset
word window               12
``seen``                  12       set-reset latch, cleared by ``rst``
``clk200`` gate           4
shift register            38       static masters, slaves refreshed every
                                   625 ps
word latches              28       static, hold ``q3`` to ``q0`` through reset
total                     157      436 in the first version
========================  =======  ===========================================

The devices were counted by expanding the local cells of ``spice/demux4.sp``.
The flip-flops and shift masters keep their nodes with keepers whose nfet is
3 um long. The word latches switch their keeper's nfet off while open. The
shift masters are static because the word latches still read them while the
clock stops low right after a load, until ``rst`` closes the window.

Design failures and fixes
-------------------------

Strobe duty skewed by the gate
   The first ``dqs_gate`` ended in a NAND gate and an inverter. Its high
   time came out 23 to 37 ps long over the four corners (scratch deck of the
   gate and driver), and outp and outn rose 18 to 33 ps off their 625 ps
   spacing. The enable now switches a transmission gate with a pull-down,
   followed by two inverters of equal fanout, and the gate's duty error is
   -1 to +5 ps.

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

Behaviour that you must allow for
---------------------------------

``clk200`` rises two clock periods after a word is loaded, so the last word
of a burst gets its rising edge only if two more samples follow inside the
burst. With exactly ``start`` plus a multiple of 4 samples, the last word is
held on ``q3`` to ``q0`` through the reset, without a ``clk200`` edge.

``q3`` to ``q0`` change 0.22 ns (``ff``) to 0.40 ns (``ss_cold``) after the
load edge, and ``clk200`` rises 2T + 0.33 ns to 2T + 0.57 ns after it, so a
word is 2.6 to 2.7 ns old at the ``clk200`` rising edge (scratch copy of the
``demux`` bench with waveforms).

``rst`` presets the counter asynchronously, in either clock phase. The
falling-edge demultiplexer's clock (``outn``) is high while the gate is
closed, so its ``rst`` changes while its clock is high. The forced ``lag``
master crossed half 355 ps after ``rst`` rose at ``ss_cold`` in that case
(same scratch copy).

Until the first word after power-up, ``q3`` to ``q0`` are unknown. At
``ss_cold`` the operating point left one word latch at 0.69 V until its
first load (equivalence deck below).

Results
-------

The ``demux`` bench runs two bursts of eight rising strobe edges with
``start`` = 1, so each demultiplexer gives one word a burst and drops three
samples at the reset. It compares the words at the ``clk200`` rising edges,
the words held into the second burst, and the count of ``clk200`` rising
edges. Schematic simulation, ``demux`` bench run by ``signoff sim`` at each
corner:

=========  ==============  ===============  =====================
corner     order_errors    words_checked    outp_outn_skew_ps
=========  ==============  ===============  =====================
tt         0               6                0.54
ss         0               6                -1.345
ss_cold    0               6                0.98
ff         0               6                4.6
=========  ==============  ===============  =====================

The ``demux`` bench tries only ``start`` = 1. A scratch deck therefore
drives the first version of ``demux4`` and this one side by side from one
clock, data and ``rst``, for each ``start`` from 0 to 3 at each corner. It
runs five bursts of ``start`` + 5 to ``start`` + 9 samples, with the clock
stopped high or low and ``rst`` rising 0.3 to 10 ns after the last edge.
From the first word on, ``q3`` to ``q0`` and ``clk200`` of the two agree
1 ns after every falling edge and around every ``rst`` edge, and both give
four ``clk200`` rising edges (schematic simulation).

The slicer clock load is a 15 fF MIM capacitor in the bench, not the
slicer itself.
