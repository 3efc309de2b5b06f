Master DLL: design notes
========================

The master DLL locks eight current-starved stages (``master_line``) to one
period of the 800 MHz reference. ``control_dac`` turns a 6-bit code into the
stages' bias, ``phase_detector`` compares the buffered line output with the
buffered reference, and the RTL loop ``dll_loop`` sets the code from the
detector's decisions. The slave line and the deskew lines take a bias of their
own, ``slave_bias``, so the master's DAC carries only the master line and the
detector side.

A replica of a master stage (``replica_stage``, a ``delay_stage`` with a tap's
load) takes the reference and drives both the line's input and the reference
buffer. Exactly eight stages then lie between the two clock buffers' inputs,
and both buffers take a starved stage's edge. A dummy next stage on the line's
output gives the last stage the replica's load. Inside ``detector_side`` the
level shifter sits behind a buffer of its own, and each of the two matched
buffers drives one buffer input and one copy of the detector's clock input, so
their loads are equal too.

Blocks and ports
----------------

===================  ==============================================================  ==========================================
Block                Ports                                                           Function
===================  ==============================================================  ==========================================
``master_dll``       ref code5..code0 early decided vbn vbp vdd vss                  DAC, replica stage, line, dummy next stage, detector side
``replica_stage``    in out vbn vbp vdd vss                                          one ``delay_stage`` with a tap's load and wire
``detector_side``    reference line early decided vdd vss                            two matched clock buffers, the level shifter's buffer, dummies, detector
``phase_detector``   ref fb early decided vdd vss                                    copy of the data slicer clocked by ``fb``
``control_dac``      code5..code0 vbn vbp vdd vss                                    6-bit bias DAC, larger code is faster
``master_line``      ref out vbn vbp vdd vss                                         eight ``delay_stage``
``dll_loop`` (RTL)   clk_word rst_n enable preset preset_code[5:0] pd_early          search, tracking, lock and range flags
                     pd_decided code[5:0] locked range_error
===================  ==============================================================  ==========================================

Code 0 is the least current and the longest delay, code 63 the shortest.
``early`` is high when the line's edge reached the detector before the
reference's, so the line is too short. ``decided`` toggles once for every
resolved decision of the detector.

The detector's sampling core is written out device for device from the data
slicer's, because ``decided`` needs the latch outputs, which the slicer does
not bring out. ``tests/test_detector_copy.py`` (``make test``) fails when a
device's kit model or sizes differ between the two cores.

Loop operation
--------------

After reset, or when ``enable`` rises, the loop sets code 63 and steps 8 codes
at a time towards longer delay. It records each code that the detector calls
early. At the first late decision after an early one it binary-searches between
those two codes, then tracks with a bang-bang integrator of one code. It
updates every six word clocks, 60 ns, so the loop dithers between two codes.

=================  ==========================================================
Output             Meaning
=================  ==========================================================
``code``           the DAC code, 63 while ``enable`` is low and in reset
``locked``         high while the loop tracks
``range_error``    the search reached code 0 without an early-to-late change
=================  ==========================================================

The loop reads the detector only in a window from 30 to 40 ns after each code
step, when the bias has settled to the new code. The model's DAC settles in
12.7 ns (ss_cold) to 18.3 ns (ss) after an 8-code step, and the line still
carries decisions of the code before the step for one line delay and the
detector's resolve time after that, up to 20.4 ns at ss. The window opens
9.6 ns later than that at the slowest corner.

=========================  =====================================================
Time after a code step     Loop
=========================  =====================================================
0 to 30 ns                 activity flag held clear
30 to 40 ns                window open, the first rising toggle sets the flag
40 ns                      flag and ``pd_early`` sampled into two flops each
60 ns                      update reads both and may step the code
=========================  =====================================================

A line that does not toggle gives the detector no clock, and ``early`` then
holds its last value. The loop therefore also watches ``decided``. A flag
clocked by ``pd_decided`` is held clear until the window opens and set by the
next rising toggle. An update that finds it clear reads the detector as silent
and the line as too slow, and ``early`` counts only with the flag set. Codes 0
to about 3 stall the line at tt, and the search treats them as late.

With ``preset`` high when ``enable`` rises, or when ``preset`` rises while
``enable`` is high, the loop loads ``preset_code`` and tracks from there. The
first update comes six word clocks after the load.

``pd_decided`` clocks the activity flag. Give it its own clock definition or a
false path in the flow, because it runs at up to 400 MHz and is asynchronous
to ``clk_word``.

DAC reference and start-up
--------------------------

The reference holds 22 squares of xhigh_po at one lvt gate-source voltage.
An lvt PMOS mirror, 2 um long, copies the current into the unit gate. Its low
gate-source voltage leaves the follower a large drain-source voltage at every
corner. A start-up device pulls the mirror's gate down while ``sense`` is at
0 V and turns off when the reference runs.

The ``dll`` bench
-----------------

The ``dll`` bench runs the master DLL from a supply ramp and a reset at each
corner, with ``dll_loop`` in Icarus through ``d_cosim``. Run it with

    make dll CORNER=ss_cold

or ``signoff sim signoff/levar.toml dll --corner ss_cold``. The deck first runs
``bench/dll_build.sh``, which compiles ``bench/dll_bench.sv`` and
``rtl/dll_loop.sv`` with ``iverilog``. The deck stops with an error when the
build fails or ``iverilog`` is missing.

The supply ramps from 0 to vdd in 50 ns and the reset is released at 150 ns.
``dll_bench`` divides the reference by 8 into the word clock, runs the loop,
and holds code 0 for 8 word clocks once the loop has tracked for 1.02 us. Its
output ``finished`` rises as the hold ends, and the deck stops the transient
there, or at 2.8 us if it never rises. After the transient the deck loads
``dll_reference.cir``, a second circuit that ``dll_build.sh`` writes from the
run's own header (corner, models and cells) with one ``control_dac`` at code 0
on its own supply, and reads the reference's supply sensitivity on operating
points at vdd and at +5 % and -5 %.

===================  ==================================================
Port of dll_bench    Meaning
===================  ==================================================
``ref_clk``          reference clock, from ``ref`` through a bridge
``rst_n_async``      reset, released at 150 ns
``pd_early``         detector's ``early``
``pd_decided``       detector's ``decided`` toggle
``code``             DAC code, the loop's or 0 in the hold
``locked``           the loop's ``locked``
``range_error``      the loop's ``range_error``
``hold_longest``     high through the hold at code 0
``finished``         high from the hold's end
===================  ==================================================

================================  ==========================================================================
Figure                            Definition
================================  ==========================================================================
``lock_ns``                       reset release to ``locked`` rising (row ``dll_lock_time``, at most 1500 ns)
``lock_code``                     the code 5 ns after lock
``dither_span_codes``             highest minus lowest code in the microsecond after lock, plus one
``follower_headroom_mv``          ``top`` over ``sense`` in the DAC, averaged over that microsecond
``startup_gate_mv``               the start-up device's gate over that microsecond
``reference_start_ns``            time from the ramp's start until ``sense`` is within 10 % of its value
``reference_change_*_pct``        change of the reference current for +5 % and -5 % of vdd
``delay_min_ps``                  line delay at code 63, before the reset release
``longest_code_toggles``          1 when the line still toggles at code 0
``delay_max_ps``                  line delay at code 0, printed only when it toggles
``range_error_seen``              1 when ``range_error`` rose during the run
``master_minus_period_ps``        line delay less T, averaged over 17 updates after lock (the lock point)
``master_minus_period_low_ps``    the shortest of those 17, less T
``master_minus_period_high_ps``   the longest of those 17, less T
``tap_ps``                        the average line delay over eight, one tap
``buffer_reference_ps``           reference buffer, replica output to its rising output, averaged
``buffer_line_ps``                line buffer, line output to its rising output, averaged
``buffer_difference_ps``          line buffer less reference buffer, the update furthest from zero
``shift_buffer_ps``               the level shifter's own buffer, averaged
================================  ==========================================================================

The timing figures are read at each of the 17 updates in the microsecond after
lock, on the edge that leaves the replica 30 ns after the update, and each
buffer on its rising output, the edge that the detector reads. The deck prints each update's code
and delays on a line of its own. The deck carries no bias load beside
``master_dll``'s own, since the slave and deskew lines take ``slave_bias``.

