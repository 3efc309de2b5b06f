Lane design notes
=================

These notes cover the levels above the blocks (``dq_slice``, ``strobe_path``,
``master_dll``) and the lane bench. Every figure comes from scratch schematic
runs of the lane deck at tt, with 64 PRBS7 bits at deskew code 16, unless
stated otherwise.

Reads from rest
---------------

The lane bench sends the victim one running PRBS7 of 128 bits in four reads,
each of two seamless BL16 bursts, and compares every bit of every burst in
order. Each read starts from rest as the plan's Bursts and gating section
describes it: DQS released (both legs at 0 V behind the DRAM's 40 ohm, as the
terminations hold an undriven strobe), 2T driven low, a 2T preamble, 32 data
edges, a 1.5T postamble low and release. The aggressors send their own PRBS9
and PRBS7 in the same bursts, and every DQ is low outside them.

A read is requested on a word clock edge, so reads lie a whole number of word
clocks apart. Three word clocks is the shortest spacing whose gate opens after
the last read's gate has closed and its demultiplexers have been reset.

====  ===============  ==================  ==============================
Read  Word clock edge  Static low from     Rest before it
====  ===============  ==================  ==============================
0     0                3.98 ns             from the start of the record
1     3                33.98 ns            3.1 ns, the shortest
2     7                73.97 ns            13.1 ns
3     10               103.98 ns           3.1 ns
====  ===============  ==================  ==============================

The record ends 3 ns after the last release, 133.8 ns in all.

Gate and demultiplexer control
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bench/lane_dll.sv`` runs in ``d_cosim`` (Icarus) beside ``dll_loop``. It
requests each read's gate at the trained gate code through ``gate_retimer``
(``rtl/``), which counts reference cycles from the word clock edge E that
samples ``gate_start``. The DRAM starts each read's static low 20 ns (the
model's read latency) after the word clock edge that took its request, and
the gate logic samples ``gate_start`` ``gate_word_delay`` + 1 word clocks
after that edge, as on the model.

===================  ==========================================================
Signal               Source in the lane
===================  ==========================================================
``gate_launch``      ``gate_retimer``, half a period ahead of the tap edge that
                     takes it: on the reference's falling edge for taps 0 to 2,
                     on its rising edge for taps 3 to 7
``gate_enable``      the kit's ``sky130_fd_sc_hd__dfxbp_1`` on the strobe
                     supply, clocked by the trained master-line tap
``idle``             the same flop's inverted output
``reset``            ``gate_retimer``, two reference periods after the close is
                     launched until E + ``gate_ref_cycles`` T of the next read
start pins           the trained start counts, static
===================  ==========================================================

The master DLL has no tap port, so the deck takes the trained tap's buffer
output inside ``master_line`` by its hierarchical name, through the kit's
``sky130_fd_sc_hd__clkbuf_1`` for even taps and ``sky130_fd_sc_hd__clkinv_1``
for odd taps. Every stage inverts, and the master DLL's replica stage lies
between the reference and the line, so the flop's clock rises on the edge
that the reference's rising edge starts. Tap 0 is the last stage's buffer,
one locked period behind the line's input. The tap selector is not built.
The gate stays open 20 T, the 12 T that ``gate_train`` sets for one burst and
8 T for the second, seamless burst.

Reading the bursts
~~~~~~~~~~~~~~~~~~

Each word that a ``demux4`` loads is read from ``q`` 100 ps after its word
latch shuts, as the latch's enable inside the demultiplexer marks it. The
first four words of each side in a read are its two bursts, and a read with
fewer fails the bench. Both sides' words, placed in time order, must give 32
bits a read, which are compared bit for bit with the 32 bits that the read
sent. The bench prints ``bursts`` and ``bits_compared``, which the rows
``prbs7_bits`` read.

Figures of the reads
~~~~~~~~~~~~~~~~~~~~

``sampling_error_ps`` is the worst edge of either slicer, each bit's clock edge
plus the aperture that the training bench measured under the lane's
stimulus, against the middle of the eye width, on every bit from each burst's
first to its last (``timing.edge_errors``). A bit with no clock edge within
half a UI of its eye centre fails the bench. Beside it the bench prints the
mean, each slicer's worst edge at each DLL code it saw, and the worst of each
burst's first four edges. The sampling margin still takes each slicer's mean.

Energy per bit is the supply charge of the DQ slice, its clock supply and an
eighth of the strobe path over each read's 32 data bits, moved by the strobe
path's delay, per bit sent. The strobe path's stage delays are the median over
the last eight rising edges of every read, all inside its second burst, so
they are steady delays. The first edges are judged by the sampling error.

Design failures and fixes
-------------------------

