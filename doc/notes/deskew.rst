Coarse tap and deskew line design notes
=======================================

These notes cover the byte's coarse tap in ``slave_line`` and the per-DQ
``deskew_line``. Every figure names the run that made it. All are schematic
simulation with estimated wire loads.

Design
------

The eight DQ share the untracked part of the strobe path, so the byte takes it
up with one coarse step and each DQ takes up only what remains. The slave line
has eight stages on the slave bias, and a 3-bit tap code c passes the output
of stage c + 1, so the taps are one master stage (T/8) apart and code 1 is the
earlier tap 2. Training picks the byte's tap code. Each DQ's deskew line then
needs a usable reach of one coarse step, the DQ-to-DQS skew and two clean codes,
about 300 ps. A code is usable when it and every lower code pass a 50 % clock
and a steady 45/55 strobe, and the first strobe pulse after 2T of static low
leaves the line within 10 ps of the steady delay on both edges.

=================  =========================================  ==================================================
Block              Ports                                      Function
=================  =========================================  ==================================================
``slave_line``     in tap2 tap1 tap0 out vbn vbp vdd vss      eight taps, code c passes stage c + 1
``deskew_line``    in code4..code0 out vbn vbp vdd vss        32 codes on the slave bias
``slave_bias``     code5..code0 vbn vbp vdd vss               a copy of the master's DAC, decoupled
=================  =========================================  ==================================================

Each slave stage drives the next stage, a tap buffer of the master's size and
2 fF of wire, as in ``master_line``. Stage 8 also drives an inverter the size
of the detector's clock buffer input, which loads the master's last stage. Each
tap buffer drives a restoring inverter, and one transmission gate per tap,
selected one-hot by a decoder, passes it onto a shared node. Every tap therefore
sees the same gates and the same node load on its way to ``out``. An odd stage
inverts, so the shared node feeds a two-phase splitter copied from
``clock_driver``, and ``tap0`` passes the in-phase copy to ``out``.

Slave bias
----------

The slave line and the eight deskew lines run on ``slave_bias``, not on the
master's DAC. ``slave_bias`` is a ``control_dac`` of its own, so at the master's
code it gives the master's bias, and a stack of MIM capacitors on each output.
The master's DAC inside ``master_dll`` carries only the master line and the
detector side. ``strobe_path`` and ``dq_slice`` keep their ports, and their
``vbn`` and ``vbp`` take the slave bias.

======================  ==========================================================
Part                    Size and reason
======================  ==========================================================
DAC                     ``control_dac``, the master's copy
Decoupling, ``vbp``     24 cells of 25 x 25 um, MIM on met3 and on met4, 61 pF to ``vdd``
Decoupling, ``vbn``     the same, to ``vss``
Area                    15,000 um2 each output, 30,000 um2 in all
Load                    264 unit stages: the slave line (8) and eight deskew lines (32 each)
======================  ==========================================================

A burst that starts from rest pulls both outputs as the 264 stages start to
switch, and the DAC brings them back over tens of nanoseconds. The decoupling
is sized on a scratch deck of the strobe path from the DQS pads (receiver, gate,
slave line at tap 4, spine), the victim's deskew line at code 31 with its clock
driver, and the other seven deskew lines at code 16 as one instance of seven,
all on the slave bias at the loop's lock code. DQS toggles ten pulses after 2T
of static low. The table gives the worst slicer clock edge of the ten against
the same edge with an ideal bias (1 uF on each output). These runs had the
deskew stages' switches at full size. ``signoff sim bench/blocks.toml
bias_kick --corner X`` repeats the measurement on the line as built, with the
flip code found as in the ``deskew`` bench. Two runs at tt on the line as
built, at bias code 19, gave 1.63 ps for the worst edge of the burst and
0.93 ps for the first. Neither gave the path's first-pulse figure. The first
timed the DQS edges at a level that the doubled pad load never reached, and the
second named a differential vector that ngspice's measure does not take. The
bench now times them on the pair's difference, which has not been run.

=======================================  ======  ======  =======  ======
Worst edge against an ideal bias (ps)    tt      ss      ss_cold  ff
=======================================  ======  ======  =======  ======
Lock code                                18      36      38       8
Ideal 30 pF on each output               4.8
Kit varactors, 270 cells of 5 x 5 um     2.8     1.7     1.3      4.8
MIM, 24 stacked cells (61 pF)            2.6     1.3     1.0      4.6
First edge only, MIM 24 cells            1.5     0.7     0.6      1.8
Ideal 100 pF on each output              1.6
=======================================  ======  ======  =======  ======