Each delay is one trig and targ measure, whose result keeps seven digits of
the delay itself. A ``when`` measure keeps seven digits of its absolute time,
which is 1 ps after 1 us. Each search starts 300 ps before its edge, because
a measure misses a crossing inside the time step that holds its start.

The transient runs on KLU and saves only the nodes that the measures read.
Its operating point is at a supply of 0 V and needs no gmin stepping. The
word clock stays inside ``dll_bench``, since a bridge to an analog node would
set two time points every 5 ns for nothing.

Window after lock
~~~~~~~~~~~~~~~~~

The run keeps the whole microsecond after lock, which sets most of its
length. The design review's test for the dither reads the code span over
1 us past lock, and the span and the master's extremes are set by rare
updates. In the ff run of commit ba13a3b the code reached 3 once, at the 6th
of 25 updates, and that update alone gave the span of 4 and the longest
master delay (T + 54.8 ps). The reset release at 150 ns also stays. The
code-63 delay is read at 120 ns, after the reference has started (at most
58 ns), and the lock time counts from the release, so a shorter lead-in
would change the conditions that the row's figure is read under, for under
6 % of the run.

Results
-------

Every figure below is from the schematic, one run of
``signoff sim signoff/levar.toml dll --corner X`` at each corner, with the
loop RTL in Icarus. The ss and ss_cold runs are of commit 893e09b. The tt
run is of commit 9658c36, which has the netlist and options of 893e09b, and
its master and buffer figures are taken from the crossings that its log
prints, at the ``when`` measures' resolution, because that commit's delay
measures missed their edges. The ff run had the same netlist and options with
the measures of ba13a3b, so its ``shift_buffer_ps`` is that deck's broken
figure. CPU seconds are the run's user time under ``/usr/bin/time``, one run
at a time while 5 to 7 of the machine's 8 cores ran other work.

==================================  ==========  ==========  ==========  ==========
Figure                              tt          ss          ss_cold     ff
==================================  ==========  ==========  ==========  ==========
``lock_ns`` (at most 1500)          463.9       383.9       343.9       503.9
``lock_code``                       14          26          32          6
codes over the 25 updates           13, 14      26, 27      29 to 32    4 to 6
``dither_span_codes``               2           2           4           3
``master_minus_period_ps``          +28.9       +41.1       +17.7       +10.8
``master_minus_period_low_ps``      +18.0       +33.6       -1.1        -15.0
``master_minus_period_high_ps``     +42.0       +47.1       +32.3       +34.0
``tap_ps``                          159.9       161.4       158.5       157.6
``buffer_reference_ps``             145.5       178.4       161.1       107.5
``buffer_line_ps``                  145.8       177.5       167.6       107.4
``buffer_difference_ps``            +2.0        -2.1        +9.5        -2.0
``shift_buffer_ps``                 72.0        93.0        85.7        broken
``follower_headroom_mv``            534.9       525.9       231.4       562.1
``startup_gate_mv``                 35.5        33.4        27.1        37.6
``reference_start_ns``              52.5        55.8        57.7        49.5
``reference_change_high_pct``       +0.090      +0.119      +0.158      +0.072
``reference_change_low_pct``        -0.125      -0.184      -0.340      -0.093
``delay_min_ps`` (code 63)          874.9       1186.2      1123.6      655.9
``delay_max_ps`` (code 0)           stalls      stalls      stalls      stalls
``range_error_seen``                0           0           0           0
CPU seconds                         530         486         559         931
==================================  ==========  ==========  ==========  ==========

The same runs of ba13a3b, the deck before KLU, gave:

==================================  ==========  ==========  ==========
Figure                              tt          ss_cold     ff
==================================  ==========  ==========  ==========
``lock_ns`` (at most 1500)          463.9       383.9       503.9
``lock_code``                       14          30          6
codes over the 25 updates           13, 14      29 to 31    3 to 6
``dither_span_codes``               2           3           4
``master_minus_period_ps``          +28.0       +23.5       +9.6
``master_minus_period_low_ps``      +17.0       +7.1        -19.0
``master_minus_period_high_ps``     +39.6       +31.4       +54.8
``tap_ps``                          159.7       159.2       157.4
``buffer_reference_ps``             145.1       163.8       107.4
``buffer_line_ps``                  145.3       168.1       107.6
``buffer_difference_ps``            -2.8        +10.0       -2.0
``shift_buffer_ps``                 73.8        88.1        broken
``follower_headroom_mv``            534.9       231.4       562.1
``startup_gate_mv``                 35.5        27.1        37.6
``reference_start_ns``              52.5        57.7        49.5
``reference_change_high_pct``       +0.090      +0.158      +0.072
``reference_change_low_pct``        -0.125      -0.340      -0.093
``delay_min_ps`` (code 63)          874.8       1122.9      655.3
``delay_max_ps`` (code 0)           stalls      stalls      stalls
``range_error_seen``                0           0           0
CPU seconds                         538         578         1138
==================================  ==========  ==========  ==========

The lock time and code, the reference's figures and the follower kept their
values at tt and ff, and the loop took the same codes at tt.
``reference_start_ns`` moved by 1.5 ps at tt, on a 50 ns ramp. The figures
that moved by more than their resolution follow.

* At ss_cold the search ended one update sooner and two codes higher, at
  343.9 ns and code 32 against 383.9 ns and code 30, and the tracking then
  took 29 to 32, a span of 4 against 3. The buffers differed by up to
  9.5 ps against 10.0 ps, and ``delay_min_ps`` read 1123.6 against
  1122.9 ps. A search decision near the flip turns on less than a
  picosecond, so the solver's rounding can change it. Neither run is the
  wrong one. The later lock, 383.9 ns, is the worst seen, and both meet the
  1500 ns row and the plan's 500 ns.

* At ff the code no longer reached 3 in the microsecond after lock, so the
  span fell from 4 to 3 and the longest master delay from T + 54.8 ps to
  T + 34.0 ps. The bang-bang loop sits on the detector's flip, where a
  decision turns on less than a picosecond, so the solver's rounding sends
  it along another path. Neither run is the wrong one. The span is the
  largest that a run meets, and 4 at ff stands as the worst seen.
* At tt the master's delay at one code spread over 1284 to 1292 ps from
  update to update, against 1288.0 to 1289.6 ps before, when the word
  clock's bridge set the same time points every update. The extremes over
  25 updates moved with it (T + 42.0 ps against T + 39.6 ps). Both runs
  carry the 50 ps step's error, and a run with a finer step would decide.
* ``delay_min_ps`` at ff read 655.9 ps against 655.3 ps, again within the
  step's error.

``shift_buffer_ps`` before this deck read its edge wrongly at ff (Design
failures), so its ff figures of 24.3 and 87.0 ps are not the buffer's. At
tt, ss and ss_cold it moved by 0.2 to 2.4 ps. At ss, against the run of
ba2f834 (the same deck as ba13a3b), the lock and the codes stayed, and the
master's figures moved by 0.5 to 0.8 ps.

Results of commit ba2f834
~~~~~~~~~~~~~~~~~~~~~~~~~

These figures are from one run of
``signoff sim signoff/levar.toml dll --corner X`` at each corner on commit
ba2f834, with the loop RTL in Icarus. The deck and the master's netlist were
those of ba13a3b, and that commit's runs at tt and ff repeated every figure.
CPU seconds are the run's user time while other work shared the machine's
eight cores.

==================================  ==========  ==========  ==========  ==========
Figure                              tt          ss          ss_cold     ff
==================================  ==========  ==========  ==========  ==========
``lock_ns`` (at most 1500)          463.9       383.9       383.9       503.9
``lock_code``                       14          26          30          6
codes over the 25 updates           13, 14      26, 27      29 to 31    3 to 6
``dither_span_codes``               2           2           3           4
``master_minus_period_ps``          +28.0       +40.3       +23.5       +9.6
``master_minus_period_low_ps``      +17.0       +33.0       +7.1        -19.0
``master_minus_period_high_ps``     +39.6       +46.6       +31.4       +54.8
``tap_ps``                          159.7       161.3       159.2       157.4
``buffer_reference_ps``             145.1       178.3       163.8       107.4
``buffer_line_ps``                  145.3       177.5       168.1       107.6
``buffer_difference_ps``            -2.8        -2.2        +10.0       -2.0
``shift_buffer_ps``                 73.8        92.8        88.1        24.3
``follower_headroom_mv``            534.9       525.9       231.4       562.1
``startup_gate_mv``                 35.5        33.4        27.1        37.6
``reference_start_ns``              52.5        55.8        57.7        49.5
``reference_change_high_pct``       +0.090      +0.119      +0.158      +0.072
``reference_change_low_pct``        -0.125      -0.184      -0.340      -0.093
``delay_min_ps`` (code 63)          874.8       1186.4      1122.9      655.3
``delay_max_ps`` (code 0)           stalls      stalls      stalls      stalls
``range_error_seen``                0           0           0           0
CPU seconds                         696         635         685         1322
==================================  ==========  ==========  ==========  ==========

