Offset bench notes
==================

These notes cover the ``offset`` bench, which measures the slicers' input
offset before and after trim, and the strobe receiver's offset and duty error,
with the kit's mismatch. Every figure comes from schematic simulation.

Design
------

The bench holds one DQ front end as the slice wires it, and the strobe
receiver behind its two pads.

================================  ==============================================
Part                              As in the bench
================================  ==============================================
DQ pad                            ``pad_rx`` driven through 40 ohm
Vref                              ``vref_ladder`` at code 32
Preamp                            ``preamp``, ``cal`` driven by the trim search
Preamp output wire                8 fF on each output, as in ``dq_slice``
Slicers                           two ``slicer`` cells with their trim ladders
Slicer clocks                     50 % pulses through 600 ohm, 30 ps source edges
Clock loads                       10 fF of wire and 9 fF for a ``demux4`` clock
Slicer output loads               5 fF for a ``demux4`` data input
Strobe pads                       two ``pad_rx`` driven through 40 ohm
Strobe receiver                   ``dqs_rx`` with 10 fF on its output
================================  ==============================================

Each run is one mismatch sample. The run keeps its mismatch through all its
analyses, so the searches below see one fixed set of devices.

Both slicer clocks idle low at the operating point. The rising slicer's clock
rises at 0.3 ns, and the falling slicer's rises at 0.925 ns as the rising
slicer's falls, so the falling slicer decides while the rising one resets, as
in the slice. Every search step is one transient from the operating point at a
new input, and reads both decisions at its end. A step in which only the
rising slicer's window is still open ends at 1 ns, after that slicer's
decision. A step's time step may grow to 100 ps where the circuit is still.
Every operating point steps gmin down by ngspice's default factor of 10.
The strobe's pulse source waits at 100 ns until the burst, so its corners
break no search step.

Each search step stops after 120 accepted time points, and the burst after
1500. A normal step takes 68 to 82 (the runs of the cost section). A step that
reaches its count before its end time has stalled, and runs again 20 ps
longer, then 40 ps longer, and then with backward Euler in 500 points. A
longer run changes every time point from the first, so Gear no longer stalls
there, and it reads the same decision, which has latched long before. A step
that stalls in all four attempts voids the offset figures. The bench prints
the stalled attempts as ``stalled_steps`` and the longest normal step as
``most_step_points``.

A search runs in four parts.

1. It finds both slicers' thresholds at trim code 32, as the DQ pad voltage
   less Vref. Each step sets one pad level, the middle of the wider of the
   two open windows, and narrows every window that holds that level. The
   window is +-16 mV and closes to 2 mV. When a threshold lies on its edge,
   the search runs again in +-64 mV. Both windows halve onto the same 2 mV
   grid, so the narrow one finds the bin that the wide one would.
2. It sets ``cal``, which ties both preamp inputs to Vref, and finds each
   slicer's trim code on that slicer's own decisions. The code is the highest
   code at which the slicer still decides high, or 0, which is what a
   successive approximation from the top bit finds. Each slicer starts at the
   code that its untrimmed threshold predicts at 2.5 mV a code, steps away
   by 1, 2, 4 codes until its decision turns, and then halves the bracket.
   Both slicers step together, in two steps on tt sample 1. A wrong prediction
   costs steps, never a different code, as long as the decision turns once
   over the codes.
3. It clears ``cal`` and finds both thresholds again at the codes found, in a
   window from -3.5 to +0.5 mV that closes to 0.5 mV, and again in +-16 mV
   when a threshold lies on that edge. The code found is the one below the
   threshold's zero crossing, so every trimmed threshold lies below zero, as
   all 160 of the sign-off run of commit 16e525b did (-3.25 to -0.25 mV). The
   window's 8 bins lie on the grid of a +-4 mV window and take one decision
   less a slicer than its 16.
4. It finds the strobe receiver's offset on operating points, as the pad
   difference at which the output flips, with ``idle`` low, in a window of
   +-60 mV that closes to 0.5 mV. It then drives a +-200 mV strobe at the pads
   with 400 ps edges, 1 V/ns differential, about the slew behind the channel,
   and takes the second high phase at the output against 625 ps.

A search that ends on its window edge prints no figure, so the row fails
rather than passing on a clipped value. So does a search whose last high
decision lies more than one resolution step below its last low one. Within
one step the bench takes the middle of the two as the threshold.

