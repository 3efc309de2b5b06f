Coarse tap and deskew line design notes
=======================================

These notes cover the byte's coarse tap in ``slave_line`` and the per-DQ
``deskew_line``. Every figure names the run that made it. All are schematic
simulation with estimated wire loads.

Design
------

The eight DQ share the untracked part of the strobe path, so the byte takes it
up with one coarse step and each DQ takes up only what remains. The slave line
has eight stages on the master's bias, and a 3-bit tap code c passes the output
of stage c + 1, so the taps are one master stage (T/8) apart and code 1 is the
earlier tap 2. Training picks the byte's tap code. Each DQ's deskew line then
needs a usable reach of one coarse step, the DQ-to-DQS skew and two clean codes,
about 300 ps. A code is usable when it and every lower code pass a 50 % clock,
a steady 45/55 strobe and the first strobe pulse after 2T of static low.

=================  =========================================  ==================================================
Block              Ports                                      Function
=================  =========================================  ==================================================
``slave_line``     in tap2 tap1 tap0 out vbn vbp vdd vss      eight taps, code c passes stage c + 1
``deskew_line``    in code4..code0 out vbn vbp vdd vss        32 codes on the master's bias, every code usable
=================  =========================================  ==================================================

Each slave stage drives the next stage, a tap buffer of the master's size and
2 fF of wire, as in ``master_line``. Stage 8 also drives an inverter the size
of the detector's clock buffer input, which loads the master's last stage. Each
tap buffer drives a restoring inverter, and one transmission gate per tap,
selected one-hot by a decoder, passes it onto a shared node. Every tap therefore
sees the same gates and the same node load on its way to ``out``. An odd stage
inverts, so the shared node feeds a two-phase splitter copied from
``clock_driver``, and ``tap0`` passes the in-phase copy to ``out``.

Results
-------

The deskew figures come from ``signoff sim signoff/levar.toml deskew --corner X``
(schematic), which finds the master's lock code at the corner and sweeps the line
on that bias. The rows print as ``lock_code``, ``usable_codes``, ``range_ps``,
``max_step_ps``, ``min_step_ps``, ``delay0_ps``, ``duty_error_max_ps``,
``narrow_third_min_ps`` and ``narrow_first_min_ps``, and ``narrow_high_min_ps``
is the shorter of the last two.

===============================  ========  ========  ========  ========
Figure                           tt        ss        ss_cold   ff
===============================  ========  ========  ========  ========
Master lock code                 14        24        34        6
Usable codes                     32        32        32        32
Range, usable codes (ps)         341.5     343.4     301.0     337.0
Largest step (ps)                14.6      15.9      15.8      12.3
Smallest step (ps)               9.9       9.5       8.1       8.3
Delay at code 0 (ps)             893.0     943.7     913.0     841.8
50 % clock duty error (ps)       5.8       16.2      3.0       12.6
45/55 strobe, steady (ps)        470.5     463.7     526.7     461.6
45/55 strobe, first pulse (ps)   404.1     380.5     507.3     411.7
CPU seconds, one run             403       370       374       540
===============================  ========  ========  ========  ========

The slave figures come from ``make master CORNER=X``, which runs ``signoff sim``
on the ``master`` bench (schematic), at the master's lock code, with the
reference driving the slave through 50 ohm and the spine's first inverter as
its load. A tap delay (``slave_tap1_ps`` to ``slave_tap8_ps``) runs from the
reference to ``out``. The selector delay is ``out`` less the tapped stage's own
edge (``slave_selector_spread_ps`` is its spread), and the duty figure is
``out``'s high time less the reference's. The tap steps are worked out from the
tap delays. The bench also sweeps the master over all 64 codes, as before.

