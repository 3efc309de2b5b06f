Clock driver design notes
=========================

``clock_driver`` splits the deskewed strobe into the two slicer clocks and
gives each of them a phase trim of its own. Training sets each trim on its own
slicer's data crossings, so the strobe's duty error and the duty distortion of
the path ahead of the driver are trained out rather than budgeted. Every
figure below comes from schematic simulation.

Design
------

``outp`` follows ``in`` through four inverters and rises on the strobe's
rising edge. ``outn`` follows ``in`` through five, so it is the inverse of
``in`` and rises on the strobe's falling edge. Each output therefore rises
once a strobe period and clocks its slicer on that edge. The first two
inverters of the outn path are a fixed delay of 40 to 67 ps over the
corners, because the strobe path shortens the high phase, and without it
training set every falling trim to 6 or 7 and every rising trim to 0 to 3
(design failures below).

The stage before each output's last two drives a trimmed node, ``p2`` for ``outp`` and
``n2`` for ``outn``. Three binary-weighted loads of 1, 2 and 4 units sit on
each trimmed node. A unit is a pair of MOS varactors, an NMOS one gated by the
bit and a PMOS one gated by its complement, so the load adds about the same
charge on both edges. Every gate line has its own inverter, four times
minimum for each unit, so that an edge on the node kicks every line by the
same share. A third stage restores the edge before the output stage, so the
output edge hardly depends on the code.

======================  ====== =============================================
Port                    Dir    Function
======================  ====== =============================================
``in``                  in     deskewed strobe
``phase_r2..phase_r0``  in     phase code of ``outp``, static, 4 at mid range
``phase_f2..phase_f0``  in     phase code of ``outn``, static, 4 at mid range
``outp``                out    rising slicer's clock, rises with ``in``
``outn``                out    falling slicer's clock, rises as ``in`` falls
``vdd``, ``vss``        supply 1.8 V
======================  ====== =============================================

A higher code delays its output. Code 4 is the start of training. The two
paths share only their input, so one output's code leaves the other
output's phase alone (``phase_cross_ps`` below).

Results
-------

The ``driver`` bench drives ``in`` with a 50 % clock with 100 ps edges
through 200 ohm and loads each output as ``dq_slice`` does, with 10 fF of
wire, a ``demux4`` and a copy of the slicer's clock inverter with the gates
that inverter drives. It sets both outputs to each code in turn and measures
the third period. A last run sets ``outp`` to code 7 and ``outn`` to code 0,
and ``phase_cross_ps`` is the change of ``outn``'s delay from code 0 on
both. The figures come from ``signoff sim bench/blocks.toml driver --corner
X`` at each corner, schematic, on a scratch copy whose driver, with the two
delay inverters in the outn path, differs from that of commit b5fc435 in
comments only. The CPU seconds are those of the runs before the outn
path's transmission gate came out, which were not timed again.

Delay from the input's 50 % crossing to each output's rising 50 % crossing,
in ps:

====  ======  ======  ======  ======  =======  =======  ======  ======
code  outp    outn    outp    outn    outp     outn     outp    outn
      tt      tt      ss      ss      ss_cold  ss_cold  ff      ff
====  ======  ======  ======  ======  =======  =======  ======  ======
0      208.5   241.1   264.3   301.4    276.9    322.0   167.4   197.4
1      222.5   255.0   281.3   318.5    294.5    339.7   179.1   209.2
2      236.0   268.5   298.0   335.3    311.7    357.2   190.7   220.8
3      249.4   282.0   314.5   351.8    329.2    374.4   202.1   232.2
4      262.7   295.1   330.8   367.9    346.2    391.4   213.2   243.3
5      275.6   308.1   346.6   383.9    363.0    408.4   224.1   254.2
6      288.4   320.9   362.1   399.3    379.9    425.1   234.9   264.9
7      301.0   333.6   377.2   414.5    396.6    441.8   245.5   275.5
====  ======  ======  ======  ======  =======  =======  ======  ======

=================================  =====  =====  =======  =====
Figure                             tt     ss     ss_cold  ff
=================================  =====  =====  =======  =====
``phase_range_ps``, code 0 to 7     92.5  112.9    119.7   78.1
``phase_early_ps``, code 4 to 0     54.0   66.5     69.4   45.8
``phase_late_ps``, code 4 to 7      38.3   46.4     50.3   32.3
``phase_step_max_ps``               14.0   17.0     17.7   11.8
``phase_step_min_ps``               12.6   15.1     16.6   10.6
``outp_outn_spacing_code4_ps``     657.4  662.1    670.2  654.9
``edge_max_ps``, 10-90 %            45.1   55.0     46.3   39.5
``phase_cross_ps``                 0.000  0.000  0.000    0.000
CPU seconds a run                  47.7   45.9   44.0     54.5
=================================  =====  =====  =======  =====

Every step is positive at every corner, so the trim is monotonic. The
figures ending in ``_ps`` are the worse of the two outputs. The spacing with both
outputs at code 3 equals that at code 4 within 0.3 ps. The slowest
edge is the rising edge of an output at code 7. At code 0 it is 40 ps at tt
and 49 ps at ss.

What the trim covers
--------------------

At equal codes outn rises 30 to 45 ps more than half a period after outp
(``outp_outn_spacing_code4_ps``), which takes up part of the high phase that
the strobe path loses at most taps and corners, so that the trims sit off
their end codes and cover the spread around it.