Starved spine did not swing
   The spine was two ``delay_stage`` cells at scales 2 and 6, and then four at
   scales 2, 5, 12 and 28. Each deskew input is a scale 4 stage, so the last
   spine stage drives 32 units and about 80 fF of wire. At the locked current a
   starved stage stalls above a fanout of about 1.2, and the spine output
   reached only 0.59 V, then 1.69 V with slow edges that the deskew line could
   not pass. The spine is now four plain inverters with a taper of about 3.
   Its 222 ps are not tracked by the loop and are taken up by the deskew.

Strobe duty shrank through the starved lines
   The strobe reached the slicer clocks with its high time 337 ps short of
   625 ps, so the two slicers sampled 328 ps apart from their ideal spacing,
   and a deskew line at code 31 stopped toggling. The receiver's deliberate
   idle offset lost 74 ps on the slow edges behind the channel, the slave line
   30 ps and the deskew line 225 ps. The deskew line alone loses only 37 ps
   for a 50 % input, because a short phase shrinks more in each stage that is
   near its speed limit. The receiver now applies its idle offset only while
   the gate is closed, and the slave line and deskew line were rebalanced for
   equal rise and fall.

Lane too slow to simulate
   The first lane took 10 s of CPU a simulated nanosecond. The seven deskew
   lines that only load the spine were full lines, and the transient's
   maximum step was 10 ps. The seven lines are now modelled by their first two
   stages (two full lines at codes 0 and 31 remain in the calibration run,
   where they measure the deskew step), the maximum step is 25 ps, and the
   run begins 6 ns before the preamble. The operating point settles every
   bias only since the DAC's code is held there (below).

Strobe edges paired across a lost pulse
   The first pulse after the preamble can be narrowed away inside the path, so
   pairing the first edges of each node gave a receiver delay of 11 ns. The
   bench now pairs the last eight rising edges of each node, which all reach
   the slicer clock before the run ends.

Last word compared with the level held after the pattern
   The DRAM bench holds the victim at its last level once the pattern ends,
   while the strobe keeps toggling. The window of captured words was set from
   the clock edges, and its last word could hold samples of that held level,
   which were then compared with the PRBS7 that would have come next. The
   484-bit record at tt counted one error, on the second bit after the
   pattern. Every received bit
   is now numbered by the sent bit it should match, from the alignment and a
   rough latency, and only bits inside the sent pattern are compared.

Calibration averaged two slicers across the eye edge
   The deskew code was set from the arithmetic mean of the two slicers'
   sampling errors at mid code. At ss_cold they read -302.7 ps and +288.4 ps,
   which are the two edges of one bit, since an error near half a UI wraps
   to the other sign. The mean read -7 ps, the code stayed at 16, and the
   earlier 524-bit lane run sampled on the crossings with 72 errors. The bench
   now takes the circular mean over one UI, which moves ss_cold to code 0.

KLU stopped the lane under the sign-off's start-up file
   ``.option klu`` ran a 30 ns scratch lane in 133 s against 171 s with the
   default solver, so the lane deck took it up. Under ``signoff sim``, whose
   start-up file sets ``ngbehavior=hsa``, the 64-bit calibration run at tt then
   stopped at 12.75 ns with "Timestep too small" on the pad's ESD diode, while
   the same deck without that start-up file ran through 39 ns. The lane runs
   with the default solver again, and its cost is cut by the shorter record
   instead (152 bits). The whole KLU runs under Simulation cost below passed
   without this failure at every corner, and the lane runs on KLU again with
   one rerun on the default solver should it stop.