The loop locks inside the 1500 ns row at every corner, and inside the 500 ns
budget at all but ff (503.9 ns). With the replica stage the master locks
above T, by the level shifter's own buffer less the detector's aperture:
28.0 ps at tt, 40.3 ps at ss, 23.5 ps at ss_cold and 9.6 ps at ff, averaged
over the dither. A tap is 157.4 to 161.3 ps against T/8 = 156.25 ps, so two
taps are 314.9 to 322.6 ps against 312.5 ps.

At tt, ss and ff the two buffers stay within 2.8 ps of each other at every
update. At ss_cold they stay within 2 ps at code 29 but differ by -1.0 to
+10.0 ps at code 30 and +4.0 to +7.2 ps at code 31, 4.3 ps on average,
against the plan's 5 ps. At code 30 the reference buffer's delay moves from
160.0 to 166.0 ps from update to update, while at code 29 it stays within
0.1 ps. A fixed-code run of ``master_dll`` alone, on the kit's ss models at
-40 C and 1.71 V (a line about 90 ps shorter than the bench's at the same
code, so not the sign-off corner), gave 4.7 ps between the buffers at codes
30 and 31 with a 10 ps time step, and 8.7 ps at code 30 with the bench's
50 ps step. So part of the spread is the bench's time step, and about 5 ps is
the circuit's. In that run the replica's output edge (20 to 80 %) was 9 ps
faster than the line's last stage's. A second replica stage in front of the
first, tried in the same fixed-code run and not kept, gave the first a
starved input edge but left its output edge 8.5 ps faster and the buffers
6.6 ps apart, so the reference's fast edge is not the cause. The cause was
not found in the time this work had.

At ss_cold the code took 29, 30 and 31 (two visits to 31 in 25 updates), a
span of 3 codes against 4 before the replica stage. At ff it took 3 to 6, a
span of 4 against 2 before, and the line now stalls at code 0 at ff, 3 codes
below the lowest code the loop visited. At tt and ss it alternated between
two codes at every update. The ff run took 22 CPU minutes against 10.4 to 14.8
before the replica stage, which was not looked into.

Before the replica stage
~~~~~~~~~~~~~~~~~~~~~~~~

The same bench on the circuit without the replica stage, with the bias load
of the slave and deskew lines, gave:

==============================  =========  =========  =========  =========
Figure                          tt         ss         ss_cold    ff
==============================  =========  =========  =========  =========
``lock_ns`` (at most 1500)      423.9      343.9      343.9      463.9
``lock_code``                   18         36         38         8
``dither_span_codes``           2          2          4          2
``follower_headroom_mv``        534.9      525.9      231.4      562.1
``startup_gate_mv``             35.5       33.4       27.1       37.6
``reference_start_ns``          52.5       55.8       57.8       49.5
``reference_change_high_pct``   +0.090     +0.119     +0.158     +0.072
``reference_change_low_pct``    -0.126     -0.184     -0.340     -0.093
``delay_min_ps`` (code 63)      833.5      1178.3     1075.1     622.8
``delay_max_ps`` (code 0)       stalls     stalls     stalls     1452
``range_error_seen``            0          0          0          0
CPU seconds                     612        512        694        625
==============================  =========  =========  =========  =========

The loop locks at every corner inside the 500 ns budget. The shortest
delay stays below T at ss (1178 ps) and the longest passes T at ff (1452 ps),
the two conditions of the step-up search. At tt, ss and ss_cold the line
stalls at code 0, which the loop reads as too slow.

At tt, ss and ff the code alternates between two codes at every update
through the whole microsecond (tt 18 and 19, ss 36 and 35, ff 8 and 7, from
the codes that the deck lists after lock). At ss_cold the codes spanned 36 to
39 in that microsecond, against at most 2. The code list of the sign-off run
of commit 16e525b (``signoff run signoff/levar.toml``, schematic) shows that
the span comes from the tracking, not from the first updates after the
search: the code reads 38, 39, 38, 37 in the first four updates and 38, 37,
36 in the last three, with 37 to 39 between.

The bench took 8.5 to 11.6 CPU minutes a corner against the 5 budgeted. Its
one microsecond of tracking sets the simulated time, and its 163 MOSFETs
cost 0.28 to 0.39 CPU seconds a simulated nanosecond.

With the high_po level shifter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures are from the schematic, one run at each corner on the commit
that brought the high_po level shifter, with the loop RTL in Icarus. The
four locked corners ran as ``signoff sim signoff/levar.toml dll --corner X``
and ff at 1.89 V and -40 C with res and cap high as ``signoff sim
bench/sweeps.toml dll --corner ff_rc_high``. CPU seconds are the run's user
time under ``/usr/bin/time``, three runs at a time while other work shared
the machine's eight cores.

==================================  ========  ========  ========  ========  ============
Figure                              tt        ss        ss_cold   ff        ff_rc_high
==================================  ========  ========  ========  ========  ============
``lock_ns`` (at most 1500)          683.9     563.9     563.9     743.9     623.9
``lock_code``                       14        26        30        4         18
codes over the 17 updates           13, 14    26 to 28  29 to 31  4 to 6    15 to 18
``dither_span_codes``               2         3         3         3         4
``master_minus_period_ps``          +28.2     +33.7     +22.0     +10.3     +13.5
``master_minus_period_low_ps``      +17.9     +24.1     +8.9      -11.6     -20.9
``master_minus_period_high_ps``     +39.8     +47.2     +33.3     +35.3     +33.6
``tap_ps``                          159.8     160.5     159.0     157.5     157.9
``buffer_reference_ps``             146.0     177.5     161.4     107.7     107.4
``buffer_line_ps``                  145.8     177.6     167.9     107.5     107.5
``buffer_difference_ps``            -3.0      -2.1      +9.9      -2.2      +1.5
``shift_buffer_ps``                 73.3      93.1      87.2      52.6      56.1
``delay_min_ps`` (code 63)          874.9     1186.2    1123.0    656.2     798.9
``range_error_seen``                0         0         0         0         0
CPU seconds                         126       108       119       243       226
==================================  ========  ========  ========  ========  ============

At the four locked corners the lock times and code spans are those of the
.ci/run of 5154e9f (``dll_lock_budget`` on the open list, and spans that the
10 ps step below brought to two codes), and at tt the master sits where the ba13a3b run put it (T + 28.0 ps).
At ff with res and cap high the runaway is gone, but the code took 15 to 18,
a span of 4 codes against 2 to 3, and T - 20.9 to T + 33.6 ps. The search
ended at code 18 and the tracking came down to 15 and 16 over five updates,
visiting 17 and 18 twice on the way, and again 17 at the eleventh update.
The decisions at 17 and 18 went both ways because of the bench's 50 ps time
step (Dither and stall edge at the crossed corners, below).

The other crossed corners of the sweeps note ran the same way, as
``signoff sim bench/sweeps.toml dll --corner X``. Beside each figure is the
crossed-corner sweep's run on the xhigh_po divider.

==================  ============  =====  ===================  ==========  ==========  =======
Corner              ``lock_ns``   Code   Codes after lock     Master      Buffers     CPU s
                                         (xhigh_po)           less T      (ps)
                                                              (ps)
==================  ============  =====  ===================  ==========  ==========  =======
``sf``              623.9         18     15 to 18 (15 to 17)  +13.1       +5.1        128
``fs``              683.9         12     12 to 14 (12 to 14)  +22.2       -4.7        128
``ff_hot_low``      683.9         10     9, 10 (8 to 10)      +19.1       -3.6        120
``ss_cold_high``    623.9         20     20 to 22 (20 to 22)  +34.0       +4.7        136
``ss_rc_low``       683.9         12     12, 13 (12, 13)      +40.0       -2.1        116
==================  ============  =====  ===================  ==========  ==========  =======