Training sets the pair's common phase with the deskew code and the
difference with the two trims. The falling slicer's clock can then move
against the rising slicer's by any amount up to the range, less one deskew
step (at most 25 ps), which the trims must still take up for the pair's
common phase. That leaves 68 ps at tt, 88 ps at ss, 95 ps at ss_cold and
53 ps at ff for the duty error of the strobe at the driver input. The strobe
receiver's duty error at 3 sigma is 44 ps before its repair and about 15 ps
after (design review, DR19), so the rest is left for the deskew line's duty
distortion at its usable codes. The deskew line as it stands distorts the
duty by up to 93 ps at ff (deskew design notes), which the trim does not
cover at ff.

The trim adds to the untracked part of the strobe path. The old driver,
without trim, run on a scratch copy of this bench, took 166 ps at tt,
207 ps at ss, 206 ps at ss_cold and 136 ps at ff from ``in`` to ``outp``.
At code 4 the new driver takes 98, 126, 142 and 78 ps longer. About 44 ps
of that at tt is the fixed load of the varactors, which are off at code 0,
and the larger last two stages, and the rest is the four units of code 4.
The spread of the driver's delay from ff to ss_cold grows from 70 ps to
133 ps, which the byte's coarse tap and the deskew reach must take up. The
outn path's two delay inverters add 40 to 67 ps on top of that to the falling
slicer's clock.

Design failures and fixes
-------------------------

Trim reach short of the strobe path's duty loss
   The lane's strobe path shortened the high phase by about 100 ps at tt and
   120 ps at ff at the trained taps (``signoff sim signoff/levar.toml lane``,
   schematic), and training then set the falling trims to code 7 and flagged
   the slicers that it could not centre. With the gate and the spine mended
   (clocking design notes), the outn path's stand-in transmission gate came
   out as well, so that the outn path had three inverters against outp's four
   and outn rose 10 to 30 ps less than half a period after outp at equal
   codes. That moved the falling slicer the wrong way.

Outn early at every corner
   Cause. With three inverters in the outn path, training on the model set
   the falling trims to 6 or 7 and the rising trims to 0 to 3 at every corner,
   and at ff both trims sat on their end codes (rising 0, falling 7), so the
   falling slicer could not reach the middle of its edges. In the lane its
   first edges sampled 62.4 ps early (``.ci/run`` of 090a280, schematic).

   Fix. The outn path now starts with two inverters of the first stage's size,
   40 to 67 ps over the corners. A first try with four inverters (81 to 135 ps)
   brought the trims to rising 4 to 6 and falling 2 to 3 and the worst edges
   to -30.3 ps (tt), +36.7 ps (ss) and +37.2 ps (ss_cold), but the ff lane's
   operating point then failed in gmin stepping, source stepping and the
   10 ns pseudo-transient after 2955 CPU s (``signoff sim
   signoff/levar.toml lane --corner X`` on scratch copies, schematic). With two
   inverters training set rising and falling trims 2 and 5 (tt), 4 and 4 (ss
   and ss_cold) and 3 and 6 (ff, coarse tap 1), every lane read its 128 bits
   with no error, and the worst edges were -26.2 ps (tt), -45.2 ps (ss, the
   falling slicer's first edges), +39.7 ps (ss_cold) and -28.9 ps (ff), on
   the same scratch runs.

Trimmed node on the output stage's gate
   The first version loaded the third-stage nodes, which drove the output
   stage directly. The output edge slowed with the code, from 58 ps at
   code 0 to 94 ps at code 7 (10-90 %, tt, scratch copy of the bench). The
   loads now sit on the second-stage nodes, and the third stage restores
   the edge.

Alignment inverters fought the trim
   The old driver tied the two paths together with quarter-strength
   inverters after the second and third stages, to hold the outputs 625 ps
   apart. Any trim ahead of them would be pulled back and would move the
   other output as well. They are gone, since training now takes out the
   spacing error, and the transmission gate was resized instead (below).

Spacing off by up to 14 ps without the alignment inverters
   With the old 0.42/0.84 um transmission gate, ``outn`` came 7 ps late at
   tt and 14 ps late at ss_cold at code 4, and with 0.84/1.68 um it came
   6 ps early (scratch copies of the bench). At 0.6/1.2 um the spacing is
   within -2.1 to +3.6 ps of 625 ps at every corner.

Slow rising edge at ss_cold
   With the old 7.2/3 um output stage the rising edge took 66 ps at
   ss_cold (10-90 %, scratch copy of the bench). The slicer resolves on
   that edge. The output stage is now 12.6/4.2 um in two fingers, behind a
   5/2.4 um third stage.

Sizing without junction areas
   The sizes were first found with no drain and source areas on the new
   devices. With the areas in, the delays grew by about 35 ps at tt and
   the slowest edge by 5 ps at ss. Every device now carries its junction
   geometry, and the tables above come from that netlist.

Open
----

The design goal was a range of about +-60 ps around code 4 at every corner,
with no step above 20 ps. The unit load is set by the largest step, 17.7 ps
at ss_cold. The step follows the second stage's drive, which is 1.5 times
stronger at ff than at ss_cold, so at ff the range is -45.6/+32.3 ps around
code 4. A larger unit would pass 20 ps at ss_cold. A step that tracks the
corners needs a bias that follows the process, which the driver's ports do
not carry.

The edge at ss, code 7, is 55 ps against the goal of about 50 ps.

Not run
-------

* Varactor and gate-line mismatch. The steps are measured at nominal
  devices only.
* The driver behind the deskew line. The bench's input is a 100 ps ramp
  through 200 ohm, and the deskew line's starved last stage gives a slower
  edge that changes with the bias.
* Supply droop on the driver.
* The bench moves both codes together. One run with ``outp`` at code 7 and
  ``outn`` at code 0 gives ``phase_cross_ps``.