Operating point at ss and ff left to a 10 us pseudo-transient
   The lane in reads at ss and ff ran for over 47 CPU minutes without ending
   (``signoff sim`` of commit a02446e), against 19 at tt. Reruns of their decks
   showed why. KLU's dynamic and true gmin stepping and its source stepping all
   failed on the operating point at ss and ff, and ngspice then fell back on
   its default pseudo-transient of 10 us in 100 ns steps. The default solver
   found an operating point at ss with dynamic gmin stepping in 20 CPU s, and
   at ff with true gmin stepping in 90 CPU s, where a 10 ns pseudo-transient on
   KLU reached the same bias voltages to eight digits (scratch runs of the ss
   and ff decks). The bench now cuts the pseudo-transient to 10 ns in 100 ps
   steps. With it, KLU stopped the ss transient at 85.9 ns with a too small
   time step on the strobe pad's ESD diode, and the bench's rerun on the
   default solver doubled the run (commit ba13a3b), which ended in 55.5 CPU
   minutes.

   A further attempt was dropped. 1 Tohm from every node to ground (``.option
   rshunt``) let KLU find the ss operating point by dynamic gmin stepping and
   run the whole ss lane in 1097 CPU s, but at tt the plain Newton iteration
   then converged with nodes of the detector's trim divider at 2e9 V, and the
   lane's loop saw no early decision in the whole record and stepped two codes
   (``signoff sim`` of commit 39abd1a, tt), and at ff the pseudo-transient ran
   past 15 CPU minutes. The default solver's plain Newton iteration converged
   at tt with the same nodes at 4e14 V.

   The ``.ci/run`` of commit 9c012db then skipped plain Newton iteration on
   both solvers. Its tt, ss and ss_cold lanes were sound, but at ff KLU's
   pseudo-transient took 54 CPU minutes after failed stepping, the transient
   then stopped on a too small time step, and the rerun on the default solver
   ran past the bench's 90 minutes. Starting KLU with plain Newton iteration
   again did not help. In the ``.ci/run`` of commit 086074c KLU's stepping and
   pseudo-transient alternated seven times at ff before the transient began,
   which then stopped at 3.0 ns on a too small time step at the strobe pad's
   ESD diode, and the rerun on the default solver ran past the bench's 90
   minutes once more. Source stepping also reported a singular matrix at the
   slicer's node ``fn``.

KLU's operating point failed at ff and its transient stopped on pad diodes
   Cause. At ff KLU's gmin and source stepping failed, source stepping on a
   singular matrix at the slicer's node ``fn``, which only off transistors
   hold at the operating point, and a pseudo-transient alone stopped at its
   first time point on the demultiplexer's node ``shift0``. KLU's transients
   stopped on a too small time step at a strobe pad's ESD diode, at 85.9 ns
   at ss and 3.0 ns at ff with a 25 ps step limit, while the default solver
   ran through both decks. Why the diodes stop KLU was not found. Four attempts
   to keep KLU failed. On the ss deck with 25 ps steps, Gear integration
   stopped at 9.1 ns and a relative pivot tolerance of 0.1 at 18.4 ns. On the
   ff deck KLU refused the default solver's operating point as node sets,
   since its matrix cannot take the elements that they add. A gmin of
   1e-10 S let KLU find the ff operating point in 3.2 CPU minutes, but the tt
   transient then stopped at 38.3 ns on the complementary strobe pad's diode.
   Fix. The lane runs on the default solver at every corner. Its operating
   point comes from dynamic gmin stepping at tt, ss and ss_cold and from true
   gmin stepping at ff (88.6 CPU s), with the 10 ns pseudo-transient kept as
   the last resort. The whole runs' CPU time is under Simulation cost.

Slicer clock edges moved by the time step
   Cause. The lane limited its step to 25 ps, and on the starved lines' slow
   edges ngspice takes steps that long. The chained path deck of the model
   (``model_path``, 8 strobe pulses from rest), rerun at tt on the parameters
   of the sign-off run of commit 9c012db with step limits of 5, 10, 15 and
   25 ps, put each slicer clock edge within 2.3 ps of the 5 ps run with 10 ps
   steps, within 6.3 ps with 15 ps and within 16.6 ps with 25 ps, different
   on every pulse, so a worst edge carried up to 16.6 ps of step error.
   Fix. The lane limits its step to 10 ps, as the model's chained path deck
   does. Reruns of the tt and ss lane decks of the ``.ci/run`` of commit
   9c012db on KLU with the 10 ps limit, their operating point started by
   plain Newton iteration as in commit 086074c and read by the bench's own
   analysis, moved the figures as follows (schematic). KLU ran the ss deck
   through with 10 ps steps.

   ==============================  ===============  ===============
   Figure, 25 ps then 10 ps        tt               ss
   ==============================  ===============  ===============
   Worst edge (ps)                 -35.9, -36.6     +45.5, +43.2
   Mean of every edge (ps)         -10.2, -14.5     +7.7, +5.7
   Rising slicer's mean (ps)       -29.6, -33.6     -15.4, -18.0
   Falling slicer's worst (ps)     +16.2, -19.9     +39.1, +37.3
   Eye height (mV)                 295.0, 293.4     266.5, 265.4
   Transient (CPU s)               1254, 1169       stopped, 1128
   ==============================  ===============  ===============

DLL bias settled through the compared pattern
   The sign-off run of commit fccfe71 put both slicers 82 to 142 ps early of
   their eye centres. Reading its tt waveforms showed that the master's bias
   was still moving through the whole record. XSPICE gives the loop's outputs
   as zero at the operating point, so the DAC started from code 0 and reached
   the preset code 19 only after the first time step. ``vbn`` rose from 877 mV
   to 992 mV by 12 ns and then fell to 953 mV by 85 ns, and the slave line's
   delay went from 743 to 778 ps and the deskew line's from 943 to 1006 ps.
   The slicer clocks moved about 100 ps later over the compared bits, and the
   sampling error was their mean. The deck now holds the DAC's code pins at the
   preset code through the operating point and the first 0.5 ns, with
   behavioural sources that then follow the loop's own output, so the lane
   starts on the bias of a locked master.