Every lock time equals the xhigh_po run's. At ``sf`` the code took 15 to 18, a
span of 4, as at ``ff_rc_high``, with the search ending at 18 and the tracking
coming down to 15 and 16 over nine updates. The ``master`` bench at ``sf``,
``ff_hot_low`` and ``ff_rc_high`` gave the xhigh_po divider's locks again,
codes 17, 10 and 16 at T + 0.1, T - 2.1 and T + 4.3 ps (179, 175 and 222 CPU
s).

A first high_po level shifter of 6, 2 and 10 units of 17.5 kohm on the
sample side locked one code longer at tt (above). At ff with res and cap
high it locked at code 10, the lowest code that still toggles there, and
dithered on 9 and 10 at T - 29.9 ps with the buffers 24.3 ps apart. The
``master`` bench at that corner, on the xhigh_po divider, finds codes 0 to 9
stalled and code 10 at 1239.4 ps, shorter than code 16's 1254.3 ps, so the
line's delay there falls again toward the stall and the detector reads code
10 early. The step-up search then has a second early-to-late change at the
stall's edge, and the lock at code 10 suggests that the search ended there
after a stalled code, though the bench does not print the search's codes.
The same shape is in the ``master`` bench at sf and at ss,
1.89 V, -40 C (codes 0 to 9 and 0 to 10 stalled). The kept divider's run
searched past it. A preset into that region locks there (Dither and stall
edge at the crossed corners, below).

Dither and stall edge at the crossed corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These runs look into the two findings of the high_po level shifter at the
crossed corners, the four codes after lock at ``sf`` and ``ff_rc_high`` and
the line's fall toward its stall. Every figure is from the schematic of commit
f188c7d. The ``dll`` bench ran as ``signoff sim bench/sweeps.toml dll
--corner ff_rc_high``. The other runs are scratch decks, run with ngspice on
that run's header (corner files, ``.temp`` and supply) and on the same
netlists. At ``sf`` and ``ss_cold_high`` the header was written from the
sweeps note's corner table, and the ``sf`` run of the ``dll`` bench on it
gave the sweep's headroom again (455.6 mV against 456 mV). CPU seconds are
user time while five to seven runs of other work shared the machine's eight
cores, so the same deck took 4.7 times the CPU seconds of the sweeps note's
``dll`` run at ``ff_rc_high`` (1067 against 226).

Decisions against the master's delay
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A fixed-code deck runs the DAC, the replica stage, the master line, the
dummy next stage and the detector side of ``master_dll`` for 7 ns at each
code from an operating point, with a 10 ps longest step. Lead is the line
buffer's rising output before the shifted reference's, at half the supply.
Live codes are those at which ``decided`` rose in the last 4 ns. A code at
which it did not is silent, and the loop reads it as late.

======  ===============================  ===============================  ===============================
Code    ``ff_rc_high``                   ``sf``                           ``ss_cold_high``
        delay (ps), lead (ps), reads     delay (ps), lead (ps), reads     delay (ps), lead (ps), reads
======  ===============================  ===============================  ===============================
7       stalls                           stalls                           stalls
8       1137.3, no detector clock        1124.1, no detector clock        1187.7, no detector clock
9       1204.8, 103.0, silent            1191.4, 234.2, silent            1263.8, no detector clock
10      1248.7, 52.6, early              1231.8, 97.8, silent             1305.7, 45.7, silent
11      1274.7, 26.4, late               1259.5, 56.0, early              1333.0, -7.8, late
12      1287.9, 13.4, late               1275.5, 38.5, late               1352.8, -32.8, late
13      1289.2, 10.7, late               1281.5, 31.9, late               1363.0, -45.7, late
14      1282.5, 16.3, late               1279.8, 32.7, late               1363.9, -48.7, late
15      1271.2, 27.2, late               1273.2, 37.6, late               1357.8, -43.3, late
16      1257.0, 38.5, early              1263.5, 45.8, late               1347.2, -33.7, late
17      1241.2, 54.8, early              1252.0, 56.0, early              1334.1, -20.8, late
18      1225.0, 71.6, early              1239.4, 69.3, early              1319.5, -6.3, late
21      1175.2, 121.4, early             1199.1, 110.9, early             1272.4, 39.1, late
22      1158.9, 137.6, early             1185.6, 124.5, early             1256.5, 53.4, early
CPU s   106 (codes 6 to 22)              53 (codes 6 to 24)               71 (codes 6 to 24)
======  ===============================  ===============================  ===============================

The detector flips where the line leads the shifted reference by 27.5 to
38.5 ps at ``ff_rc_high``, 45.8 to 56.0 ps at ``sf`` and 39.1 to 53.4 ps at
``ss_cold_high``. Near the lock one code is 14 to 16 ps of master delay.

Cause of the four-code dither
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The ``dll`` bench's run at ``ff_rc_high`` repeated the sweep's figures. The
search ended at code 18, the tracking reached 15 and 16 after five updates
and returned to 17 at the twelfth.

A code-sequence deck holds the circuit of the fixed-code deck at the codes of
that search and tracking, 60 ns each, with no loop. The table gives each
code's window, 30 to 40 ns after its step, where the loop reads the detector.
With the ``dll`` bench's 50 ps longest step the deck first held codes 23 and
15, as the search did.

==========  ===============================================  ===============================================
Code        10 ps longest step                               50 ps longest step, as the ``dll`` bench
            master (ps), lead (ps), early of 8 decisions     master (ps), lead (ps), early of 8 decisions
==========  ===============================================  ===============================================
19          1209.6, 87.4, 8                                  1215.5 to 1217.6, 79.5 to 82.1, 8
17          1242.7 to 1243.5, 52.9 to 53.7, 8                1246.6 to 1254.5, 41.8 to 61.6, 3
18          1225.2 to 1225.6, 71.7 to 72.1, 8                1230.2 to 1233.8, 63.9 to 72.3, 8
17          1242.3 to 1242.6, 53.8 to 54.1, 8                1247.2 to 1254.2, 40.8 to 62.4, 7
16          1257.6 to 1257.9, 38.0 to 38.3, 8                1258.3 to 1270.1, 36.1 to 48.5, 7
15          1271.0 to 1271.2, 27.4 to 27.6, 0                1269.9 to 1285.0, 15.5 to 27.9, 1
CPU s       255 for 360 ns                                   279 for 480 ns
==========  ===============================================  ===============================================

With 50 ps steps the master's delay at one code moves by up to 15 ps and the
lead by up to 22 ps from one decision to the next, against one code's 16 ps,
and code 17 read late for 11 reference cycles in a row. With 10 ps steps they
stay within 1 ps and every code reads one way. The ``dll`` bench's own
measure of the level shifter's buffer ran from 46.7 to 60.2 ps over the 17
updates, against 46.9 to 49.8 ps in the fixed-code deck. The four codes are
therefore the bench's time step, not the circuit. With 10 ps steps the loop
would dither on 15 and 16 at ``ff_rc_high``, whose flip lies between code
15's lead of 27.6 ps and code 16's of 38.0 ps. The other causes were
measured and are small.

* The DAC, after the 8-code step from 23 to 15, still sat 1.5 mV high on
  ``vbp`` at 30 ns, 0.4 of a code, and after the 2-code step from 19 to 17
  0.3 mV, under 0.1 of a code. A 1-code step to longer delay reads late for
  about 11 ns and settles well before the window opens.
* The two clock buffers differ by at most 1.5 ps at every update.
* The detector's flip lies within a code's 16 ps, and no decision went
  against its side in the 10 ps deck.

The ``dll`` bench itself, with only its longest step changed to 10 ps in a
scratch copy of the run's deck, confirms it. At ``ff_rc_high`` its search
read code 17 early and stepped 23, 15, 19, 17, 16 into tracking at code 16,
where the 50 ps run had read 17 late and ended at 18. At ``sf`` it stepped
23, 15, 19, 17, 16 and tracked on 16 and 17.

==================================  ===============  ===============  ===============  ===============
Figure                              ``ff_rc_high``   ``ff_rc_high``   ``sf``           ``sf``
                                    50 ps step       10 ps step       50 ps step       10 ps step