At ff the error grows through the burst rather than at its start, so more
capacitance slows it but does not remove it. Of the sizes run, 61 pF of MIM is
the smallest that keeps the first edge within 2 ps at every corner. In the
design review (DR27), a deck at tt with the master's 1 pF and the byte's whole
load moved the slicer clock 52 ps from pulse 2 to pulse 10.

The same capacitance slows a code step. On a scratch deck of ``slave_bias``
with the 264 stages as a static load, a one-code step brings ``vbn`` within
10 % of the step in 183 ns at tt (code 18 to 19) and 127 ns at ss_cold (code
38 to 39), and ``vbp`` in 115 and 66 ns, taking the level 294 ns after the
step as the end. The slave code should therefore step only where no burst
follows within about 200 ns.

=====================================  ======  =======
One-code step, to 10 % of the step      tt      ss_cold
=====================================  ======  =======
``vbn`` (ns)                           183     127
``vbp`` (ns)                           115     66
=====================================  ======  =======

Results
-------

The deskew figures come from ``signoff sim signoff/levar.toml deskew --corner X``
(schematic). The bench is ``python3 -m lane.deskew``, which runs two decks in a
row. ``bench/deskew_search.sp`` bisects the DAC code at which the master's
detector in ``master_dll`` flips to early, which is where the loop locks, with
the master DLL alone in the deck. The search stops with an error when the
detector's ``sample`` node leaves the supply, the mark of a false operating
point (master DLL notes). ``bench/deskew.sp`` then sweeps the line over
its 32 codes, one run a code, on a ``slave_bias`` at that code, loaded
statically by the slave line and seven other deskew lines. A second line on a
``slave_bias`` of its own carries the 45/55 strobe. It prints ``bias_code``,
``usable_codes``, ``range_ps``, ``max_step_ps``, ``min_step_ps``,
``delay0_ps``, ``duty_error_max_ps``, ``first_rise_error_max_ps``,
``first_fall_error_max_ps``, ``narrow_third_min_ps`` and
``narrow_first_min_ps``, and ``narrow_high_min_ps`` is the shorter of the last
two. Each code's line gives the first pulse's rising and falling edge against
the third pulse's. A code is usable when it and every lower code pass every
pulse with both first edges within 10 ps.

================================  ========  ========  ========  ========
Figure                            tt        ss        ss_cold   ff
================================  ========  ========  ========  ========
Bias code (detector flip)         15        28        31        5
Usable codes                      32        31        32        32
Range, usable codes (ps)          411.9     417.3     360.3     405.4
Largest step (ps)                 15.3      14.8      15.1      16.0
Smallest step (ps)                3.8       9.0       8.5       0.4
Delay at code 0 (ps)              634.7     731.1     703.1     571.8
50 % clock duty error (ps)        4.5       12.4      15.8      7.3
First pulse, leading edge (ps)    6.6       9.8       2.9       5.2
First pulse, trailing edge (ps)   0.9       1.8       0.2       0.6
45/55 strobe, steady (ps)         550.2     551.5     564.5     545.8
45/55 strobe, first pulse (ps)    542.7     539.8     561.6     540.0
CPU seconds, one run              229       233       251       271
================================  ========  ========  ========  ========

The figures are from ``signoff sim`` runs of commit 4926617, one corner at a
time. The CPU seconds are the user time of one such run while three other
workers and two lane runs shared the machine's eight cores. The one-deck bench
of commit ba13a3b took 794 (tt), 649 (ss), 715 (ss_cold) and 917 (ff) CPU
seconds on the same machine, and printed the same figures within 0.01 ps.

At ss, code 31's first pulse leaves its leading edge 10.1 ps late, just past
the 10 ps limit, so 31 codes are usable there. The reach over them is still
417.3 ps against the 200 ps row.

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

Bench took over 10 CPU minutes a corner
   Cause. The sign-off run took 12.0 to 16.6 CPU minutes a corner. All 38 runs of the one deck, six for the lock search and one for
   each code, carried the whole circuit, the master DLL, both slave biases and
   both lines. A device costs its time at every time step whether it switches
   or not, and in scratch runs at tt the DLL, idle through the sweep, cost
   about as much as a code's two lines. Each run also parsed the whole deck
   again on ``reset``, which grows faster than the deck. A scratch deck with
   four codes' lines side by side, each on its own biases, took 40 CPU s
   before its transient began, and one with eight ran out of 3.5 GB before
   its operating point, so the codes keep a run each.

   Fix. ``lane.deskew`` runs the search on the master DLL alone and the sweep
   on the lines alone. The sweep alters the code sources from run to run and
   never parses again, and it saves only the vectors its figures read. The
   strobe's first pulse comes 0.2 ns after the operating point, which is where
   2T of static low leaves every node, so each run ends at 6.2 ns, after the
   clock's fourth pulse, where it ran to 7.6 ns. No time step changed. On the
   runs in the Results table every figure moved by at most 0.006 ps and
   every figure of a code's line by at most 0.02 ps.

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