===============================  ========  ========  ========  ========
Figure                           tt        ss        ss_cold   ff
===============================  ========  ========  ========  ========
Master lock code                 14        24        34        6
Tap 1, code 0 (ps)               505.2     593.7     577.0     440.0
Tap 2, code 1 (ps)               637.4     741.6     752.9     558.7
Tap 3, code 2 (ps)               815.4     911.6     894.2     745.3
Tap 4, code 3 (ps)               949.2     1060.5    1070.5    866.1
Tap 5, code 4 (ps)               1127.3    1231.2    1211.8    1053.6
Tap 6, code 5 (ps)               1261.6    1380.1    1388.5    1174.8
Tap 7, code 6 (ps)               1440.5    1551.3    1530.4    1361.9
Tap 8, code 7 (ps)               1575.6    1701.7    1707.1    1483.7
Tap length, mean (ps)            152.9     158.3     161.4     149.1
Selector delay, least (ps)       338.1     450.2     452.1     247.9
Selector delay, most (ps)        359.6     458.7     462.5     286.9
Selector spread (ps)             21.5      8.6       10.3      39.0
Duty change, least (ps)          -47.4     -13.3     -37.9     -75.7
Duty change, most (ps)           5.8       9.7       31.6      6.6
Shortest and longest tap step    132/179   148/171   141/177   119/187
CPU seconds, one run             450       451       444       479
===============================  ========  ========  ========  ========

The CPU seconds are the user time of one ``signoff sim`` run on this machine
while other work shared its cores.

Design failures and fixes
-------------------------

Clock moved by its DQ's supply
   The deskew line's pull-ups are starved by ``vbp``, a voltage against the
   DAC's supply, and the line and the clock driver sat on their DQ's supply.
   20 mV of droop on that supply moved the slicer clock by 20 to 27 ps at tt
   over DAC codes 8 to 38, while the preamp's output moved by 0.4 ps (first
   ``droop`` deck, tt). Regenerating ``vbp`` in each line from its own supply
   cut that to 5 to 9 ps at tt but left 22 ps at ss_cold, where the stages'
   own swing sets the delay, and it raised the line's duty change at ss from
   16.1 to 27.8 ps against the 30 ps row (``deskew`` bench). The line and the
   clock driver now sit on the byte's clock supply with the DAC (``vdd_clock``
   of ``dq_slice``), and ``vbp`` stays the DAC's.

   ``signoff sim bench/blocks.toml droop --corner X`` (schematic, the blocks
   of commit 457937a) gives these shifts for 20 mV of droop, the worst over
   DAC codes 14, 26 and 38.

   =======================================  ======  ======  =======  ======
   Shift for 20 mV (ps)                     tt      ss      ss_cold  ff
   =======================================  ======  ======  =======  ======
   Sampling point, DQ's supply low          -0.59   -0.82   -0.56    -0.43
   Preamp output, DQ's supply low           0.37    0.54    0.31     0.24
   Slicer clock, one line's clock supply    26.8    28.2    40.0     23.2
   =======================================  ======  ======  =======  ======

   A drop on the clock supply moves the clock as before, so the clock supply
   is one decoupled net across the byte. It carries the strobe's current
   alone, the same in training as in a read, so a static drop on it is
   trained out.

NMOS-switched loads distorted the duty cycle
   Cause. A load behind an NMOS switch charges only to vdd minus a threshold,
   so it slows a rising node much more than a falling one. At the higher codes
   the inner pulses vanished and the line stopped toggling.

   Fix. Each load is a pair of MOS varactors on the node, an NMOS gated by the
   bit and a PMOS gated by its complement. The pair adds about the same charge
   on both edges.

Binary loads spread over all nodes gave uneven steps
   Cause. A starved stage's delay rises less than linearly with its load once
   the node carries more than about its own capacitance. With every bit spread
   over the same four nodes, the steps fell from 15 ps at code 0 to 10 ps at
   code 31.

   Fix. code4 to code2 drive a seven-segment thermometer. Each segment is one
   varactor pair on each of n2 to n7, and the segment lengths grow from the
   first segment to the sixth, so that a segment landing on slower nodes still
   adds four LSB. code1 and code0 load n1 alone, where no segment sits, so the
   LSB does not shrink as the segments fill.

Varactor gates driven by weak gates lost charge
   Cause. A node edge couples through the varactors into their gate line.
   Behind a minimum-size decoder gate the line follows the node and the load
   shrinks, by a different amount for each driver. A segment gated straight
   from a code pin added 82 ps against 77 ps for its neighbours.

   Fix. Every varactor gate line has its own inverter four times minimum size,
   code0 and code1 included.