==================================  ===============  ===============  ===============  ===============
``lock_ns`` (at most 1500)          623.9            623.9            623.9            623.9
``lock_code``                       18               16               18               16
codes over the 17 updates           15 to 18         15, 16           15 to 18         16, 17
``dither_span_codes``               4                2                4                2
``master_minus_period_ps``          +13.5            +13.5            +13.1            +7.9
``master_minus_period_low_ps``      -20.9            +6.7             -5.6             +1.5
``master_minus_period_high_ps``     +33.6            +21.1            +30.2            +13.6
``buffer_difference_ps``            +1.5             +1.2             +5.1             +1.8
``shift_buffer_ps``                 56.1             48.2             not given        60.6
``follower_headroom_mv``            620.7            620.7            456              455.6
``delay_min_ps`` (code 63)          798.9            797.4            not given        922.3
CPU s                               1067             832              128              805
==================================  ===============  ===============  ===============  ===============

The ``sf`` 50 ps column is the run in the section above, of the commit that
brought the high_po level shifter, with its lowest and highest master delay
from the open list and its headroom from the sweeps note. At 10 ps the code
alternates between two codes at every update at both corners, and the lock
time and the headroom keep their values. The 10 ps run took fewer CPU
seconds than the 50 ps one at ``ff_rc_high``, but the two ran under
different loads, so the code-sequence deck's 22 % is the better measure of
the cost.

The mend is the bench's longest step, not a circuit, so no circuit was
changed. A 10 ps step costs 0.71 CPU seconds per simulated nanosecond in the
code-sequence deck against 0.58 at 50 ps, 22 % more. The bench now takes
it (commit 355c459), and ran at the ten corners on commit 983d8cc
(``signoff sim CONFIG dll --corner X`` with ``bench/blocks.toml`` or
``bench/sweeps.toml``, schematic), with eleven other runs sharing the 8
cores, so its CPU seconds are about three times a quiet run's.

=================  =====  ====  ============  ================  ========  ========  =====
Corner             Lock   Code  Codes after   Master less T     Buffers   Headroom  CPU s
                   (ns)         lock          (ps)              (ps)      (mV)
=================  =====  ====  ============  ================  ========  ========  =====
tt                 683.9  14    14, 15        -0.1 to +18.2     +0.2      534.9     741
ss                 563.9  28    27, 28        +18.2 to +31.1    -1.0      525.9     907
ss_cold            563.9  30    30, 31        +5.8 to +17.8     +4.8      231.4     925
ff                 743.9  4     4, 5          +4.1 to +23.1     +1.1      562.1     1023
``sf``             623.9  16    16, 17        +1.5 to +13.6     +1.8      455.6     711
``fs``             683.9  12    12, 13        +11.8 to +34.5    -0.9      613.3     938
``ff_hot_low``     683.9  10    9, 10         +0.9 to +25.1     -2.2      669.3     946
``ss_cold_high``   623.9  22    21, 22        +6.9 to +24.3     +3.0      409.5     941
``ff_rc_high``     623.9  16    15, 16        +6.7 to +21.1     +1.2      620.7     721
``ss_rc_low``      683.9  14    13, 14        +11.1 to +26.9    -0.9      449.9     908
=================  =====  ====  ============  ================  ========  ========  =====

The code takes two codes in the 17 updates after lock at every corner, and
every lock time equals the 50 ps runs'. The buffers' gap at ss_cold fell
from 9.9 ps to 4.8 ps, inside the plan's 5 ps, so that gap too was the step.

Lock at the stall's edge
^^^^^^^^^^^^^^^^^^^^^^^^

Near the stall the line's low phase shrinks from stage to stage. At
``ff_rc_high`` the output's high time grows from 669.5 ps at code 21 to
887.5 ps at code 10 and 1082.7 ps at code 8. The rising edge then arrives
early, so the delay falls from 1289.2 ps at code 13 to 1248.7 ps at code 10.
Below that the detector's latch still falls, but ``decided`` no longer
toggles, so the loop reads the code as silent, as late. At ``ff_rc_high``
code 10 reads early above the silent code 9, and at ``sf`` code 11 above the
silent code 10. That is the second early-to-late change. At
``ss_cold_high`` code 10 is already silent and 11 reads late, so the fixed-code
deck shows no second change there.

From reset the step-up search reads code 15 late at all three corners, and
searches only between 23 and 15, so it never reaches the stall's edge. At
``ff_rc_high`` and ``sf`` code 15 lies within one code of the flip. If it
read early, the search would step to the stalled code 7 and try code 11,
which reads early at ``sf``.

A point between the sweeps' corners reaches it from reset. A scratch run
meant for ``sf`` kept the deck's closing supply parameter of 1.89 V, so it
ran ``sf`` at 1.89 V and 27 C, inside the specification's ranges but not one
of the sweeps' corners (``dll`` bench, 10 ps step, 648 CPU s). Its search read
code 15 early, the stalled code 7 late, 11 late, 13 and 12 early, and it
tracked on 11 and 12 from 683.9 ns, with the master at 1194.8 and 1227.4 ps,
T - 55.3 to T - 22.6 ps. The fixed-code deck at that point (codes 8 to 16,
35 CPU s) shows why. The delay peaks at code 14 at 1250.3 ps, every live code
reads early, and codes 10 and 11 are silent, so the line never reaches the
detector's flip and the only early-to-late change is the stall's edge. The
loop reports a lock there and no ``range_error``.

A preset reaches it at the sweeps' corners. The ``dll`` bench with
``preset_code`` at 10 (scratch copy of ``dll_bench``, ``ff_rc_high``, 50 ps step, 700 ns, 458 CPU s) went to
11 at the first update, 60 ns after the preset, and then held 10 and 9 from
294.8 ns on. Code 10 read early in every window with the master at 1237.8 to
1257.3 ps, and code 9 at 1178.3 to 1196.6 ps gave no rising ``decided`` in
any window. The loop tracked there, 5 to 7 codes below its lock, with the
master up to 71.7 ps short of T.

No mend was made or tried, so no attempt is recorded. The circuits do not
offer one within this work.