Rising slicer early of its eye centre
   The ``sampling_error`` row (within 45 ps at every corner) and the
   ``model_agreement`` row (20 %) were missed by the first two lanes trained
   on the model. These attempts are recorded, each with the worst slicer's
   error at tt, ss, ss_cold and ff (schematic lane at the codes trained on the
   model).

   ======================================================  ==============================
   Attempt                                                 Sampling error (ps)
   ======================================================  ==============================
   DLL lock point and the slave and deskew lines' duty     -105.3, -123.7, -141.7, -82.3
   in the model (sign-off run of commit fccfe71)
   The DAC held at the preset code, the preamp's delay,    -46.8, -59.7, -112.9, -49.3
   the DQS flight from the edge's start and 2 pF on Vref
   (``signoff sim signoff/levar.toml lane``, working tree
   before commit cc51cc7, which has 1 pF)
   The gate's, spine's and receiver's duty in the model,   -31.5, -57.0, -47.9, -78.5
   the gate and spine balanced, the driver's outn path
   one stage shorter (sign-off run of commit acb6f25)
   The model's stage tables moved onto the chained path    -24.2, -24.5, -23.4, -41.4
   deck, each slave tap with its own offset
   (``signoff sim signoff/levar.toml lane`` at each
   corner, commit be6133f, and 22d956c at ff)
   Training centred on the PRBS7 read eye, the model's     3.1, -24.5, 18.7, -31.7
   deskew line following the master's delay, the lane on
   KLU (sign-off run of commit 1793a43)
   ======================================================  ==============================

   The third attempt was the first within 45 ps at every corner, with each
   stage in the model within 8 ps of the lane's. The fourth, which the
   sign-off now runs, centres each slicer between the edges of its PRBS7 eye
   rather than between clock-pattern crossings, and puts both slicers within
   32 ps of their eye centres (model design notes, Against the transistor
   lane).

Gate flop clocked half a period late at odd taps
   The first lane in reads took the trained tap's buffer output through a
   clock inverter at every tap. At the trained tap 5 ``gate_enable`` rose
   1.25 ns after the launch instead of the expected 0.6 ns, and the gate
   opened only 701.6 ps ahead of the first strobe edge at its input
   (``signoff sim signoff/levar.toml lane --corner tt`` at commit a3053f6,
   schematic). That was read as the flop taking the reference's falling
   edge, and odd taps were given a clock buffer. The reading counted the
   stages from the line's input and missed the replica stage, so the
   inverter had been right at odd taps and wrong at even ones. The 1.25 ns
   were six stages, the tap buffer, the clock inverter and the flop. The
   rerun at commit 313f777 opened the gate 1204.6 ps ahead of that edge
   because the flop then took the edge half a period early (next entry).

Gate flop clocked half a period early
   Cause. At ff the lane's gate opened 540.5 ps ahead of the first strobe
   edge at its input, against 1609.2 to 1717.1 ps at the other corners, in
   the ``.ci/run`` of commit f7d42db. The lane at ff on commit f188c7d
   (``signoff sim signoff/levar.toml lane --corner ff``, schematic) shows
   why. Stage 3 of the line rises 682 ps after the reference's rising edge,
   four inversions behind it with the replica stage, so the clock buffer
   that odd taps took passed the edge that the reference's falling edge
   starts. The flop's clock rose 162 ps after a reference rising edge, and
   the retimer's launch from that edge reached the flop 17 ps ahead of it.
   Three reads of four missed it and opened the gate one period later. At
   tap 4 the flops at fs and at ss, 1.89 V, -40 C took the launch with 133
   to 157 ps of setup, half a period ahead of the edge that the retimer
   intends (``make sweeps`` of the lane at commit f188c7d).

   Fix. The bench counts the replica stage, so even taps and tap 0 take a
   clock buffer and odd taps a clock inverter, and the flop's clock rises on
   the edge that the reference's rising edge starts. The lane at commit
   f03f504 (``signoff sim signoff/levar.toml lane --corner CORNER``,
   schematic) met every lane row at the four corners, and the launch now
   reaches the flop 625 ps (ff, tap 3) to 880 ps (ss_cold, tap 4) ahead of
   its clock edge.

   ======================================  ======  ======  =======  ======
   Lane at commit f03f504                   tt      ss      ss_cold  ff
   ======================================  ======  ======  =======  ======
   Gate tap                                 4       4       4        3
   Launch ahead of the flop's clock (ps)    836     853     880      625
   Gate open ahead of first edge (ps)       982.0   990.5   849.5    1171.1
   Gate close after last edge (ps)          2072.1  2054.1  2159.5   1904.0
   Gate close after the release (ps)        576     687     727      301
   ======================================  ======  ======  =======  ======

   The launch's lead and the close after the release are the least over
   the four reads, read off the runs' waveforms with a scratch script. At ff on commit f188c7d
   the gate had opened 540.5 ps ahead of the first edge and closed
   2554.3 ps after the last.

   The gate now closes after the DRAM releases the strobe, since the model
   takes the enable to come about one stage and the flop earlier than it
   does (listed).