A burst's start moved every slicer clock through the shared bias
   Cause. The slave line and the eight deskew lines sat on the master's DAC,
   with about 1 pF on each output. When a burst starts from rest the 264
   stages pull the bias, and the DAC takes it back over tens of nanoseconds.
   The design review's deck at tt with the byte's whole load (DR27) moved the
   slicer clock 52 ps from pulse 2 to pulse 10 (schematic).

   Fix. ``slave_bias``, a DAC of their own with 61 pF of MIM capacitors on
   each output (the table under Slave bias). Every edge of a ten-pulse burst
   now stays within 2.6 ps of an ideal bias at tt and 4.6 ps at ff, and the
   first within 1.8 ps at every corner (scratch deck, schematic).

MOS capacitors decoupled almost nothing
   Cause. The first ``slave_bias`` used ``nfet_01v8_lvt`` and ``pfet_01v8_lvt``
   gates of 5 x 5 um as capacitors. 400 of them on each output left the kick
   at tt within 20 % of 40 of them. A scratch deck that ramps the gate of one
   device with source, drain and body tied gave about 3.5 fF for a 5 um wide
   gate at lengths of 0.5, 2 and 8 um, at tt (schematic): the kit's transistor
   models give the gate its overlap and fringe but almost none of its area.

   Fix. The kit's capacitors. ``cap_var_lvt`` gave 151 fF for 5 x 5 um at
   0.9 V and ss_cold, and ``cap_mim_m3_1`` 981 fF for 22 x 22 um.

The kit's varactor model overflowed at ff
   Cause. ``cap_var_lvt`` takes its charge from ``log(cosh(...))`` of its
   voltage. With 400 cells on each output the ff run stopped on
   "out of range for cosh" in its first steps (scratch deck).

   Fix. MIM capacitors, on met3 with a second on met4 above them, about
   4 fF per um2 of the stack. Their model is linear and held at every corner.

Half-size switches made every fourth step too large
   Cause. With the deskew stages' switches at half size, a thermometer
   segment on n2 to n7 added about five binary LSB on n1, not four, so the
   step at every fourth code, where code1 and code0 fall back to 0 as a
   segment comes in, stood out. The ``deskew`` bench gave largest steps of
   20.4 ps (tt), 24.3 ps (ss), 22.9 ps (ss_cold) and 17.0 ps (ff), against the
   plan's 20 ps and the row's 25 ps, with reaches of 379.2, 403.8, 337.5 and
   367.9 ps.

   Fix. The binary varactors on n1 are 1.3 times their length, 0.72 and
   0.74 um. A scratch run at ss on the bench's bias gave 12.3 ps for code 0 to
   1 and 11.5 ps for code 3 to 4, against 9.6 and 19.6 ps before. On the
   ``deskew`` bench the largest step is now 15.4 ps or less at every corner
   (table above). At tt the binary step is the larger, 14.0 ps, and the step
   at every fourth code falls to 4.4 to 10.8 ps, and at ff one such step is
   0.6 ps. A length between the two would even the steps out.

A bias load too wide for the models
   Cause. The deskew bench stood for the slave line and seven deskew lines
   with one ``delay_stage`` of scale 232. Its 1392 um pull-up is outside the
   kit's model bins, and ngspice found no model.

   Fix. Eight parts of scale 29.