* The line's pulses shrink once a stage passes about 160 ps at these
  corners (the delay's peak over eight stages), against T/8 = 156.25 ps, so
  the lock sits 2 to 4 codes above the peak at ``ff_rc_high`` and ``sf``, and
  at ``sf`` at 1.89 V the peak falls short of the flip. A line of more, shorter stages would lock
  further from the stall. That changes the master, the slave taps and every
  bench that holds them, and was not tried.
* The base current cannot grow to keep the stall below code 0, because at
  ff the lock is at codes 4 to 6 with the stall at code 0.
* The detector's sampling core is a copy of the data slicer's, and a change
  to its reset would change the slicer.

Part of the mend belongs in ``dll_loop``, which this work did not change. A
silent update in tracking should end the lock and restart the step-up search
from code 63, and a search whose last late code was silent should raise
``range_error`` rather than lock. In the preset run that would restart the
search, which locked on 15 and 16 from reset at that corner. At ``sf`` at 1.89 V it raises
``range_error`` in place of a false lock, which the line's range then has to
remove. A line that toggles gives a rising ``decided`` in every window, so
neither change moves a lock on a live code.

The ``master`` bench
--------------------

The ``master`` bench sweeps the master line over every code on the DAC, with
the replica stage, the dummy next stage and the detector side of
``master_dll``, then sweeps the slave's taps at the lock. Run it with
``signoff sim bench/blocks.toml master --corner tt``. It reads the detector's
last decision of each code's 7 ns run, and takes as the lock the lowest early
code above the highest late one, where the loop's step-up search stops. Late
codes above the first early one are skipped, as the search skips them. A code
whose line does not toggle counts as late, as the loop reads a silent
detector. The bench prints ``lock_found`` (0 when every code is late, or every
code below the first early one is early), ``lock_code``, ``lock_delay_ps`` and
``lock_minus_period_ps``, and beside them the code nearest T,
``nearest_period_code``, which biased the bench before. The bench stops with
an error when the detector's ``sample`` node leaves the supply in a code's
run, the mark of a false operating point (Design failures).

At tt the bench found the lock at code 15, 1247.8 ps (T less 2.2 ps), which is
also the code nearest T, and 6 stalled codes (schematic, commit e8282b6,
17.7 CPU minutes while other work shared the machine). The ``dll`` bench
dithers over codes 13 and 14 at tt and the training's detector deck flips at
code 14, so the bench's single decision per code, read at the end of a run
from rest, sits one code above the loop's lock. The detector's decision 10 ps
from its flip resolves slowly, and that was not looked into further.

With the high_po level shifter the bench gives the figures below (schematic,
one run a corner of ``signoff sim bench/blocks.toml master --corner X`` or,
at the crossed corners of the sweeps note, ``signoff sim bench/sweeps.toml
master --corner X``, CPU seconds as in the ``dll`` table above). On the
xhigh_po divider the crossed-corner sweep printed ``lock_found = 0`` and
``lock_code = 63`` at ``fs`` and ``ss_rc_low`` and the lock at code 62,
T - 379.2 ps, at ``ss_cold_high``, from false operating points (Design
failures). The ``dll`` bench's sweep run at ``ss_cold_high`` locked at
code 20, two codes below the bench's lock there. The ff row is from the bench
that skips the late codes above the first early one (Design failures), and
the other rows from the bench before that change. Code 63 read early at each
of them, so the skip moves none of their figures.

=================  =========  ===========  ============  =============  =======
Corner             Lock code  Lock less T  Code nearest  Stalled codes  CPU s
                              (ps)         T
=================  =========  ===========  ============  =============  =======
tt                 15         -2.2         15            6              173
ss                 28         +17.0        30            12             169
ss_cold            31         +4.4         31            12             178
ff                 5          +1.7         5             1              219
``fs``             13         +9.2         13            2              167
``ss_rc_low``      14         +9.6         15            2              165
``ss_cold_high``   22         +4.9         22            11             178
=================  =========  ===========  ============  =============  =======

Cost
----

The plan allows 5 CPU minutes a corner. These runs measured where the time
goes, each 400 ns of the tt deck of the sign-off run of commit 16e525b, run
alone with ngspice and ``rusage all``, while other work shared the machine.

=========================================  =======  ===============  ==========
Variant (400 ns at tt)                     CPU s    Accepted points  Iterations
=========================================  =======  ===============  ==========
as the bench stood                         121.9    13590            71507
loop and bridges replaced by code 18       112.6    13505            65506
second DAC left out                        105.1    13585            71527
longest step 100 ps in place of 50 ps      119.6    12311            72252
reference clock without breakpoints        116.2    8901             56283
=========================================  =======  ===============  ==========

Matrix loading took 94.5 s of the 121.9. The ``d_cosim`` bridge costs about
8 % and the second DAC, 26 transistors of 169, about 14 %. A longer step limit
saves little, since the line's edges fill every period. The reference's four
pulse corners a period each restart the time step, and a tanh-shaped clock of
the same 40 ps edges took a third fewer points, but in a whole run at tt it
let the code wander from 17 to 20 in the microsecond after lock, against 18
and 19, so it was dropped. The record after lock is the row's microsecond
and the 80 ns hold, and the run went on 86 to 206 ns after the hold, 5 to 11 %
of its 1.8 us (ff and ss, sign-off run).

Two changes were kept. The run stops when ``finished`` rises, which drops
the tail after the hold, and the second DAC moved into its own circuit after
the transient. The table gives CPU seconds a corner from ``signoff sim
signoff/levar.toml dll --corner X -j 2`` with a sampler of each run's process
every second, against the sign-off run's runs (Results).

=========  ===========================  =====================  =====================
Corner     Sign-off run, 16e525b (s)    Stop at the hold (s)   Both changes (s)
=========  ===========================  =====================  =====================
tt         636                          662                    620
ss         558                          532                    571
ss_cold    594                          not run                544
ff         750                          not run                889
=========  ===========================  =====================  =====================

The sign-off column is that run's ``tools/cpu_sample.py`` figure, with all 8
cores busy. The other runs shared the machine with other work's lane runs,
and their CPU seconds moved with its load by more than these changes save,
so the 400 ns runs above are the better measure of the saving, about 14 %
for the second DAC and 5 to 11 % for the tail. The bench still takes 9 to 15 CPU
minutes a corner against 5.

With both changes every corner kept ``lock_ns``, ``dither_span_codes`` and
``follower_headroom_mv`` of the sign-off run (schematic):

==============================  =================  =================  =================  =================
Figure (sign-off, now)          tt                 ss                 ss_cold            ff
==============================  =================  =================  =================  =================
``lock_ns``                     423.92, 423.92     343.92, 343.92     343.92, 343.92     463.91, 463.92
``lock_code``                   18, 18             36, 36             38, 36             8, 8
``dither_span_codes``           2, 2               2, 2               4, 4               2, 2
``follower_headroom_mv``        534.94, 534.94     525.91, 525.91     231.40, 231.40     562.06, 562.06
``reference_change_high_pct``   0.0896, 0.0896     0.1188, 0.1189     0.1577, 0.1577     0.0722, 0.0722
``reference_change_low_pct``    -0.1255, -0.1255   -0.1838, -0.1838   -0.3398, -0.3397   -0.0931, -0.0931
``delay_min_ps``                833.5, 833.5       1178.3, 1178.3     1075.1, 1075.1     622.8, 620.8
==============================  =================  =================  =================  =================

Without the second DAC the time points move, and at ss_cold the search ended
two codes lower, at 36, and tracked 36 to 39 as before. At ff the code-63
delay read 2 ps shorter. The stop at the hold alone changed no time point
before it, and kept every figure at tt and ss.

KLU and fewer saved nodes
~~~~~~~~~~~~~~~~~~~~~~~~~

Commit 893e09b runs the transient on KLU, saves 26 nodes in place of every
node and branch, and drops the word clock's bridge. The table gives the
user time of ``signoff sim signoff/levar.toml dll --corner X`` under
``/usr/bin/time``, one run at a time while 5 to 7 of the 8 cores ran other
work (the runs of Results).

=========  ===================  ===================
Corner     ba13a3b (CPU s)      893e09b (CPU s)
=========  ===================  ===================
tt         538                  530
ss         not run              486
ss_cold    578                  559
ff         1138                 931
=========  ===================  ===================

The ff run saved 18 % and the tt run 1.5 %, but the load moves one deck's
time by more (the same deck took 696 s at tt on ba2f834). The first 400 ns
at ss_cold, run alone with ngspice and ``rusage all``, took 109.9 CPU s with
13714 accepted points before and 107.4 s with 13476 after, so the change
saves about 2 %. Loading the device models took 84.8 and 85.1 s of that,
and KLU's factoring 7.9 s against 7.0 s for the default solver on these
1018 equations. The resident memory fell from 520 to 570 MB to about
200 MB. The bench still
takes 8.1 to 15.5 CPU minutes a corner against 5. The device models take
about four fifths of its time, which the solver does not touch, and the
run needs 1.59 to 1.75 us of simulated time for the lock and the
microsecond after it, at 0.30 (ss) to 0.53 (ff) CPU s a nanosecond. At ff
the lock alone, 654 ns from the ramp's start, takes more than 5 CPU minutes.

Update every six word clocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop now updates every 60 ns instead of 40 ns (see "Loop operation"), so
the search takes half as long again and the bench's run grows with the lock.
The table gives one run of ``signoff sim signoff/levar.toml dll --corner tt``
before the change (commit db9be33, in a scratch copy) and one after it,
schematic, each under ``/usr/bin/time`` while other simulations shared the
machine's 8 cores. The figures after lock come from 25 updates before and 17
after, the updates that fit the microsecond after lock.

==================================  ==============  ==============
Figure at tt                        Before          After
==================================  ==============  ==============
``lock_ns`` (at most 1500)          463.92          683.92
``lock_code``                       14              14
codes over the updates              13, 14          13, 14
``dither_span_codes``               2               2
``master_minus_period_ps``          +29.1           +29.3
``master_minus_period_low_ps``      +18.1           +17.8
``master_minus_period_high_ps``     +41.9           +42.7
``tap_ps``                          159.9           159.9
``buffer_difference_ps``            -1.7            +1.6
``delay_min_ps`` (code 63)          874.9           874.9
``range_error_seen``                0               0
simulated time (us)                 1.714           1.934
CPU seconds                         253.0           247.5
==================================  ==============  ==============

The run after the change simulates 220 ns more and took 5.5 CPU s less, so
the machine's load moved the time by more than the longer run did. At 0.30
to 0.53 CPU s a simulated nanosecond (see "KLU and fewer saved nodes") the
longer lock costs about 70 to 120 CPU s a corner, an estimate from the tt
run's 220 ns. The ss, ss_cold and ff runs were not repeated. The transient
now stops at 2.8 us at the latest instead of 1.8 us, which a run reaches only
when ``finished`` never rises.

Design failures and fixes
-------------------------

Lines and DAC
~~~~~~~~~~~~~

Pulses lost at long delays
^^^^^^^^^^^^^^^^^^^^^^^^^^

Cause: a starved stage needs its output to swing past the next threshold within
the 625 ps half period. Above about 190 ps a stage the pulse shrinks from stage
to stage and the line output stops toggling, while a lone edge still passes.
With a base current of 8 LSB the line stalled at the low codes at every corner,
ff included, so the longest delay at ff could not reach 1.15 T.

Fix: the DAC's base current is 24 LSB, which holds code 0 at ff just short of
the stall. At the slower corners the lowest codes still stall (the bench prints
``stalled_codes``). The loop climbs from the shortest delay and stops at T, so
it never reaches them from reset. A preset near the stall can
(Dither and stall edge at the crossed corners).

Delay taken modulo T
^^^^^^^^^^^^^^^^^^^^

Cause: the first bench paired the third rising edge of ``ref`` with the third
of ``out``. When the first pulse was lost after start-up, the pairing added one
period, and code 1 read 4.2 ns at tt.

Fix: the bench follows one steady edge stage by stage, each stage being shorter
than T/2, and counts a code as stalled when ``out`` no longer swings rail to
rail.

Reference spread across corners
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Cause: a resistor from vdd to an NMOS diode sets (vdd - Vgs)/R, which fell to
0.63 of its tt value at ss_cold. The line then missed 0.85 T at code 63 at
ss_cold while reaching the stall at ff.

Fix: a self-biased reference holds the resistor at one NMOS gate-source
voltage. The remaining spread is mostly the resistor's own corner.

Reference without headroom at ss_cold
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Cause: in the first self-biased reference the PMOS diode took 1.3 V at ss_cold,
which left the follower NMOS with no drain-source voltage, and the reference
settled at a wrong point.

Fix: lvt NMOS for the sense and follower devices and a four-times wider PMOS
mirror.

Sources too small for the fast end
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Cause: stage sources of 2/0.3 um (PMOS) and 0.75/0.3 um (NMOS) ran out of
headroom at high current, so code 63 stayed at 1.3 ns at ss.

Fix: sources of 6/0.5 um and 2.2/0.5 um with switches of 2 and 1 um.

Slow bias settling
^^^^^^^^^^^^^^^^^^

Cause: with the bias diodes at twice a stage's current, an 8-code step took
13.8 ns to settle to 1 LSB on ``vbn`` into the bias load of 96 static stages.

Fix: the diodes carry four times a stage's current and the unit sources get
2 LSB of reference per unit. The same step then settles in 7.4 ns (cycle
average of ``vbn``, tt, schematic). A full-scale step (code 0 to 63) still
takes 17.9 ns.

Slave line shortens the strobe's high time
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Cause: a tap buffer reads the slow edge of a starved stage, about 300 ps from
10 to 90 %, so a small shift of its threshold moves one edge against the
other. Its output then drove both transmission gates of the mux and the output
inverter read their slow edge again. The select's true phase came straight
from ``tap_sel`` and its complement from a small inverter, so the two
selections saw unequal gate drive. The slave's high time fell short of its
input's by up to 30 ps at ss and rose by 10 ps at ss_cold, and the tap
buffer, mux and inverter added about 190 ps behind the two stages at tt.

Fix: each tap buffer keeps the master's size and drives only a restoring
inverter whose PMOS is 3.2 times its NMOS, skewed to cancel the buffer's error.
The restoring inverters drive two identical transmission gates straight into
``out``, and both select phases come from equal inverters. With the master's
lock code at each corner, a 50 % input with 50 ps edges through 100 ohm and
the spine's first inverter as load, the schematic gives:

=========  ==================  ==================  ==================
corner     tap 2 duty (ps)     tap 4 duty (ps)     tap 4 - tap 2 (ps)
=========  ==================  ==================  ==================
tt         +6.6                -0.9                318.2
ss         +3.4                -2.3                321.1
ss_cold    +2.8                -1.3                318.4
ff         +9.2                +0.6                315.5
=========  ==================  ==================  ==================

Duty is the output's high time minus the input's. Tap 4 reads about 8 ps
lower than tap 2 at every corner, which is the second stage pair's own loss.
With a scale-2 delay stage as load instead, the duty stays between -7.9 and
+7.2 ps. Behind the two stages the mux now adds about 150 ps at tt (rising
edge 454 ps from ``in`` against 303 ps at the second stage).

Loop, detector and bench
~~~~~~~~~~~~~~~~~~~~~~~~

Shifted reference read on the wrong edge
   Cause: the deck searched the level shifter's buffer output from the
   reference buffer's 50 % crossing. At ff the two cross within a few ps of
   each other, so the search found the next period's edge or a garbled one,
   and the per-update delays of the ff run of commit ba13a3b ran from -207.8
   to +52.1 ps (``shift_buffer_ps`` 24.3 ps on average). Fix: the search
   starts 300 ps before the replica's edge.

Delays read in 1 ps steps after 1 us
   Cause: ngspice keeps a measure's result to seven digits, so a crossing
   time after 1 us lands on a 1 ps grid, and ``$&`` substitution keeps six.
   The updates after 1 us printed whole picoseconds, and each delay and the
   buffer difference could move by 1 ps. Fix: each delay is one trig and
   targ measure, which keeps seven digits of the delay itself.

Delay measure missed its edge
   Cause: a first trig and targ version started each search 10 ps before the
   edge. A measure ignores a crossing inside the time step that holds its
   start, so it took the next period's edge, and the tt run of commit
   9658c36 printed buffer delays near -1105 ps. Fix: each search starts
   300 ps early, where its signal is low.

Clock buffers on unequal edges and loads
   Cause: ``master_dll`` fed the line and the reference buffer from the same
   raw reference. The reference buffer took the reference's 30 ps edge into
   the detector's level shifter, and the line buffer took the line's 141 to
   204 ps edge into the detector's clock input. The two buffers measured 44
   to 69 ps apart over the corners (training bench, before this change), so
   the master locked at T less 83 to 136 ps and each tap was 139 to 146 ps.
   Fix: a replica stage with a tap's load takes the reference and drives both
   the line and the reference buffer, and a dummy next stage loads the line's
   output as the line's first stage loads the replica. The level shifter
   sits behind a buffer of its own, and each matched buffer drives one buffer
   input and one copy of the detector's clock input. A replica in front of
   the reference buffer alone was not built, because it would lock seven
   stages to T. The results are in the table of the next section.

Master bench biased at the code nearest T
   Cause: the ``master`` bench biased the slave line at the code whose master
   delay was nearest T, while the loop locks where the detector flips. Before
   the replica stage the two were 2 to 12 codes apart over the corners. Fix: the bench carries
   the detector side and biases at the flip. With the replica stage the lock
   sits near T, and at tt both codes are 15.

Default solver stopped the master bench
   Cause: with the detector side in the ``master`` bench, ngspice's default
   solver stopped every transient at its first time step (``Timestep too
   small; initial timepoint: cause unrecorded``), so every code read as
   stalled. The same deck ran on KLU. Fix: the bench runs on KLU, as the
   training's line decks do.

Dummy level shifter ran away at the supply ramp
   Cause: a first matched load copied the detector's level shifter, 18
   xhigh_po units, onto the line buffer's output. The kit's xhigh_po model
   lowers its resistance with the voltage across it, and below zero far
   outside the rails. From the ``dll`` bench's supply ramp the copy's middle
   node ran to -4e14 V, the line buffer's output sat at 3.8 V, the detector
   never decided, and the loop ran to ``range_error`` (``signoff sim
   signoff/levar.toml dll --corner tt``, schematic). A copy of the input
   pair's gate on that node stopped the run at its first time point instead.
   At a fixed supply the same circuit ran. Fix: the level shifter sits
   behind a buffer of its own, so every dummy is a MOS gate.

Level shifter ran away at a long time step
   Cause: the detector's level shifter was 36 xhigh_po units, whose kit model
   has the trap of the dummy above. At ff, 1.89 V, -40 C with res and cap
   high, one 32 ps time step across the latch's kickback took ``sample`` from
   0.73 to 73 V and ``level`` to -71 V, and both ran on to some 600 kV. The
   latch stopped deciding, the loop read a silent detector at every update
   and raised the code by one an update. The crossed-corner sweep's ``dll``
   run climbed from code 16 to 32 in the 17 updates after lock
   (``dither_span_codes`` 17, master delay 1271 down to 1022 ps). A copy of
   that run's deck dithered on codes 15 and 16 and met the same runaway at
   1421 ns, so the update that meets it turns on the solver's path. Fix: the
   level shifter is high_po, whose kit model is linear. The sample side has
   3, 1 and 5 units of 8.75 kohm. With 6, 2 and 10 units of 17.5 kohm, as the
   xhigh_po divider had, the poly's capacitance on ``sample`` moved the
   detector's flip by 8.2 ps at tt and the ``dll`` bench's tt lock one code
   longer (12 to 14, T + 37.0 ps on average).

Master and deskew searches started on a false operating point
   Cause: the ``master`` bench and the deskew bench's search deck start each
   code's transient from an operating point at full supply. With the xhigh_po
   level shifter that operating point could take a second solution, with
   ``sample`` at 37 V and the shifted reference at -7.7 V, in which the
   detector calls every code late. It did so at every code at fs, at code 63
   at ss, 1.71 V, 105 C with res and cap low, and at 6 of 64 codes at ss,
   1.89 V, -40 C with res and cap high (operating points alone, scratch deck).
   The master bench printed ``lock_found = 0`` and ``lock_code = 63`` at the
   first two and the lock at code 62, T less 379.2 ps, at the third. The
   deskew search read codes 31 to 62 late at fs and stopped. The ``dll``
   bench starts from 0 V and never met it. Fix: the high_po level shifter
   has one solution, and every code of the three scans takes it. Each search
   also stops with an error when ``sample`` leaves the supply, so a false
   operating point no longer passes for a decision. With the high_po divider
   the deskew bench at fs finds the flip at code 13 and meets its four rows,
   411.6 ps of range, 15.4 ps of largest step, a 559.0 ps narrowest high
   phase and a 21.5 ps duty change (``signoff sim bench/sweeps.toml deskew
   --corner fs``, schematic, 69 CPU s). The ``master`` bench's figures are
   in its section. These were tried on the xhigh_po divider first and not
   kept:

   * nodesets on ``sample``, ``level`` and the shifted reference left codes
     25 and 30 false at ss, 1.89 V, -40 C;
   * nodesets on all 91 divider nodes left codes 17, 36 and 44 false there in
     a scan from code 0 up;
   * ngspice's source stepping alone left code 43 false there;
   * clamp diodes on ``sample`` and ``level`` moved the false solution to the
     shifted reference, at -26 V (fs, code 28);
   * a 100 ps ramp of the line's and the detector's supply kicked ``vbp`` from
     0.5 to 1.93 V through the bias load's PMOS gates, and the master bench
     read 61 codes as stalled at fs.

Master bench stopped on a late code 63 at ff
   Cause: at ff the line at code 63 is 636.95 ps, 12 ps longer than T/2, so
   the detector's clock lands 591 ps after the shifted reference's rising
   edge, inside its high phase, and reads late. The bench took the first late
   code from the top as the highest late one, printed ``lock_found = 0`` and
   ``lock_code = 63`` and swept the slave taps at code 63 (one run on the
   high_po level shifter, 219 CPU s). The xhigh_po divider reads code 63 late
   there too (fixed-code scratch deck). The loop's search steps past a late
   code before its first early one, so the ``dll`` bench locks at ff. Fix: the
   bench skips the late codes above the first early one, as the search does.

Reference without headroom at ss_cold, second time
   Cause: the plain PMOS mirror took 1.16 V of gate-source voltage at
   ss_cold, which left 7.5 mV across the follower, and the reference current
   followed vdd by 12 % for +5 %. Fix: the mirror and its copy into the unit
   gate are lvt, 2 um long. The DAC alone at code 16, by operating point,
   gives 232 mV across the follower at ss_cold and a reference change of
   +0.16 % and -0.34 % for +-5 % vdd. With 0.5 um the copy into the unit gate,
   at about twice the mirror's drain-source voltage, raised the unit gate by
   38 mV at tt. At 2 um it sits 5 mV above the plain mirror's at tt and ff.

Start-up wired dead
   Cause: the start-up PMOS had its gate on vdd and never conducted, so the
   reference started from leakage. A first repair turned the off device on
   from ``loop``, but ``loop`` floats up with vdd while no current flows, so
   the start-up never fired and the reference took 75 ns after the ramp's
   start. Fix: the PMOS gate is on vss and the off device's gate on ``sense``,
   which the resistor holds at 0 V until current flows. The off device is lvt
   and 2 um wide so that it holds the start-up off at ss_cold.

Decision toggle aliased by the word clock
   Cause: ``decided`` toggles at 400 MHz, an exact multiple of the word clock,
   so a synchroniser sampling it can read the same value every word clock.
   Fix: a flag clocked by ``pd_decided`` and cleared after each code step.

Stalled code read as early while the DAC settled
   Cause: the loop updated every four word clocks and read the detector as
   it stood 10 to 20 ns after a code step, while the model's DAC settles in
   up to 18.3 ns, so decisions of the code before a step set the activity
   flag and held ``early`` on a stalled code. The logic bench's
   ``dll_stall_slow_codes`` ended on the stalled code 12. Fix: the loop
   updates every six word clocks and reads the detector from 30 to 40 ns
   after each step (training logic design notes, "Slow code read as alive
   while the DAC settles").

Silent line read one update late
   Cause: the first loop counted two word clocks without a change of the
   synchronised toggle. A line that stalled at a code step was read as silent
   one update late, so the loop took one more step on the held ``early`` and
   dithered over three codes. Fix: the activity flag covers the same word
   clock as the ``early`` that an update reads.

Decision toggle flop did not toggle
   Cause: the master's input transmission gate had its gate and source
   swapped, so ``done_n`` was loaded by the flop's master and rose to only
   0.66 V. The loop saw a silent detector at every code and ran the search
   to ``range_error`` at tt. Fix: the gate is wired as drawn in the other
   three transmission gates.

d_cosim gives no error for a missing simulation file
   Cause: with the Icarus file missing, ngspice logs a warning and runs on,
   and in one run it hung. Fix: ``dll_build.sh`` writes a small marker deck
   only when the build succeeds, and the deck sources it before the
   transient. Sourcing a missing file stops ngspice with an error. The marker
   loads as a circuit of its own, so the deck removes it with ``remcirc``.

Time reversals in the Icarus shim
   Cause: with the output delay of ``d_cosim`` at 10 ps and time steps up to
   50 ps, Icarus output often arrived more than the delay after its cause,
   and ``d_cosim`` cut back a step that ngspice had accepted. Inputs were then
   replayed behind Icarus's time, and the run logged
   ``time reversal in Icarus Shim VPI`` errors. Fix: the output delay is
   100 ps, twice the longest step, so the output is always sent directly.

Slow transient with XSPICE
   Cause: ngspice drops ``trtol`` from 7 to 1 when a deck holds XSPICE
   devices, and a 200 ns run at tt took 133 CPU seconds with 25 ps steps.
   Fix: the deck sets ``xtrtol=7`` and a 50 ps longest step, as the pure
   analog benches do, which took the same 200 ns to 78 CPU seconds.

Operating points before the transient stop the loop
   Cause: a first move of the reference's supply sensitivity to operating
   points put them before the transient in the bench's own circuit. Each
   analysis restarts ``d_cosim``, and from the second one on it logged
   ``mismatched XSPICE/co-simulator input counts: 4/0``, the loop never ran
   and no measure after the transient found its edge (``signoff sim
   signoff/levar.toml dll --corner tt``). Fix: the operating points run on a
   DAC in a second circuit after the transient.

Breakpoint-free reference clock widened the dither
   Cause: a tanh-shaped reference clock with the pulse's 40 ps edges cut the
   time points by a third, but at tt the code then wandered over 17 to 20 in
   the microsecond after lock, against 18 and 19 with the pulse source, and
   ``delay_min_ps`` read 829.4 against 833.5 ps. Fix: the pulse source stays.

Bench wrapper never reset the loop
   Cause: the first wrapper held its reference divider in reset, so the word
   clock did not run while ``rst_n`` was low and the reset synchroniser never
   cleared. The loop's state stayed unknown. Fix: the divider runs freely, as
   the SoC's word clock does.