First edges of every read far from the eye centre
   Judged on every edge (``signoff sim signoff/levar.toml lane --corner tt``,
   commit 313f777, schematic at the codes trained on the model), the lane's
   128 bits passed with no error, but the first clock edges of each read sat
   far from the eye centre, and the rest within 25 ps of it at the loop's
   code 18. The edge errors of each read's first four bits, and the range of
   each slicer's errors over the read's second burst, were:

   ====  ====================  ===================  ====================  ========
   Read  Bits 0 to 3 (ps)      Second burst,        Second burst,         DLL code
                               rising slicer (ps)   falling slicer (ps)
   ====  ====================  ===================  ====================  ========
   0     +50, -88, -6, -32     +15 to +21           +6 to +14             18
   1     +63, -105, +9, -44    +17 to +24           +4 to +15             18
   2     +86, -92, +28, -15    +44 to +50           +26 to +37            17
   3     +68, -111, +9, -45    +14 to +21           -1 to +8              18
   ====  ====================  ===================  ====================  ========

   The first rising clock edge comes late and the first falling edge early,
   so the first strobe pulse after 2T of static low leaves the lines short.
   That is the loss in the lines' own nodes and the bias kick of DR27 and
   DR44, which the slave bias and the deskew line must cure. Read 2 ran at the
   loop's other dither code, 17, and both slicers sat about 25 ps later
   through it (DR28). The second burst of each read, seamless behind the
   first, had its first four edges within 45.3 ps.

   At ff (the same bench and commit) every bit passed too, and the first
   falling edge of each read sat at -104.6, -106.2, -75.7 and -104.2 ps. Over
   each read's second burst both slicers also sat early, the rising slicer
   -31 to -39 ps and the falling slicer -38 to -47 ps at the loop's code 8,
   and -1 to -8 ps and -11 to -19 ps through read 2 at code 7. The ff lane
   therefore misses the row on steady edges as well, as DR39 found for
   training on the model.
   At ss every bit passed as well, the first falling edge of each read sat at
   -86.7 to -102.0 ps, and the loop stepped from code 36 to 35 and 34 over the
   record, which moved both slicers about 12 ps later at each step.
   At ss_cold every bit passed, and the worst edge was each read's first
   rising edge, +44.6 to +58.3 ps late, with the falling slicer within
   -45.0 ps. ``sampling_error`` is in the pending list with these figures,
   which are schematic.

   With the slave bias, the deskew line's half switches and the master's
   replica stage, every bit passed at every corner, and the worst edges sat
   at -28.1 ps (tt), -70.3 ps (ss), -40.3 ps (ss_cold) and -68.0 ps (ff),
   each on a read's first falling edges, with each slicer's mean within
   27 ps of its eye centre (``signoff sim`` of commit a02446e at tt and
   ss_cold and of ba13a3b at ss and ff, schematic). The second burst of each
   read had its first four edges within 23.3 ps at ff. The first strobe
   pulse after a read's rest sets the worst edges (clocking design notes,
   First strobe pulse after a read's rest, in the lane), so the row stays
   in the pending list.

   With the model's start-edge tables, the 10 ps step limit and the clock
   driver's outn path one inverter longer than its outp path, the worst
   edges sit at -26.2 ps (tt), -45.2 ps (ss), +39.7 ps (ss_cold) and
   -28.9 ps (ff), each on a read's first edges (``.ci/run`` of b5fc435,
   schematic). Before the driver change both phase trims at ff sat on their
   end codes and the falling slicer's first edges read -62.4 ps (``.ci/run``
   of 090a280, clock driver design notes).

   The strobe receiver then took its bias onto MIM and a peaking input stage
   (frontend design notes), which brought a read's first edges within 22.1 ps
   of the steady ones at the slicer clock (clocking design notes). The worst
   edges now sit at -22.7 ps (tt), -25.2 ps (ss), +15.4 ps (ss_cold) and
   -33.0 ps (ff), against means of -11.4, -9.4, +2.8 and -13.8 ps
   (``.ci/run`` of 5154e9f, schematic), and the row is met at every corner.
   With the standard-threshold input pairs and the high_po level shifter
   they sit at -29.0, -23.2, +13.7 and -18.4 ps, against means of -11.7,
   -5.9, +0.2 and -10.0 ps (``.ci/run`` of f7d42db, schematic).