Slicer deciding against the probe's sign at its threshold
   The ``.ci/run`` of commit 9f89c98 failed ``offset_trimmed`` because ss
   sample 6 printed no figure. Its strobe receiver has new devices, so the
   sample's mismatch draws were new. The trimmed search ended with the
   rising slicer deciding high at -2.0 mV and low at -1.5 mV, so its low
   bound lay 0.5 mV above its high bound, which the bench read as a window
   edge, in both the narrow and the wide window. The falling slicer's
   bounds were -2.0 and -1.5 mV the usual way round. A rerun of the
   sample's deck under the sign-off's start-up file gave the same bounds.
   Fix: a crossing of one resolution step is the threshold between the two
   probes, and a larger one still fails. The rerun then gave trimmed
   thresholds of -1.75 and -1.75 mV after 13 steps and 1.75 mV for the row
   (ngspice on the sample's deck, schematic).

Figures
-------

The bench prints these figures.

=======================  =====================================================
Figure                   Meaning
=======================  =====================================================
``untrimmed_mv``         worse slicer's pad-referred threshold at code 32
``trimmed_mv``           worse slicer's pad-referred threshold at its code
``dqs_offset_mv``        strobe receiver's offset at the pads, ``idle`` low
``dqs_duty_error_ps``    strobe receiver's high time less 625 ps
``dqs_idle_v``           receiver output on an undriven strobe, ``idle`` high
``stalled_steps``        attempts that reached their count of time points
``most_step_points``     accepted time points of the longest normal step
=======================  =====================================================

The rows ``offset_trimmed`` (at most 12 mV, stretch 6 mV) and
``offset_untrimmed`` (reported) take 20 samples at every corner. You run the
bench at one corner with

    make offset CORNER=tt

The figures below come from ``signoff sim signoff/levar.toml offset --corner
tt --samples 20 -j 2`` (schematic), one run a sample with seeds 1 to 20. The
columns "before" come from the same command on the bench before the changes
in the next section, which gave the same figures as its first 20-sample run.

===========================  ======  ======  ======  ======  ======  ======  ======  ======
Figure                       Mean    Mean    Sigma   Sigma   Least   Least   Most    Most
(20 samples at tt)           before  after   before  after   before  after   before  after
===========================  ======  ======  ======  ======  ======  ======  ======  ======
``untrimmed_mv`` (mV)        7.9     7.8     3.9     3.69    1.0     1.0     17.0    15.0
``trimmed_mv`` (mV)          2.0     1.98    0.64    0.57    0.75    0.75    3.25    2.75
``dqs_offset_mv`` (mV)       -0.37   -0.37   3.14    3.14    -4.95   -4.95   5.83    5.83
``dqs_duty_error_ps`` (ps)   -3.3    -3.3    9.8     9.8     -23.4   -23.4   11.4    11.4
``dqs_idle_v`` (uV)                                                          0.17    0.17
===========================  ======  ======  ======  ======  ======  ======  ======  ======

Every sample meets ``offset_trimmed`` (at most 12 mV) and its 6 mV stretch.
The trim codes found lie between 26 and 38. Each search took 10 to 20 steps,
against 17 to 23 before. Samples 16 and 20, with untrimmed thresholds of -15
mV, ran the untrimmed search again in +-64 mV. The strobe figures kept their
values in every sample. Sample by sample against the earlier bench:

* Samples 2, 6, 7, 8, 9, 10, 12, 13 and 17 kept every figure.
* One trimmed threshold moved by one 0.5 mV bin in samples 1, 11, 14 and
  19, and both in samples 3 and 5.
* One trim code moved by one in samples 4, 15, 16 and 18, and with it that
  slicer's trimmed threshold, by 2.0 mV (samples 4, 16, 18) and 2.5 mV
  (sample 15). The other slicer's moved by one bin in samples 4 and 15.
* Sample 20's untrimmed rising threshold moved from -17 to -15 mV, one bin.
* ``dqs_duty_error_ps`` moved by 0.0002 and 0.005 ps in samples 15 and 19.

These moves come from the 100 ps time step, not from the new searches. The
new deck with the old 20 ps time step found sample 4's codes and thresholds
exactly as the earlier bench did, and the earlier bench with a 100 ps time
step found code 37 as the new deck does. With a 10 ps time step the earlier
bench found code 37 too, an untrimmed rising threshold of -11 mV in place of
-13 mV, and a trimmed one of -1.75 mV (ngspice on copies of sample 4's
deck). The thresholds therefore carry about one bin of time-step error with
either deck, and the 20 ps bench was no nearer the 10 ps result than the
100 ps one.

Cost
----

The plan allows 30 CPU seconds a sample, 40 CPU minutes for the 80 runs of
the rows. The table gives the CPU seconds a sample before the changes below
(the bench as it stood, with the runs named in each cell) and after them.

========  ==========================  ==========================
Corner    Before (s a sample)         After (s a sample)
========  ==========================  ==========================
tt        66 (20), 70 (20), 82 (2)    37 (20 samples)
ss        52 (2)                      32, 39
ss_cold   76 (2), 75 (sample 2)       44, 44
ff        102 (2)                     69, 59
========  ==========================  ==========================

The "before" figures at tt come from the earlier bench's runs with
``--samples 20 -j 2`` beside the new run (1321.7 CPU s), with ``--samples
20`` in an earlier round, and with ``--samples 2``. At ss, ss_cold and ff they
come from ``signoff sim signoff/levar.toml offset --corner X --samples 2`` in
an earlier round, and the ss_cold sample 2 figure from ngspice on that run's
deck. The "after" figures at ss, ss_cold and ff come from ``signoff sim
signoff/levar.toml offset --corner ss,ss_cold,ff --samples 2 -j 1``, one run
at a time, as each run's wall time (286.8 CPU s for the six runs, 288.9 s of
wall time). The tt figure comes from the 20-sample run of the previous
section, 742.6 CPU s for 20 runs. Four long lane runs and other benches shared the machine's
eight cores during every run here, and the same search of tt sample 1 cost 38.8 and
46.6 CPU s at two times (ngspice on that run's deck), so a figure holds to
about 20 %.

The budget is still missed. At these figures the 80 runs of the rows cost
about 60 CPU minutes against 40, and a sample at ff costs about 1.7 times
one at tt.

Where the time goes
~~~~~~~~~~~~~~~~~~~

Newton iterations measure the work without the machine's load. Both decks
ran side by side on tt sample 1 (ngspice on a copy of the run's deck with
``signoff``'s start-up settings, ``rusage all`` between the parts).

==============================  ======================  ======================
Part of the run                 Before (steps, iter.)   After (steps, iter.)
==============================  ======================  ======================
Untrimmed thresholds            11, 6040                7, 3442
Trim codes                      6, 3578                 2, 1034
Trimmed thresholds              6, 3392                 6, 2544
Strobe offset, 9 op points      1561                    1561
Strobe burst, 3 ns              1272                    1272
Whole run                       23 steps, 15843         15 steps, 9853
==============================  ======================  ======================

Matrix loading took 1.72 s of a step's 2.41 s of transient (one step at tt
before the changes), and the Vref ladder and the trim drivers, which hold
still through every step, are 218 of the bench's 312 MOS devices, all
evaluated at every time point.

Changes kept
~~~~~~~~~~~~

Each was measured on the same seeds against the run before it.

1. Park the strobe pulse at 100 ns during the searches and let a search
   step's time step grow to 100 ps. A step fell from 120 to 72 time points
   and from 440 to 304 transient iterations (one step at tt, 0.16 V at the
   pad). Search the untrimmed thresholds in +-16 mV first. On tt samples 1
   and 2 (``signoff sim signoff/levar.toml offset --corner tt --samples 2``)
   this took 86.2 CPU s against 163.7 s, and 19 steps against 23. Sample 1's
   trimmed rising threshold moved from -0.75 to -0.25 mV, one 0.5 mV bin, from
   the larger time step. Every other figure kept its value.
2. Find the trim codes by stepping out from the predicted code. The same run
   took 81.7 CPU s, 15 steps a sample, with the same codes and figures.
3. Run the untrimmed search again in +-64 mV on an edge. A copy of the deck
   with a +-4 mV first window ran the wide search on tt sample 1 and gave the
   same thresholds, codes and figures in 22 steps.

On the seeds run with both decks the figures after the changes are:

================  =================  ==========  ==================  =============  ==============
Sample            Untrimmed r, f     Codes r, f  Trimmed r, f (mV)   dqs_offset_mv  dqs_duty_error
================  =================  ==========  ==================  =============  ==============
tt 1 before       -5, 5              34, 29      -0.75, -2.25        -2.99341       9.6792
tt 1 after        -5, 5              34, 29      -0.25, -2.25        -2.99341       9.6792
tt 2 before       1, -7              31, 34      -0.75, -2.75        -4.95223       1.8635
tt 2 after        1, -7              31, 34      -0.75, -2.75        -4.95223       1.8635
ss_cold 2 before  1, -5              31, 35      -0.25, -0.75        -3.70987       12.8587
ss_cold 2 after   1, -5              31, 35      -0.25, -1.25        -3.70987       12.8587
================  =================  ==========  ==================  =============  ==============

The before figures at tt come from ``signoff sim signoff/levar.toml offset
--corner tt --samples 2`` on the earlier deck, and at ss_cold from ngspice
on the earlier deck with that corner's sample 2 header. At ss, ss_cold and ff
the earlier runs recorded ``untrimmed_mv`` and ``trimmed_mv`` only, as pairs:
ss 7 and 9, 1.25 and 1.75 mV, ss_cold 5 and 5, 0.75 and 1.25 mV, ff 5 and 7,
1.75 and 2.25 mV. After the changes they are ss 7 and 9, 1.75 and 1.25 mV,
ss_cold 5 and 5, 1.25 and 1.25 mV, ff 5 and 7, 2.25 and 1.75 mV. Trimmed
thresholds move by one 0.5 mV bin in some samples, from the changed time
points. Every sample at every corner finished and meets ``offset_trimmed``
and its stretch.

Changes tried and dropped
~~~~~~~~~~~~~~~~~~~~~~~~~

``.option klu``
   One search step at tt took 332 transient iterations against 304 and
   1.56 s against 1.57 s. Matrix loading, not factoring, dominates, so KLU
   does not help here. It was not run at the other corners, so its "Timestep
   too small" hazard under ``ngbehavior=hsa`` was not checked here.
``.option bypass=1``
   On tt samples 1 and 2 it took 89.7 CPU s against 81.7 s without it. It
   moved sample 1's falling trim code from 29 to 30 and its ``trimmed_mv``
   from 2.25 to 0.75 mV, and the duty errors by 0.11 and 0.25 ps.
DC sweeps for the strobe offset
   A 6.25 mV sweep and a 0.78 mV sweep inside its bracket gave the same
   ``dqs_offset_mv``, but took 3092 iterations against 1561 for the nine
   operating points, about 70 for each of the 42 sweep points.
A larger time step in the strobe burst
   With 20, 50 and 100 ps in place of 10 ps, tt sample 1's
   ``dqs_duty_error_ps`` read 8.84, 12.48 and 9.42 against 9.68 ps, for 4.3 s
   against 6.0 s at 20 ps. A move of 3 ps is too much for this figure.
Shorter search steps
   Starting the clocks 0.25 ns earlier and ending at 1.25 ns cut one step
   from 304 to 269 transient iterations. The falling slicer's output crosses
   mid-supply about 1.15 ns into a step at tt with the pad 0.16 V from Vref,
   far from balance. How much later it decides near balance and at the slow
   corners was not measured, so the 1.5 ns end stays.
A narrow trimmed window about the predicted threshold
   A +-2 mV window about each slicer's untrimmed threshold plus 2.5 mV a code
   gave thresholds off the 0.5 mV grid (-0.5625 and -2.90625 mV on tt
   samples 1 and 2), since the other slicer's level cut a window into three
   bins. With levels rounded onto the grid, a model of the search on random
   thresholds needed 5.5 steps against 6.1 for the +-4 mV window, so it was
   dropped rather than given its own retry.

The trapezoidal rule was not run again. The stall recorded below stands.

Further cuts that would change a figure's resolution, a 1 mV trimmed bin or a
4 mV untrimmed bin, would save about two steps each. They were not made.

Stalled steps and the one-sided trimmed window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This round bounded each step by its count of time points (Design) and
narrowed the trimmed window to -3.5 to +0.5 mV. Each step's decision at a
pad level does not depend on the search's path, since every step starts
from its own operating point, so a window on the same grid finds the same
bin. Every sample run with the present deck gave the sign-off run's figures
(commit 16e525b, ``signoff run signoff/levar.toml``, schematic), within
0.2 mV for the offsets and 0.01 ps for ``dqs_duty_error_ps``.

============  =========================  ===========================================
Corner        Samples compared           Same figures as the sign-off run
============  =========================  ===========================================
tt            1 to 5                     all 5
ss            1 to 10                    all 10
ss_cold       1 to 5                     all 5
ff            1 to 6                     all 6
============  =========================  ===========================================

The table gives CPU seconds a sample. "Sign-off" is that run's average over
20 samples (``tools/cpu_sample.py``, 8 busy cores) and its slow samples' wall
time. "Now" comes from ``signoff sim signoff/levar.toml offset --corner X
--samples N -j 1`` with a sampler of each run's process every second, and for
the stalled samples from ngspice on the sign-off run's header with the
present deck, one run at a time. Lane runs of other work shared the machine's
8 cores throughout, so a figure holds to about 20 %.

========  ==============================  =====================================
Corner    Sign-off, 16e525b               Now
========  ==============================  =====================================
tt        36 average                      40 average of 1 to 5
ss        88 average, sample 10 661       26 to 34, 4 79, 9 105, 10 67
ss_cold   137 average, 4 1241, 5 711      4 76, 5 63
ff        74 average, sample 6 382        56 to 64, 3 82, 6 120
========  ==============================  =====================================

At tt the five samples took 201 CPU s with ``-j 2``. At ss the first value
covers samples 1 to 3 and 5 to 8, and at ff samples 1, 2, 4 and 5. ss_cold
samples 1 to 3 were not timed one by one. ss samples 9 and 10, ss_cold 4 and
5 and ff 3 and 6 stalled one to three times and took 20 to 75 CPU s more
than a normal sample. ss sample 9's eighth step stalled at its end time and
at 20 ps and 40 ps more, and read its decision with backward Euler, which
kept the sign-off run's figures. A normal sample runs the steps of the earlier bench with one
trimmed step fewer, so it gains 2 to 3 CPU s, and the figures between this
round's runs and the sign-off run's averages differ mostly by the machine's
load.

A stall now costs 15 to 30 CPU s, the points up to the count, which are
dear because Gear repeats each one, and the rerun. ss sample 4 ran the
untrimmed search again in +-64 mV (23 steps), and ss sample 9 the trimmed
search again in +-16 mV, its falling threshold lying at -3.25 mV in the
window's lowest bin.

The bench still misses 30 CPU s a sample at ss_cold and ff, and at tt on a
busy machine. A step costs 2 to 3 CPU s, 72 to 82 time points of 312
transistors, of which the Vref ladder and the trim drivers are 218 that hold
still in every step.

Operating points
~~~~~~~~~~~~~~~~

The round below stepped gmin by 100 and saved only the vectors the bench
reads. It was taken out again after the ``.ci/run`` of commit 9c012db, where
ss_cold sample 17's search step 10 stopped with "Too many iterations without
convergence", its rerun 20 ps longer passed, and the run's ngspice errors
voided the ``offset_trimmed`` row at ss_cold. That deck had not been run at ss
or ss_cold before. The bench runs the earlier deck again, which the
``.ci/run`` of commit 583b425 ran at every corner.

This round counted Newton iterations by part of the run, with ngspice on
copies of the runs' decks and ``signoff``'s start-up settings, ``rusage``
between the parts, one run at a time on a busy machine.

=====================================  ================  ================  ================  ================
Part of the run                        tt 1, gmin 10     tt 1, gmin 100    ff 4, gmin 10     ff 4, gmin 100
=====================================  ================  ================  ================  ================
Untrimmed thresholds (in op)           3442 (840)        2997 (411)        3940 (1980)       3760 (1911)
Trim codes, trimmed thresholds (op)    3146 (1094)       2404 (366)        4865 (2264)       4177 (1919)
Strobe offset, 10 op points            1561              460               2521              2507
Strobe burst                           1272              1149              1385              1375
Whole run, iterations                  9421              7010              12711             11819
Whole run, CPU s                       52.8              36.1              70.6              62.9
=====================================  ================  ================  ================  ================

"gmin 10" is the earlier deck, whose operating points step gmin down by at
most 10 at a time, and "gmin 100" the present one. With steps of 10 the
operating points took 39 % of all iterations at tt sample 1 and 55 % at ff
sample 4, where each took about 283 iterations against 63 to 170 at tt.
Steps of 100 cut them to about 50 at tt and by 7 % at ff. Keeping only the
vectors the run reads took tt sample 1 from 36.1 to 34.0 CPU s.

On 12 operating points of tt sample 1 (six pad levels, ``cal`` set, four
strobe levels), steps of 30, 50, 100, 200 and 300 took 665, 1567, 619, 1916
and 1487 iterations, since a gmin step that fails falls back to smaller ones.
A whole run with steps of 1000 took 9754. On the same 12 points of ff sample
4, steps of 10 and 100 took 3386 and 3293, source stepping in place of gmin
stepping 1743, the direct Newton start first 4598, and a 1 Gohm resistor on
each slicer output 3386. Source stepping was not tried on a whole run.

The burst keeps steps of 10, because its operating point under steps of 100
moved tt sample 5's ``dqs_duty_error_ps`` from -17.2004 to -17.2007 ps. The
present deck on tt samples 1 to 5 (``--samples 5``, 186.5 CPU s with 7 busy
cores of 8) gave -17.2004 ps again and the same figures as the tt run below
for the other four.

Every figure of 20 samples at tt and ff was compared with the earlier deck
(``signoff sim signoff/levar.toml offset --corner X -j 1``). The table gives
CPU seconds a sample, from each run's user time.

========  ======================  ======================
Corner    Earlier deck            Present deck
========  ======================  ======================
tt        42.8 (855 s of wall)    33.8 (675.8 s)
ff        55.6 (1111.3 s)         59.6 (1191.7 s)
========  ======================  ======================

The tt figure of the earlier deck is its wall time for one run at a time,
since its user time was lost. The tt run of the present deck ran before the
burst kept steps of 10. ss and ss_cold were not run this round. The machine's
load rose from 2 to 4 busy cores during the earlier ff run to 7 during the
present one, which is why ff took more CPU time with fewer iterations. The
iteration counts above are the measure that holds.

These figures moved, the thresholds by one bin:

* tt sample 1, falling slicer's trimmed threshold -2.25 to -1.75 mV, and
  ``trimmed_mv`` 2.25 to 1.75 mV.
* tt sample 16, falling slicer's trimmed threshold -0.75 to -1.25 mV, with
  ``trimmed_mv`` kept at 2.25 mV.
* tt sample 5, ``dqs_duty_error_ps`` -17.2004 to -17.2007 ps, before the
  burst kept steps of 10.
* ff sample 4, falling slicer's trimmed threshold -0.75 to -0.25 mV, and
  ``trimmed_mv`` 0.75 to 0.25 mV, in 13 steps against 14.

Every other threshold, code and strobe figure kept its value. Neither deck
is the more right. A bisection of tt sample 1's falling threshold at codes
34 and 29 to 4 uV found -2.029 mV with steps of 10 and -1.955 mV with steps
of 100, both within 0.08 mV of the bin edge at -2.0 mV, and its rising
threshold at code 32 came out -5.207 mV both ways. The move comes from the
slicers' output keepers (next section).

Design failures and fixes
-------------------------

Output keepers at an arbitrary state in the operating point
   Cause: with both clocks low, each slicer holds ``q`` and ``qb`` with its
   minimum keeper only, which is bistable, so an operating point leaves them
   at mid-supply (0.81 to 0.85 V at tt sample 1 with gmin steps of 10) or at
   either rail, by the path of its gmin stepping. Of the deck's 1438 nodes,
   only these and the latch feet ``x1`` and ``x2`` (by 80 uV) differed
   between steps of 10 and 100. The keepers' start moved tt sample 1's
   falling trimmed threshold by 0.074 mV and one 0.5 mV bin (previous
   section, schematic). Fix: none yet. A ``.nodeset`` on the outputs did not
   hold through gmin stepping (tt sample 1), and a 1 Gohm resistor on each
   output left ff sample 4's operating points at the same iterations, its
   keepers' state not read. A trimmed threshold carries this 0.1 mV besides
   the time step's error.

Trimmed search window too narrow
   In the sign-off run of commit fccfe71, sample 9 at ss trimmed its falling
   slicer to -3.75 mV, in the last 0.5 mV bin of the +-4 mV trimmed window.
   The search read that as its window edge and the run printed no offset
   figure, so ``offset_trimmed`` failed at ss. The trimmed search now repeats
   in +-16 mV when a threshold lies on the narrow window's edge, and voids the
   figures only on the wide window's edge. ``signoff sim signoff/levar.toml
   offset --corner ss --samples 20`` with that change found the same
   thresholds for sample 9 in the wide window (-2.75 and -3.75 mV, 3.75 mV
   worst). Samples whose search stays inside the narrow window run exactly
   as before.

Samples slow in one search step
   Cause: in the sign-off run of commit 16e525b, ss sample 10, ss_cold
   samples 4 and 5 and ff sample 6 took 382 to 1241 s of wall time against 50
   to 230 s for the others. In each, one search step's Gear integration held
   its time step between 0.07 and 0.29 ps for minutes while every node stood
   still to within a microvolt. ss_cold sample 5's third step (pad 0.242 V,
   codes 32) ran to 1.4 ns in 2.5 CPU s, and run to 1.45 ns or to 1.5 ns it
   had not ended after 5 CPU minutes. The same step to 1.52 ns or 1.54 ns took 74
   and 75 time points and read the same decisions. The stall follows the
   time points, not a tolerance: with ``reltol=1e-4``, ``abstol=1e-10``,
   ``vntol=1e-4``, ``chgtol=1e-12``, ``trtol=50``, ``rshunt=1e12`` or
   ``itl4=100`` the step still stalled at the same time. Rerun alone,
   ngspice reproduces each stall only with the run folder's ``.spiceinit``
   (``ngbehavior=hsa``), since without it the mismatch draws differ.
   Fix: each step stops after 120 accepted points and runs again 20 ps and
   40 ps longer, then with backward Euler (Design). With ``signoff sim
   signoff/levar.toml offset --corner ss_cold --samples 5`` the stalled
   samples 4 and 5 gave the sign-off run's figures exactly, and the results
   table below gives the others.