Four loaded nodes stopped toggling at the top codes
   Cause. With the segments on four nodes each loaded stage reached about
   240 ps at code 31. Its output no longer settled within half a period, and
   from code 28 the line dropped pulses.

   Fix. The line has eight stages and the segments sit on six nodes, n2 to n7.

The long reach lost a short strobe phase at the top codes
   Cause. The first line was tuned for a reach of 580 ps and reached 444 to
   518 ps. At that load a node no longer settles within a short phase, so its
   next edge comes early and the phase shrinks again at the next stage. A
   560 ps high phase died from code 28 at ss and code 29 at tt and ff, and a
   50 % clock's high time changed by up to 93 ps (ff).

   Fix. With the byte's coarse tap the line needs only about 300 ps. Every
   varactor is two thirds of its first length, which keeps the segments'
   proportions. Scratch runs of the deskew bench at tt with the lengths scaled
   by 0.55 and 0.7 reached 298 and 372 ps and kept every code. At two thirds
   the line reaches 301 ps at ss_cold, the corner with the shortest reach.

The first stage shortened the strobe's high phase
   Cause. X1 alone sees the sharp input edge. In a scratch run at tt, lock
   code 14 and deskew code 0, n1's low phase came out 23 ps shorter than the
   input's high phase, and the later stages passed that loss on. A 50 % clock
   lost 20 ps of its high time at code 0 and 39 ps at code 31.

   Fix. An NMOS varactor held on loads n1. It loads n1 mostly while n1 is low,
   so it delays n1's rise more than its fall. The same scratch run gave a duty
   error of -0.3 ps at code 0 and +3.4 ps at code 31, and the first pulse of a
   45/55 strobe kept 404 ps at code 31 against 360 ps without it. The line's
   delay at code 0 grew by 21 ps.

Wider switches in the deskew stages slowed the line
   Cause. A scratch variant with the switch transistors of X2 to X8 twice as
   wide, to steepen the loaded nodes' edges, doubled each stage's input load.
   At tt code 0 the 45/55 strobe's first pulse kept 461 ps at n2, against
   537 ps with the switches as they are.

   Fix. The line keeps ``delay_stage`` as it is.

Odd slave taps invert
   Cause. ``delay_stage`` is an inverter, so stages 1, 3, 5 and 7 give the
   strobe's complement. A tap buffer that reads an odd stage sees the strobe's
   edges the other way round.

   Fix. Every tap takes the same path to a shared node, and a splitter makes
   both phases from it, two inverters on one side and an always-on
   transmission gate and an inverter on the other, aligned by weak
   cross-coupled inverters. ``tap0`` passes the in-phase copy. The
   difference that remains between odd and even taps is an open item below.

A three-level selector was slow and bent the duty cycle
   Cause. The first selector was a tree of transmission gates, three in
   series for every tap, with the restoring inverters of the earlier slave
   (PMOS 3.2 times the NMOS). On the ``master`` bench at tt it added 439 to
   446 ps behind the tapped stage, and in a scratch run of the slave alone it
   shortened the high time by 50 ps through stage 2 and 18 ps through stage 1.

   Fix. One transmission gate per tap onto one node, driven from a one-hot
   decoder. The splitter's second stage has a PMOS 4.6 times its NMOS, and the
   always-on gate is twice as wide as in ``clock_driver``. With restoring
   inverters of 2.45 to 1, scratch runs at tt gave -7.5 ps through stage 2 and
   -11.3 ps through stage 1, with about 340 ps of selector delay. The ratio is
   now 2.8 to 1, for the reason in the open items.

Bench lost its results between runs
   Cause. ngspice creates a vector in the current plot, and every ``tran``
   opens a new plot. The delay table made after the first run was gone by the
   end of the sweep.

   Fix. The bench creates its result vectors before the first run, in the
   const plot, which every later plot can read and update.

Bench took eight minutes a corner
   Cause. Every run forced a 2 ps time step, and the master search ran 9 ns a
   code.

   Fix. The runs keep 2 ps as the first step and allow 10 ps as the largest,
   which moved no delay by more than 1 ps at tt. The search measures the
   fourth edge in 6.5 ns runs.