Loop two codes from the model's at ss
   In the same ss run the loop stepped down from the model's code 36 to 35 at
   64.8 ns and to 34 at 104.8 ns, so ``dll_code_offset_lsb`` read 2 against
   the ``dll_code_match`` row's 1. The continuous lane of 115.5 ns ended one
   code away in the sign-off run of commit 1793a43. The cause was not looked
   into. In the lane in reads of commit ba13a3b at ss the loop stayed within
   one code of the model's 27, and the row was met at every corner.

Loop preset on the lower code of the model's dither
   With the loop's update every six word clocks (master DLL design notes),
   the lane's record of 133.8 ns holds one update, 60 ns after the loop's
   load at about 24 ns. The lane preset the loop to the code at which the
   model's loop stood when training ended, either code of its dither. At tt
   that was 13, the lower code, while the lane's detector flips at 15. The
   loop stepped to 14 at 84.1 ns, every one of the 104 decisions after
   3.5 ns but the first read late, and ``pd_early_share`` read 0.000 against
   the ``dll_dither`` row's 0.2 (``signoff sim signoff/levar.toml lane
   --corner tt``, schematic, 1047 CPU s for the transient). Fix: the lane
   presets the loop to the model's lock code, the upper code of its dither,
   which the slave code holds, and ``dll_code_offset_lsb`` counts from that
   code. The same bench at every corner (``--corner tt,ss,ss_cold,ff -j 3``,
   schematic) then gave:

   ============================  =======  =======  =======  =======
   Figure                        tt       ss       ss_cold  ff
   ============================  =======  =======  =======  =======
   Model's code at the end,      13, 14   27, 27   29, 30   5, 5
   lock code
   ``pd_early_share``            0.375    0.365    0.356    0.635
   ``dll_code_offset_lsb``       1        1        1        1
   Loop's code changes           1        1        1        1
   Transient (CPU s)             1180     1163     1144     1187
   ============================  =======  =======  =======  =======

   Before the change (``.ci/run`` of commit b5fc435) the shares were 0.327,
   0.317, 0.298 and 0.308. At tt, ss and ss_cold the lane's detector says
   late at the lock code and early one code above it, at ff early at the lock
   code, so the share sits near a third or two thirds by the time left after
   the one update. The lane's other rows kept their figures at tt, ss_cold
   and ff to the last printed digit or one unit of it. At ss
   ``model_agreement`` read 7.0 % against 6.3 %, ``sampling_model_error_ps``
   -11.2 ps against -18.7 ps and ``timing_margin_1e12`` 0.745 UI against
   0.733 UI, for a cause not traced, with the same trained DLL and slave
   code 27 as before. A lane in which the
   detector flips one code below the model's lock code would read early
   throughout and miss the row above 0.8, since one update fits the record.
   The whole run took 5658.6 CPU s of user time and 47.9 minutes on 3 of the
   machine's 8 cores while other simulations shared the rest.

Gate flop set at power-up counted as a read's opening
   On the peaking strobe receiver the ff lane stopped after its transient
   with "read 0 has 2 gate openings, 1 closings and 36 strobe edges at the
   gate's input" (``signoff sim signoff/levar.toml lane --corner ff`` on a
   scratch clone of commit 600e644, schematic, 1358 CPU s for the
   transient). The gate flop, a kit cell without reset, came out of the
   operating point set, so ``gate_enable`` stood high from 0.56 ns until the
   flop's first clock at 1.88 ns, and the bench looked for read 0's opening
   from one word clock before its static low, at -6.0 ns. No strobe edge
   comes before the first read. Fix: the bench counts an opening only after
   its settling time of 3.5 ns, as it does every clock edge. The same
   waveforms, analysed again with the fix, gave no bit error in 128 bits and
   a worst edge of -33.0 ps. The operating point's choice of the flop's
   state moves with the netlist, which is why no earlier run met it.