The first strobe pulse after static low left the line late
   The first 45/55 pulse after 2T of static low left the deskew line with
   its leading edge late and its trailing edge early against the steady
   pulse, by more at higher codes. At code 31 it kept 378 ps (tt), 381 ps
   (ss), 508.6 ps (ss_cold) and 414.2 ps (ff) of its 562.5 ps high phase on
   the ``deskew`` bench biased at the code nearest T. Counting only codes whose
   first pulse stays within 10 ps on both edges, the same bench at the flip
   code gave a usable reach of 193.1 ps at tt (20 codes) and 148.2 ps at ss,
   against the 200 ps row. The whole strobe path on an ideal bias, from the
   DQS pads through receiver, gate, slave tap 4, spine, the deskew line at
   code 31 and the clock driver, gave these first clock edges against the
   tenth pulse's, in ps (scratch deck of the slave bias sizing, 1 uF on each
   bias output):

   ======================  ======  ======  =======  ======
   First against tenth     tt      ss      ss_cold  ff
   ======================  ======  ======  =======  ======
   Rising slicer clock     +41.8   +22.7   -1.9     +75.4
   Falling slicer clock    -16.4   -10.1   -5.9     -89.2
   ======================  ======  ======  =======  ======

   Cause, found on a short deck at tt (scratch, the deskew line alone at
   code 31 on DAC code 18 held by 1 uF, a 45/55 strobe after 2.7 ns of static
   low, schematic):

   #. The memory lasts one period. The second pulse leaves within 0.6 ps of
      the steady delay, the first 16.7 ps late on its leading edge and 8.8 ps
      early on its trailing edge. Each loaded node adds 2 to 3 ps to the
      leading edge's lateness, the unloaded last stage 0.2 ps.
   #. The varactor gate lines hold none of it: with every varactor gate tied
      to its rail the errors were +16.4 and -8.5 ps.
   #. A chain of eight scale-4 stages with linear 40 fF loads has it too
      (8.4 ps at n2), so it is the starved stage's, not the varactors'.
   #. One stage, driven by an ideal input with 200 ps edges: its output rises
      through the starving PMOS in triode with a time constant of about
      125 ps, and after 687 ps of low input it stands 34 mV short of vdd when
      the next edge comes. After 2T of rest it stands at vdd, so its first
      edge has further to go and comes 2.3 ps later.
   #. In the line, the node also waits on the next stage. 260 ps after n2
      fell it still stood at 31 mV with a restoring pull-down on, held up
      through the next stage's gate-drain capacitance by n3, which was still
      rising.

   Attempts, each a scratch run at tt unless named, code 31:

   #. A restoring pair on each node, switched by the stage's input and the
      next stage's output: it fights the starved edge until the next stage
      answers. 0.42 um devices gave +18.2 and -16.5 ps, 2 and 1 um devices
      +25.0 and -110.8 ps.
   #. A restoring pair switched by the node's own inverter and by the node
      two stages back, which turns it off before the next edge arrives: 1 and
      0.5 um gave +16.6 and -13.7 ps, 3 and 1.5 um +13.8 and -24.3 ps, and the
      added load slowed the line by 110 and 240 ps at code 31.
   #. The same restore on one stage, turned off by an ideal enable 80 ps
      before the next input edge: the error fell from 2.3 to 0.34 ps with
      3 um devices, and the stage's delay grew by 28 ps.
   #. Switches at half their size in the deskew stages (``delay_stage``
      with ``switch`` 0.5): +5.1 and -0.5 ps at code 31 and +0.3 and 0.0 ps at
      code 0 at tt, and +6.8 and -1.1 ps at code 31 at ff, against +18.9 and
      -73.5 ps at full size there. The line's delay at code 0 fell from 857 to
      639 ps and its reach at tt grew from 340 to 387 ps. A third of the size
      gave +4.1 and -0.3 ps at tt and a reach of 433 ps.

   Fix. The deskew stages take switches at half size. On the ``deskew``
   bench the first pulse's leading edge now leaves at most 7.3 ps (ss) late
   and its trailing edge at most 1.0 ps early at any code and corner, and
   every code is usable (table above). A restore removes a stage's own tail
   but not what the next stage's slow edge couples back. The narrower switch
   lowers both the node's load and that coupling. The master and slave stages
   keep full switches (``switch`` defaults to 1), so their delays do not move.


Open items
----------

Odd and even slave taps drift apart over the corners
   Each tap buffer reads a slow starved edge, rising at an even stage and
   falling at an odd one for the same strobe edge. A threshold away from half
   supply moves the two parities in opposite directions, and the restoring
   inverter's skew does the same, by amounts that change with the corner. The
   selector spread and the duty figures in the slave table above come from
   that. The coarse step then alternates between a short and a long one, and
   the long one is what each deskew line must reach across. At ss_cold the
   long step is 177 ps, so one step, 100 ps of skew and two codes of 16 ps
   need about 309 ps. The line's usable reach there was 301 ps, and with the
   half-size switches it is 344.9 ps (``deskew`` bench), so the long step is
   now covered.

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