Trapezoidal rule as the fallback for a stalled step
   Cause: a first fix reran a stalled step with the trapezoidal rule. At ff
   sample 3, whose -0.5 mV step stalls under Gear at the trimmed codes (28,
   30), the trapezoidal rule read both slicers low, against high at -1.5 mV
   and at 0 mV. Both windows then closed on contradicting decisions, the
   search ended on its edge and the run printed no offset figure (``signoff
   sim signoff/levar.toml offset --corner ff --samples 6``). Backward Euler
   read both high there, as did Gear run to 1.52 ns. The trapezoidal rule
   on every step of ss_cold samples 2 and 4 (ngspice on the runs' decks) also
   moved sample 2's falling untrimmed threshold from -5 to -7 mV and three
   trimmed thresholds by 0.5 or 1 mV. Fix:
   the fallback keeps Gear and moves the step's end.

Search step stalled on a slicer held near balance
   With the trapezoidal rule, one sample's search step at tt, at a pad level
   near its falling slicer's threshold, had not finished its 1.5 ns transient
   after three minutes. The same transient with Gear took 8 s (scratch copy of
   that run's deck with ``signoff``'s start-up settings). The bench now
   integrates with Gear.

Bench too slow with real demux4 loads
   With two ``demux4`` cells as the slicer loads, one search step took 6 to 7
   CPU seconds at tt, and without them 3.3 s. The loads are now capacitors for
   a ``demux4`` clock input and data input, and each step reads the decisions
   from the slicers' own outputs.

Slow preamp settling after a level step
   Moving the pad level between the rising and the falling slicer's decision
   would have halved the number of steps. The preamp's differential output
   still lacked 5.5 % of a 64 mV pad step 400 ps after it (scratch
   transient, tt), so each step starts from its own operating point.

Not run
-------

* The round that cut the operating points' cost ran 20 samples at tt and ff
  with both decks, and none at ss and ss_cold, so their figures and cost with
  the present deck are not measured.
* Source stepping ran on 12 operating points of ff sample 4 only.
* The bench ran 20 samples at tt only, and two at ss, ss_cold and ff, before
  this round. This round ran ss samples 1 to 10, ss_cold and tt samples 1 to
  5 and ff samples 1 to 6, not all 20 at each corner.
* ``.option klu`` ran one search step at tt only, and the trapezoidal rule
  was not run on the present search.
* The time step's effect on the thresholds was checked on tt sample 4 only,
  at 10, 20 and 100 ps.
* The trim search takes the code below the threshold's zero crossing. Whether
  the logic takes that code or the nearer of the two is for ``offset_cal`` to
  settle, and the residual here is up to one trim step plus the difference
  between the ``cal`` and the pad-referred threshold.
* The slicer clocks come from a source through 600 ohm, not from
  ``clock_driver``, whose ports change in this round.