Slave bias left unsettled by a short pseudo-transient
   The ff lane of a ``.ci/run`` of commit 908ac8b, run with every bench on 2
   of the machine's cores (``taskset -c 0,1``, ended after its lanes), failed
   with "fewer than 8 strobe edges of read 0 reached strobe_shifted". Gmin stepping and source
   stepping failed, as at every corner, and the 10 ns pseudo-transient that
   ends the operating point left ``slave_vbn`` at 0.43 V and ``slave_vbp``
   at 1.10 V against 0.92 and 0.51 V. Through its 61 pF of MIM the slave
   bias had only reached 0.44 V by the end of the record, so the slave line
   passed no strobe edge at all. The ff lane of commit 600e644, whose DLL
   was preset one code lower, had found the right point with the same
   method (its bias stood at 0.917 and 0.514 V from the first time point), so
   the short pseudo-transient found the bias only where it started near it.
   Fix: the pseudo-transient runs 10 us in 10 ns steps, long enough for the
   slave bias to settle from any start. On a copy of the failed run's deck
   it gave 0.915 and 0.513 V, and the operating point with 2 ns of transient
   took 246 CPU s (ngspice, default solver, one run on an otherwise busy
   machine).

Open: slicer clocks drift apart with the strobe's duty cycle
   The falling slicer samples on the deskew line's falling edge, and the
   starved line shortens its short phase near its speed limit, so the two
   slicers move apart with the code (up to 72 ps of duty error at tt in the
   ``deskew`` bench). One attempt split the strobe into its two phases ahead
   of two deskew lines, each with its own code and each slicer clocked by its
   own line's rising edge, and used the slave's tap 4, half a UI behind tap 2,
   as a coarse half-UI step. Its calibration runs (``signoff sim`` of the lane
   at each corner, both lines at code 16) put the two slicer clocks 38, 75,
   21 and 7 ps short of one UI apart at tt, ss, ss_cold and ff, because a
   starved line's rising-edge delay also depends on the duty cycle it is fed.
   Separate codes take that out, but the lane with a second line and seven
   more strobe splits did not finish its PRBS7 run at any corner within the
   bench's 105-minute limit on this machine, so it has no lane figures and
   the slice keeps one line.

Simulation cost
---------------

The lane transient runs 133.8 ns: four reads from rest (Reads from rest) and
3 ns after the last release for the last word to load. The plan gives it 15
CPU minutes at tt and 20 at ff on a quiet machine. In reads it took 1114 CPU s
(commit a3053f6) and 1234 CPU s (commit 313f777) at tt, 1147 CPU s at ss,
1237 CPU s at ss_cold and 1565 CPU s at ff (commit 313f777), by the bench's
own count, while other work's benches kept six to seven of the machine's 8
cores busy. The first ff run, at commit a3053f6 with the gate flop clocked on
the wrong edge, had run 55 CPU minutes without finishing when it was stopped.
Its cause was not looked into. The rest of this section covers the continuous
lane of 115.5 ns that came before the reads.

How busy the machine is moves the CPU time by about a factor of two. On the
default solver with 10 ps steps the transient took 2057 to 2216 CPU s in the
``.ci/run`` of commit b5fc435 on 8 busy cores, 967 (ss) and 1024 CPU s (tt)
on the same netlist with four other runs beside it (``signoff sim`` of commit
db9be33), and 1149 (tt), 1132 (ss) and 1097 CPU s (ss_cold) in a
``.ci/run`` of commit 908ac8b whose benches were held to 2 of the cores by
``taskset -c 0,1``, so that no more than two simulations ran at once. That
is the machine that CI may have, and there the lane's transient sits 4 to
5 CPU minutes over the plan's 15 at tt.


The runs below are reruns of the lane decks of the sign-off run of commit
16e525b (schematic, at the codes that the run's training found), made with
ngspice 45 directly under the sign-off's start-up file (``ngbehavior=hsa``),
one thread a run, on the 8-core machine while other work shared it. CPU
seconds are ngspice's user time from ``/usr/bin/time -v``. Step counts and
the split of the time come from ``rusage all``, which the analysis now writes
at the end of ``lane.log``, and the bench prints the transient's CPU seconds
(both added with these runs, without a change to the simulation).
The default solver's reruns gave the sign-off run's figures to the printed
digit at tt and ff.

Where the time goes
~~~~~~~~~~~~~~~~~~~

Whole run at tt with the default solver (1678 CPU s):

=================================================  ==========
Part                                               CPU s
=================================================  ==========
Netlist loading, subcircuit expansion, parsing     21.6
Device evaluation and matrix load                  961
LU factorisation                                   373
Forward and back solves                            195
=================================================  ==========

The operating point takes 225 of the run's 59,752 Newton iterations. The
transient accepts 11,021 time points and rejects 2,491. The median step is
8.4 ps, and only 6 % of the steps reach the 25 ps limit, so the truncation
error of the switching nodes sets the step and not the limit. In a 30 ns
KLU run ``itl4=30`` gave the same counts as the default of 10, so its
rejected steps are truncation-error rejections, not Newton failures. The
channel's "incomplete set of K couplings" warnings (the 40 three-line inductive systems, whose DQ0 to DQ2 coupling
ngspice takes as zero) are printed once, before the operating point.