A one-run code sweep measured the wrong steps
   Cause. Stepping the code every four periods inside one transient leaves the
   lock bias still moving, and the steps no longer match separate runs. At ss
   the step from code 28 to 29 read 29 ps in one run against 17 ps in scratch
   runs of one code.

   Fix. The bench keeps one short run a code. A second line, on its own DAC at
   the same code, carries the 45/55 strobe, so that a stage that stops
   toggling does not move the first line's bias.

Two benches in one output folder
   Cause. ``signoff sim`` empties its output folder first, so a second corner
   started beside the first refused to run.

   Fix. Each corner run while another is running gets its own ``--out``.

Open items
----------

The first strobe pulse after static low is narrower than the steady strobe
   Every code passes every pulse at every corner, but the first 45/55 pulse
   after 2T of static low keeps only 380.5 ps (ss), 404.1 ps (tt) and
   411.7 ps (ff) of its 562.5 ps high phase at code 31, against the project's
   row of 450 ps. The steady strobe keeps 461.6 ps or more. The row is met at
   ss_cold alone. The falling slicer samples on that pulse's falling edge, so
   at m = 4 it would sample the burst's second bit up to 83 ps (ss) earlier
   than the trained steady strobe places it.

   In the scratch run at tt, code 31, the first pulse's leading edge reaches
   each node later than the steady strobe's (4.7 ps at n1, 17.5 ps at n4), and
   its high phase falls further behind from node to node (557.5 ps against
   564.3 ps at n1, 485.5 against 520.6 at n4, 404.1 against 470.5 at
   ``out``). With vbn and vbp held by ideal sources at the DAC's operating
   point, the same run still gave 395.4 ps against 451.4 ps at ``out``, so the
   line's own nodes, not the bias, hold most of that memory. Which node
   charge holds it is not found yet.

   Attempts, each at tt on the ``deskew`` bench or a scratch run:

   #. Varactors at 0.7 of their first length: the first pulse kept 336 ps at
      code 31, with a reach of 372 ps.
   #. Varactors at 0.55: 411 ps, with a reach of 298 ps, which scales to
      about 265 ps at ss_cold (estimated from the ratio of the two corners at
      two thirds, not run).
   #. Varactors at two thirds with the fixed varactor on n1: 404 ps, with a
      reach of 341 ps.
   #. Wider switches in X2 to X8: the first pulse's short phase was already
      down to 461 ps at n2 at code 0, against 537 ps.

   The line keeps the two-thirds varactors and the fixed varactor on n1,
   which hold the reach that the coarse step needs.

Odd and even slave taps drift apart over the corners
   Each tap buffer reads a slow starved edge, rising at an even stage and
   falling at an odd one for the same strobe edge. A threshold away from half
   supply moves the two parities in opposite directions, and the restoring
   inverter's skew does the same, by amounts that change with the corner. The
   selector spread and the duty figures in the slave table above come from
   that. The coarse step then alternates between a short and a long one, and
   the long one is what each deskew line must reach across. At ss_cold the
   long step is 177 ps, so one step, 100 ps of skew and two codes of 16 ps
   need about 309 ps, against the line's usable reach of 301 ps.

   Attempts, each recorded with its run:

   #. Restoring inverters at 2.45 to 1, tuned at tt: the ``master`` bench
      gave a selector spread of 8.4, 26.1 and 30.5 ps at tt, ss and ss_cold,
      and a duty change from -58.9 to +53.0 ps over the taps at ss_cold.
   #. Ratios of 2.8 and 3.2 in scratch runs of taps 1 and 2 at each corner's
      lock code, and 1.8 at ss_cold: the two parities' high times differed by
      29, 2, 57 and 59 ps at tt, ss, ff and ss_cold at 2.8, by 21 to 78 ps at
      3.2, and by 224 ps at ss_cold at 1.8. No ratio holds every corner, and
      2.8, with the smallest worst case, is kept.
   #. Two lines, one fed with the strobe and one with its complement, so that
      every tap reads a rising edge: the first stage's response to the sharp
      input differs by about 40 ps between its rising and falling output, and
      it enters the two lines with opposite signs. A scratch run at tt gave
      +6 ps through stage 2 against +72 ps through stage 1.

   Taking every tap from stages of one polarity would remove the cause, for
   example a master and slave of sixteen half-length stages with taps two
   stages apart. That changes ``master_line``, ``delay_stage`` and the DAC's
   range, which this round leaves as they are.