Options tried on 30 ns runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each run stops at 30 ns at tt. The clock shift is the mean shift of the
rising slicer clock's edges against the default solver's 30 ns run, with the
largest single edge's in brackets. The last column says whether the option
was kept.

=========================================  ======  ===============  ==========  ===============  ==========
Option                                     CPU s   Accepted,        Newton      Clock shift
                                                   rejected points  iterations  (ps)
=========================================  ======  ===============  ==========  ===============  ==========
Default solver                             436.9   2852, 604        14,866      0                before
``.option klu``                            266.1   2825, 623        14,930      +0.14 (3.8)      see below
KLU, ``method=gear``                       317.5   3482, 797        18,017      +0.42 (5.7)      no
KLU, 50 ps step limit, loop delay 200 ps   270.6   2724, 649        14,487      +0.49 (6.4)      no
KLU, ``itl4=30``                           276.7   2825, 623        14,930      +0.14 (3.8)      no
KLU, ``bypass=1``                          227.9   2831, 600        14,217      -5.0 (8.9)       no
KLU, ``xtrtol=14``                         239.6   2405, 399        12,461      +2.8 (8.9)       no
=========================================  ======  ===============  ==========  ===============  ==========

Gear integration takes more steps than the trapezoidal rule. The 50 ps limit
saves 4 % of the points and no CPU time, and ``itl4`` changes nothing. Device
bypass and a looser truncation tolerance cut 15 % and 10 % of KLU's time
but move both slicer clocks by more than the 1 ps that the sampling error
may move, and bypass also moves the DQ supply's charge by 0.7 %. The saved
vectors were already the 38 that the bench reads.

Whole runs
~~~~~~~~~~

=======================================  ========  ========  ========  ========
Run, CPU s                               tt        ss        ss_cold   ff
=======================================  ========  ========  ========  ========
Default solver, 25 ps step limit         1678                          1951
KLU, 25 ps step limit                    1068      1039      1147      1463
KLU, 15 ps step limit                    1226                          1316
=======================================  ========  ========  ========  ========

The default solver was not rerun at ss and ss_cold. The figures of each
whole run follow, as default solver, KLU with 25 ps and KLU with 15 ps, with
the sign-off run's figures for the default solver at ss and ss_cold.

=====================  ======================  ===============  ===============  ======================
Figure                 tt                      ss               ss_cold          ff
=====================  ======================  ===============  ===============  ======================
Bit errors             0, 0, 0                 0, 0             0, 0             0, 0, 0
Bits compared          144, 144, 144           144, 144         144, 144         138, 138, 138
Sampling error (ps)    -31.5, -31.7, -33.4     -57.0, -56.9     -47.9, -48.2     -78.5, -78.9, -79.0
Eye height (mV)        276.5, 276.6, 275.1     252.3, 251.9     447.3, 447.5     315.1, 318.0, 316.9
Eye width (UI)         0.811, 0.811, 0.811     0.802, 0.802     0.793, 0.793     0.778, 0.779, 0.778
Energy (pJ/bit)        2.865, 2.865, 2.864     2.451, 2.451     2.336, 2.336     3.261, 3.261, 3.260
=====================  ======================  ===============  ===============  ======================

The step limit alone moves the figures by about as much as the solver. KLU
with 15 ps against KLU with 25 ps moves the tt sampling error by 1.7 ps, the
tt strobe delay by 3.8 ps and the ff eye height by 1.1 mV, so 25 ps steps
leave a few picoseconds of truncation error in the strobe path and a few
millivolts on the steep parts of the preamp output. KLU with the 25 ps limit
moves every figure at every corner by less than that, but the ff eye height,
whose lowest bit (139) sits where the preamp output still rises at about
1 mV/ps, by 2.9 mV against 315.1 mV, where no row reads ff. It ran every
corner through without a too small time step.

The lane ran on KLU with the 25 ps limit from then on, until KLU failed at ff
and on the pads' diodes and the step limit proved too long for single edges
(Design failures and fixes). It now runs on the default solver with a 10 ps
limit. Reruns of the lane decks of the ``.ci/run`` of commit 086074c that
way took 2130 (tt), 2095 (ss), 2185 (ss_cold) and 2298 CPU s (ff), with four
to seven other runs on the 8 cores, against 1169 and 1128 CPU s on KLU with
10 ps steps at tt and ss in the reruns of commit 9c012db's decks above.

About three quarters of KLU's time is device evaluation at 4.7 Newton
iterations a time point, so a large further cut needs fewer devices or
simulated nanoseconds rather than another option.
