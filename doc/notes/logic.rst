Training logic design notes
===========================

These notes cover the training logic in ``rtl/``. The figures come from Icarus
runs of the training top ``tb/training_tb.sv`` around the real-number model,
with the model parameters of ``tests/cases/model_CORNER.txt``. They are model
figures. The table and the cases below it were run on the logic of commit
fc7222e with the model of commit e887338. The tt and ss runs at a return
delay of 0 gave the same figures on the logic of commit d19795d with the model
of commit 5e39543. The sampling error is the harness's
sampling point of DQ1 less its eye centre, for each slicer. Figures quoted in
the design failures come from the model as it stood when each failure was met.

How training runs
-----------------

The sequencer enables the DLL loop and waits for lock, then runs gate
training, offset calibration, Vref training and deskew training, and frames
the bursts again at the trained strobe phase. Every step has a time-out. One
BL16 read is in flight at a time. ``deser16`` sends the request and the gate
start, waits until the gate has surely closed, then takes the burst's first
word from the gray-pointer FIFO written on ``rclk200`` and its last word
straight from the static ``q`` outputs.

Gate training searches with a 63 T gate for the first position that loses the
first preamble cycle. A whole burst gives the demux4 clocking ``rclk200`` ten
samples and two ``rclk200`` edges, one cycle less gives one edge, so the count
of FIFO words falls at that position. The gate then opens 10 steps earlier and
closes 12 T later. The framing burst reads all ones behind a low preamble, so
each slicer's leading zeros are its start count.

Offset calibration probes every trim at code 0 and code 63 with ``cal`` set,
fails a slicer that decides alike at both, and halves the others' intervals six
times. Vref training halves two intervals per DQ, zeros read as zeros from the
window's bottom up and ones read as ones from its top down, and sets the centre.

Deskew training centres each slicer on the eye that PRBS7 read traffic sees.
It reads read pattern 7, PRBS7 from a seed per DQ that the logic also holds,
restarted on the first pattern 7 burst after a burst of another pattern. The
logic compares each slicer's eight samples of a burst bit by bit with the
sequence at seven alignments, three bits either side of the burst's framing,
where a bit outside the burst is the low preamble or postamble. An alignment
matches a probe when every sample of the probe's bursts matches.

The search range runs over the deskew codes at the middle phase trim and goes
on by the trim, four trim steps below code 0 and three above the highest code.
Training first sweeps the coarse tap. At each of the eight taps it reads two
bursts one position inside each end of the range. The eye's opening edge lies
within reach at a tap where the top matches an alignment that the bottom does
not, and its closing edge where the bottom matches one that the top does not.
Training takes the lowest operating tap at whose first training tap every
slicer's opening edge lies within reach and at whose second training tap every
closing edge does. A lower tap is a shorter strobe path, so it gives the
smallest bit order m that the reach allows.

On the operating taps 1 and 2 (training taps k + 2 and k + 6) training also
finds each slicer's crossing of the clock pattern at both training taps by
halving, with the clock pattern on every DQ at once. The two crossings give the
tap excess, four taps less one bit, and the sweep also requires them within
reach on these taps.

Training then reads the first training tap at the top of the range and the
second at the bottom, and halves four searches of six probes. At the first
training tap it finds each slicer's opening edge, the first position that
matches the top's alignment, and at the second training tap its closing edge,
the last position that matches the bottom's. The slicer is centred halfway
between the two edges, and on the operating taps 1 and 2 moved by the tap
excess.

Last, training measures the phase trim's step in deskew codes. At the first
training tap it finds each rising slicer's clock crossing by halving the codes,
once at the middle trim and once at trim 0 or trim 7, whichever moves the
crossing away from the nearer end of the codes. The byte's mean of the two
crossings' distance gives the trim step. The shared deskew code takes the mean
of the DQ's two slicers, moved into the codes that both phase trims reach, and
each trim takes up its slicer's remainder at the measured step. A slicer whose
edges were not both found, or whose trim or centre lies outside the reach, is
flagged in ``deskew_flag``.

==============================  =======  ============================  ==========
Deskew step                     Pattern  Bursts                        Time at tt
==============================  =======  ============================  ==========
Coarse sweep                    7        32, two a probe               4.9 us
Clock crossings                 2        24, on operating taps 1 and   3.7 us
                                         2 only
End probes and edge searches    7        78, three a probe             11.9 us
Trim step                       2        12                            1.8 us
==============================  =======  ============================  ==========

The deskew step took 18.35 us on operating tap 3 at tt and 22.16 us on
operating tap 2 at ss_cold (the logic bench's ``train`` cases, model), and the
whole training 24.76 and 28.50 us.

You can read the reason for this method under "Heavy ISI puts the eye's
centre after the clock pattern's" below.

==========================================  =============  =============  =============  =============
Figure (model)                              tt             ss             ss_cold        ff
==========================================  =============  =============  =============  =============
Training time, DLL lock included (us)       17.78, 18.74   17.70, 18.65   17.69, 18.65   17.83, 18.79
Sampling error of DQ1, rise (ps)            -23.0, 9.1     9.9, -9.2      -12.6, -9.8    -7.4, -7.9
Sampling error of DQ1, fall (ps)            -7.3, 11.5     -11.5, -8.9    1.3, 0.8       12.9, -19.5
PRBS7 errors after training                 0, 0           0, 0           0, 0           0, 0
Trained gate opens before the first DQS     1.54 to 1.60   1.47 to 1.53   1.54 to 1.61   1.48 to 1.54
rising edge (ns)
Trained gate closes after the last DQS      1.53           1.61           1.52           1.59
edge, at least (ns)
==========================================  =============  =============  =============  =============

Each pair of figures is for a strobe return delay of 0 and of 4.84 ns. The
hand-written eye cases of 0.55 UI and 0.8 UI (``model_eye055.txt`` and
``model_eye080.txt``) trained with no PRBS7 error. The 0.8 UI eye sampled
within 26.5 ps of its centre. The 0.55 UI eye sampled 28.4 to 45.4 ps early,
which is listed as an open failure below.

The gate figures come from a monitor of the model's ``gate_enable`` against its
receiver output. The monitor and the return delay were set from scratch tops
that are not kept in the repository. Two more cases ran at tt the same way.
With a slicer offset of 0.2 V on DQ3's falling slicer, training ends with
``cal_fail`` 0x0800 alone and no PRBS7 error. With the DQS pad forced to 0 V,
training ends with ``gate_timeout`` and ``train_done`` set and status 0x0216
(failed step 2, the gate).

The table above was run before the deskew tap choice changed. The present
logic's figures on every corner file are under "Best-scored tap took m = 5 on
the measured slow corner" below.

You run the self-checking logic bench with ``make logic``. The table gives
its results (model, ``python3 tb/run_logic.py``) on commit d99acc2, before
the eye edge training, and on commit a6c36ff. The bench took 193 and 297
CPU seconds (``/usr/bin/time``). No model assertion failed in either run. The
failures of the second run are listed misses.

=========================================  ==============  ===============  ===
Case                                       Before          After            m
                                           (worst, ps)     (worst, ps)      after
=========================================  ==============  ===============  ===
``train_tt``                               pass, -22.8     pass, -15.9      4
``bursts_varied_gaps``                     pass            pass
``prbs_stuck_low_dq2``                     pass            pass
``prbs_vref_above_eye_dq2``                pass            pass
``train_ss_skew50``                        pass, -36.0     pass, -23.5      4
``train_ss_cold_skew50``                   FAIL, -54.8     pass, -15.9      4
``train_ff``                               pass, -32.4     pass, -27.8      3
``cal_fail_dq3_rising``                    pass            pass
``no_dqs``                                 pass            pass
``dll_span_0p4t_2p3t``                     pass, -22.8     pass, -22.8      4
``dll_stall_slow_codes``                   pass, -22.8     pass, -15.9      4
``gate_return_sweep``                      pass            pass
``single_burst_m4_earliest_close``         pass            pass
``eye_measurement_known_answer``           pass            pass
``deskew_eye055_tap161p6_offset0``         FAIL, -51.3     pass, -30.7      3
``deskew_eye055_tap161p6_offset2``         pass, -33.2     pass, 36.9       3
``deskew_eye055_tap164p9_offset1``         FAIL, -45.3     FAIL, 39.3       3
``deskew_eye055_tap164p9_offset3``         FAIL, 167.4     pass, 28.2       3
``deskew_eye080_tap161p6_offset0``         pass, -18.0     pass, 36.7       3
``deskew_eye080_tap161p6_offset2``         pass, -24.6     pass, -22.0      3
``deskew_eye080_tap164p9_offset1``         pass, -25.1     pass, -14.8      3
``deskew_eye080_tap164p9_offset3``         pass, -30.3     pass, -21.2      3
``params_garbled_line_refused``            pass            pass
``params_missing_name_refused``            pass            pass
``deskew_operating_taps_1_4_8``            FAIL            FAIL
=========================================  ==============  ===============  ===

In the sign-off run of commit 1793a43, whose model takes the strobe path from
the chained deck and scales its deskew line with the master's delay, 3 of 25
cases fail. ``deskew_eye080_tap161p6_offset0`` is the third: it flags DQ7's
rising slicer and puts DQ7's falling slicer 45.7 ps from its eye centre. The
model design notes give that run's table.

The deskew line's delay now moves about 14 ps with each DLL code, and the
loop dithers by one code while training probes. Run alone under Icarus with
the model's deskew line held on the trained code's delay, the same case
flagged nothing and put DQ7's falling slicer 13.6 ps from its centre.

Holding the loop's code while deskew training runs (a ``hold`` input on
``dll_loop`` driven by the deskew step's busy flag) was tried and not kept.
That case then passed, but the logic bench failed 6 of 25, among them
``train_ff`` at -45.9 ps and ``dll_span_0p4t_2p3t`` at 49.7 ps: after training
the loop settled one code away from the held one, which moved every deskew
line by that code's delay. A DAC step moves the deskew line by about 1.4 % of
its 1000 ps, so the dither's share is the design's to reduce.

The slave and deskew lines now take the slave code (see "Slave code"), which
holds through every burst and through the dither. The table gives ``make
logic`` before, on commit cae9e17, and after, on commit 66b906f, with the
worst sampling point from its eye centre (model, ``python3 tb/run_logic.py``,
322 and 358 CPU seconds under ``/usr/bin/time`` on the shared machine). The
third column is the filter of the design failure "Slave resting on the lower
code of the dither", tried and not kept. No model assertion failed in the
second run.

=========================================  ================  ================  ================
Case                                       Before (ps)       After (ps)        Lower rest (ps)
=========================================  ================  ================  ================
``train_tt``                               pass, 20.1        pass, -18.5       pass, 16.6
``slave_code_held_in_bursts``              (new)             pass              pass
``train_ss_skew50``                        pass, -20.8       pass, -15.7       pass, -21.5
``train_ss_cold_skew50``                   pass, 27.0        FAIL, 14.9        pass, 17.6
``train_ff``                               pass, -32.4       pass, -19.1       pass, -40.8
``dll_span_0p4t_2p3t``                     pass, -21.6       pass, -21.2       pass, 16.1
``dll_stall_slow_codes``                   pass, 20.1        pass, -18.5       pass, 16.6
``dll_flip18_drift19``                     (new)             pass, -15.4       FAIL, 16.9
``deskew_eye055_tap161p6_offset0``         pass, 35.4        FAIL, 57.3        pass, 40.9
``deskew_eye055_tap161p6_offset2``         pass, 44.4        FAIL, 32.1        pass, 32.1
``deskew_eye055_tap164p9_offset1``         FAIL, 35.8        FAIL, -39.4       FAIL, 54.9
``deskew_eye055_tap164p9_offset3``         pass, 30.7        pass, 43.1        pass, 34.4
``deskew_eye080_tap161p6_offset0``         FAIL, 45.7        pass, 25.9        pass, 33.3
``deskew_eye080_tap161p6_offset2``         pass, -25.9       pass, 29.8        pass, 20.1
``deskew_eye080_tap164p9_offset1``         pass, -25.3       pass, 18.5        FAIL, 40.7
``deskew_eye080_tap164p9_offset3``         pass, -40.9       pass, 22.5        pass, -22.1
``deskew_operating_taps_1_4_8``            FAIL              FAIL              FAIL
=========================================  ================  ================  ================

Every other case passed in all three runs. That is 3 of 25 failures before,
5 of 27 after and 4 of 27 with the lower rest. The four corner files now train
within 19.1 ps of every eye centre, against 32.4 ps before, and the four 0.8 UI
cases within 29.8 ps, against 45.7 ps.

``deskew_eye080_tap161p6_offset0`` passes because the deskew lines no longer
move while training probes. The slave took code 15 before gate training ended
and held it through deskew training while the loop dithered between 14 and
15, and DQ7's falling slicer, 45.7 ps from its centre before with its rising
slicer flagged, sampled 18.7 ps from its centre with no flag (the case run
alone).

Listed misses:

* ``deskew_eye055_tap164p9_offset1`` samples within 39.4 ps of every eye
  centre on commit 66b906f, but ends with ``deskew_flag`` 0x5500. No
  operating tap reaches every slicer. On operating tap 1 the even DQ's falling slicers open their eyes at
  the top of the range, where the sweep's probe read no alignment, so training
  took the tap that reaches the most slicers and flagged the others. Operating
  tap 2 would move the odd DQ's closing edges to the bottom of the range or
  below it. The rising slicers of DQ5 and DQ6 are flagged as well, because
  their trims ran past their ends after their edges came out two and six
  positions wide of their neighbours' (see "Edges moved outward by a probe
  that passed by chance").
* ``deskew_operating_taps_1_4_8`` saw operating taps 1, 3 and 4. Tap 8 is
  never the shortest path (see "Operating taps 4 and 8 train on the same
  taps").
* ``train_ss_cold_skew50`` samples within 14.9 ps of every eye centre but
  flags DQ0's falling slicer (``deskew_flag`` 0x0100). Its closing-edge search
  at training tap 7 ended at an end of the range or its end probe matched no
  alignment. The lower-rest run, whose slave rests one code longer, passed it,
  so the case lies within about one code of the reach at ss_cold
  (``review_deskew_reach``).
* ``deskew_eye055_tap161p6_offset0`` flags nothing but samples 57.3 ps (DQ2)
  and 52.3 ps (DQ5) late on the falling slicers, whose phase trims ended at
  code 7 with their rising trims at code 0. The falling trims have no reach
  left to take up the rest.
* ``deskew_eye055_tap161p6_offset2`` samples within 32.1 ps but flags DQ4's
  rising slicer (0x0010), whose trim ran past its end.

The training bench (``signoff sim signoff/levar.toml training --corner tt`` on
commit a6c36ff, blocks in schematic, training on the model) printed
``time_us`` 24.76, took operating tap 3 with m = 4 on every slicer, and put
DQ1's rising slicer 1.7 ps and its falling slicer 14.6 ps after their eye
centres. It took 203 CPU seconds. The other corners were not run. On commit
66b906f, with the slave code, the same bench printed ``time_us`` 24.77,
``dll_code`` 18, no flag and ``model_assertions`` 0, and put DQ1's rising
slicer 1.4 ps and its falling slicer 10.6 ps after their eye centres. It took
256 CPU seconds of user time on the shared machine. The trained slave code was
19, the upper code of the dither (the training top run again on that run's
parameter file, with the print of ``slave_code`` added).

Synthesis (``make rtl``) gives 36831 cells and 318616 um2 on
sky130_fd_sc_hd, against 20880 cells and 193215 um2 on commit d99acc2, with no
latch. Most of the growth is the comparison of 16 slicers' samples at seven
alignments, the sweep's four reach vectors a tap, and the trims' rounding at
the measured step. The trial synthesis on the ss library was not repeated, so
the new paths are not timed. With the slave code (commit 66b906f) it gives
37022 cells and 320016 um2, 191 cells and 1400 um2 more than commit cae9e17,
with no latch.

Slave code
----------

The slave line and the eight deskew lines run on a bias of their own, and
``slave_code`` gives its code. It follows the DLL's code through a filter, so
that the loop's one-code dither leaves the slicer clocks still and no code
step falls inside a burst. One code moves a slicer clock by about 22.7 ps at
tt, against 17 ps on the master.

=================  =========  ===============================================
Port               Direction  Meaning
=================  =========  ===============================================
``clk_word``       in         word clock
``rst_n``          in         asynchronous reset, code 63 in reset
``master_code``    in         ``dll_loop``'s code
``locked``         in         ``dll_loop``'s tracking flag
``update``         in         high for one word clock after each loop update,
                              with the new code
``quiet``          in         high while no burst is in the strobe lines
``code``           out        the slave bias's code, ``slave_code`` of
                              ``levar_logic`` and register 0x0d
=================  =========  ===============================================

When ``locked`` rises, the code takes ``master_code`` on the first quiet word
clock. At each update the filter notes whether ``master_code`` is at or above
its code, or below it. Two updates in a row on the same side arm one step
toward ``master_code``, and the step waits for a quiet word clock. The next two
updates are then compared against the new code. While ``locked`` is low the
code holds.

A master code equal to the slave's counts as above. The slave therefore rests
on the upper code of the dither, the code at which the detector says early,
and a drift of one code either way moves it. With the detector's flip at code
18 the loop ends its search on 18 and dithers between 17 and 18, and the slave
takes 18 and holds it. When the flip drifts to 19 the loop dithers between 18
and 19, and the slave steps to 19. The slave's place in the dither is the
same after every drift, so the sampling points that training set hold.

``deser16`` gives ``quiet``. It is high in its COLLECT and DONE states, and in
IDLE while no burst is requested. COLLECT begins at least two word clocks after
the retimed gate has closed, and a burst's last edge leaves the slave, spine
and deskew lines about 3 ns after the gate. A step taken on a quiet word clock
comes at least 30 ns before the next burst's first strobe edge reaches the
gate, because the next request leaves on the following word clock at the
earliest and the DRAM answers 12 ns or more after the edge that samples it.
That covers the DAC's settling time of 12.7 to 18.3 ns in the parameter files.
In the logic bench's ``train_tt`` and ``slave_code_held_in_bursts`` cases
(model, commit 66b906f, one run with a monitor that is not kept) COLLECT began
at least 41.1 ns after the gate closed, and every slave step came at least
63.7 ns before the next strobe edge entered the lines. A slave bias that
settles more slowly than that needs a longer quiet time before a read.

You read the code in register 0x0d. ``dll_loop``'s ``update`` output is a
registered flag, high for the word clock after each search or tracking step.

``tests/rtl/slave_code_tb.sv`` checks the filter alone and behind ``dll_loop``
in 13 cases, among them the flip at 18 drifting to 19 and the flip at 58 of
DR40. The logic bench's ``slave_code_held_in_bursts`` and
``dll_flip18_drift19`` check it on the model. ``tests/test_rtl.py`` applies a
deliberate bug to a copy, a filter told that the lines are always quiet, and
requires ``slave_code_held_in_bursts`` to fail on it. In one run that copy
stepped the code 14 times, twice inside a burst.

Registers
---------

Writes are taken only while training is idle.

=======  ================================================================
Address  Contents
=======  ================================================================
0x00     bit 0 start training, bit 1 run PRBS7 bursts, bit 2 preset the
         DLL, bit 3 clear the PRBS7 counter (bits 0 and 3 self-clearing)
0x01     status: bit 0 busy, 1 done, 2 DLL locked, 3 DLL range error,
         4 gate time-out, 5 step time-out, 6 PRBS7 locked, 10:8 failed step
0x02     ``cal_fail``
0x03     ``deskew_flag``
0x04     5:0 DLL code, 13:8 DLL preset code
0x05     2:0 coarse tap, 12:8 highest deskew code that training may use
0x06     2:0 gate tap, 5:3 gate reference cycles, 9:6 gate word delay,
         15:10 gate length in reference cycles
0x07     PRBS7 errors
0x08     training time in word clocks
0x09     Vref windows found empty, one bit a DQ
0x0a     bit 0 taken by the falling slicer, one bit a DQ
0x0b     bit order m of DQ0 to DQ3, 3 bits each
0x0c     bit order m of DQ4 to DQ7
0x0d     5:0 slave code, read only
0x10+i   DQ i: 5:0 Vref code, 12:8 deskew code
0x18+i   DQ i: 5:0 rising trim, 13:8 falling trim
0x20+i   DQ i: 2:0 rising phase trim, 6:4 falling phase trim, 9:8 rising
         start count, 13:12 falling start count
=======  ================================================================

Design failures
---------------

Crossings moved by neighbours toggling in step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. The crossing search read the clock pattern 1010 on every DQ at once. The
neighbours' crosstalk then moves each crossing by the same amount in one
direction, which PRBS7 data averages out. DQ1 sampled 57.9 ps (rising slicer)
and 39.5 ps (falling slicer) from its eye centre at tt.

Fix. Each probe is two bursts, the clock pattern on the even DQ with the odd DQ
low (read pattern 5) and then the reverse (pattern 6), and each DQ is read from
the burst in which its neighbours were quiet. The error fell to -7.9 and
-1.3 ps at tt.

The crossings now give only the tap excess of the operating taps 1 and 2, the
difference of two crossings of one slicer, which the neighbours' crosstalk
moves alike. Their probes therefore read the clock pattern on every DQ at once
again (read pattern 2), one burst a probe.

Bit 0 left without a strobe edge at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. The operating tap was taken from taps 2 to 5, so that both training taps
k - 2 and k + 2 exist. At ss the best eye lay at tap 1 and at tap 5, and tap 5
gave m = 5 on every slicer. The model asserted 192 times and PRBS7 counted 15
errors.

Fix. The operating tap is the best of taps 0 to 3, the shorter path. Taps 0 and
1 train at k + 2 and k + 6 and step back one bit from the eye at k + 4. That
choice failed in turn on the measured ss parameters, as the next failure
describes.

Best-scored tap took m = 5 on the measured slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. Training took the best-scored of operating taps 0 to 3, the tap whose
slicers sat farthest from a change of bit at the middle deskew code. With the
model parameters that the block benches measured at ss, the strobe path from
the DQS pads to the sampling instant, less the DQS flight, is about 2890 ps at
tap 0, deskew code 0 and trim code 0, added up from those parameters with the
master line at T less the detector's aperture. Each coarse tap adds 149.5 ps,
the deskew line up to 329 ps and the phase trim up to 114 ps. m <= 4 needs the sampling
point before 3125 ps, so only tap 0 with code 0 and a low trim keeps m = 4
there. The rising slicers' crossing at training tap 2 lay below code 0 at the
middle trim, out of the search's reach, and the score took tap 3. Training
ended at tap 3 and code 15 with m = 5 on every slicer. Bit 0 of each burst had
no strobe edge, PRBS7 counted 13 errors and the model asserted 192 times.

Fix. The crossing search reaches on by the phase trim, as in the table below,
and training takes the lowest operating tap whose two training taps reach every
slicer's crossing (see "How training runs"). When no tap reaches the whole
byte, training takes the tap that reaches the most slicers, and the others end
flagged. The two-crossing centring, the end-code flag and the time-outs are
unchanged. The end flag now marks a crossing at position -4 or at the highest
code + 3.

=====================  ==================  ==========================
Search position        Deskew code         Phase trim code
=====================  ==================  ==========================
-4 to -1               0                   position + 4
0 to limit             position            4
limit + 1 to limit+3   limit               position - limit + 4
=====================  ==================  ==========================

A position beyond the codes is one trim step, as the shared code and the trims
already assume. The measured trims take 11 to 17 ps a step against 9 to 11 ps
a code, so a centre that leans on the trim keeps some of that difference. The
sweep takes two probes a tap instead of one, and each search skips its two end
probes, which the sweep has read, and halves six times instead of five. The
deskew step is 80 bursts instead of 72, and training 1.2 us longer.
Synthesis (``make rtl``) gave 20880 cells, against 19276 for commit d9fd0b0
in the same synthesis, mostly from the second sweep probe's 128 flops and the
wider positions. The trial synthesis on the ss library was not repeated for
this change, so the new search and sweep paths are not timed.

The figures below come from the training top (model,
``vvp -n training_tb +params=FILE`` on commit dc03020). The measured corners
use the parameter files that the block benches measured, which are not kept in
the repository, and the hand-written ones ``tests/cases/model_CORNER.txt``.
Every run ended with ``prbs_errors = 0``, ``deskew_flag`` 0x0000,
``model_assertions = 0`` and exit status 0. The sampling error is DQ1's
sampling point less its eye centre.

====================  ======  ============  ==========  ==========  ==  =============  =======
Parameters            Coarse  Deskew codes  Rise trims  Fall trims  m   DQ1 error,     time_us
                      tap                                               rise, fall
                                                                        (ps)
====================  ======  ============  ==========  ==========  ==  =============  =======
measured tt           1       24            2, 3        5, 6        4   -11.8, 10.0    18.99
measured ss           0       0             1           4, 5        4   -11.2, 8.7     18.98
measured ss_cold      0       6             5           4           4   3.2, -17.0     18.89
measured ff           0       10, 11        2, 3        6           3   -6.6, -3.9     19.07
hand-written tt       0       13            4           4           3   8.0, 11.5      19.02
hand-written ss       0       31            4           4           4   9.7, -8.5      18.96
hand-written ss_cold  1       31            6           6           4   10.5, 7.7      18.91
hand-written ff       0       30            4           4           3   -4.9, 1.1      19.07
====================  ======  ============  ==========  ==========  ==  =============  =======

Before the change (the same runs on commit d9fd0b0) the measured corners
trained at taps 1, 3, 0 and 0. At measured tt all eight falling slicers were
flagged (``deskew_flag`` 0xff00) and DQ1's falling slicer sampled 35.9 ps
early. At measured ss m was 5 as above. A first version of the fix swept each
tap at the end positions themselves. On the hand-written ss_cold file it took
tap 0 with m = 3 and flagged all eight falling slicers, whose crossing at
training tap 6 lay between positions -4 and -3. The sweep's probes one
position inside the ends leave such a tap out, and training takes tap 1 with
m = 4 there.

Stepping back one bit carried the crossing asymmetry
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. The first step back used (3 x1 - x2) / 2 for each slicer. Rising and
falling data crossings are not exactly one bit apart, and a slicer's x1 - x2
holds that difference as well as four taps less one bit. At ss DQ1 sampled
40.3 ps late on its rising slicer and 59.1 ps early on its falling slicer.

Fix. The two slicers of a DQ see crossings of opposite direction at one tap, so
the mean of x1 - x2 over both (and over the byte when every crossing was found)
holds the tap excess alone. The errors at ss fell to 9.0 and -8.4 ps.

Deskew step over its time-out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. With two bursts a probe the deskew step takes 72 bursts, about 11.2 us,
and ended in its 10 us time-out.

Fix. The deskew time-out was raised to 16 us and the others were shortened,
33.5 us in all. With the eye edge training the deskew step takes 122 bursts,
18.35 us at tt, and 146 bursts where the clock crossings are searched, 22.16 us
at ss_cold. Its time-out is 27 us. The other time-outs are 1.8 to 3.6 times
their steps' time at tt (DLL 1.5 us, gate 4.5 us, offset 2.5 us, Vref 3.5 us,
framing 0.5 us), so that the time-outs add up to 39.5 us. A training that ends
on a time-out therefore still ends within the specification's 40 us. The
deskew step is over its 6 us share of the plan's 21 us budget, and the whole
training, 24.76 to 28.60 us on the logic bench, is over that budget.

Search gates read a released strobe at the receiver's own offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. ``dqs_rx`` reads an undriven strobe low only while its ``idle`` input
switches its idle offset in, and the gate search's 63 T gates stay open long
after DQS is released. With the idle offset off whenever the gate was open, a
receiver whose own offset is positive read the released strobe high. The gate
then waited for a low, passed the release's rising edge as an eleventh edge
and stayed open into the next probe, and the search placed the gate a cycle
late. The trained gate opened 0.29 ns before the first DQS rising edge and
closed 0.27 ns after the last edge (tt, +50 mV, return delays 0 and 4.84 ns).

Fix. The logic drives ``gate_search`` high for the search's bursts, and the
receiver keeps its idle offset on through those gates. The trained gate then
opened 1.54 to 1.60 ns before the first edge and closed at least 1.53 ns after
the last, as with a negative offset, and tt and ss trained with no PRBS7 error
at return delays of 0, 2.5, 4.84 and 7.5 ns. These runs used a scratch copy of
the model whose receiver takes the idle offset from ``gate_search`` and the
gate enable. The model in the repository has no ``idle`` input yet.

Heavy ISI puts the eye's centre after the clock pattern's
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. The clock pattern crosses after one-bit runs, the earliest crossings
there are. The eye of PRBS7 data opens after the latest crossing, which follows
the longest runs, so the centre found from clock-pattern crossings lies early by
about half the spread of the crossings. On the hand-written 0.55 UI eye the
slicers sampled 28.4 to 45.4 ps early, against 20 ps for training.

Fix. Each slicer is centred between the edges of the eye that PRBS7 read
traffic gives, found as in "How training runs". Of the ways to find them, the
comparison with a known PRBS7 was chosen for three reasons. It reads the same
run lengths and the same crosstalk as the read traffic, since every DQ sends its
own sequence at once. It needs one new read pattern and no change of
``read_pattern``'s width, where patterns of chosen steps and isolated bits need
several. And a mismatch at any alignment but the reference one fails a probe,
so the search also tells the slicer's bit apart from its neighbours' bits. The
clock pattern's crossings are still searched, because they give the tap excess
of the operating taps 1 and 2, which the eye edges cannot give (the eye is
narrower than a bit by a width that the logic does not know).

On the logic bench (commit a6c36ff, model) the rising slicers' early bias
on the corner files is gone (tt -22.8 to -15.9 ps, ss -36.0 to -23.5 ps), and
the two 0.55 UI cases that sampled 51.3 and 45.3 ps early now sample within
30.7 and 39.3 ps. The tap choice moved from the clock crossings to the eye
edges as well, since an eye edge lies up to the crossings' spread beyond the
crossing. That also mended ``deskew_eye055_tap164p9_offset3``, where the odd
DQ's clock crossings at operating tap 1 lay at opposite ends of the range for
the two slicers, the falling ones were flagged and PRBS7 counted errors.
Training now takes operating tap 4 there. The searches, the sweep and the
trim step take training from 19.0 us to 24.8 us at tt, and to 28.5 us where
the crossings are searched too.

Edges moved outward by a probe that passed by chance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. A probe reads 24 bits of each slicer. Just outside the eye only the
rarer runs fail, so a probe there passes when its bits hold none of them, and
the halving then keeps the edge outside the eye. With two bursts and six
samples a burst, DQ3's rising slicer sampled 64.8 ps late in the logic bench's
case ``deskew_eye055_tap161p6_offset0`` (model).

Fix, in part. A probe is three bursts of eight samples. The same case then
sampled within 25.4 ps. Four bursts a probe made training 3.6 us longer and
did not lower the bench's failures in two runs, so three were kept. One burst
for the first two halvings and four for the last four, the same bursts in all,
made four of the 0.55 UI cases fail at 65.5 to 82.1 ps (one run), so the
halvings far from the edge pass by chance too.
Single slicers still land up to 39 ps from their centres, for example DQ6's
rising slicer in ``deskew_eye055_tap164p9_offset1``, whose opening edge came out
six positions before its neighbours'. This stays open.

Sweep and search disagreed at the ends of the range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. The sweep reads two bursts a probe and the edge search three. Where an
edge lay next to an end of the range, the sweep's probe read the eye by chance,
the tap was taken, and then the search's end probe matched no alignment or its
halving ended on the end position. The slicer was flagged and left at its
middle trim, 64.7 to 96.3 ps from its centre, in
``deskew_eye080_tap164p9_offset1`` and ``deskew_eye055_tap164p9_offset1``.
Reading the sweep's probes three positions inside the ends instead flagged two
falling slicers in ``train_ss_skew50`` and left a slicer of
``deskew_eye055_tap161p6_offset0`` 185.7 ps from its centre (one run).

Fix. The top of the first training tap and the bottom of the second read the
same bit, so an end probe that matched nothing takes the other end's
alignment. An edge next to the end on the eye's side counts as found, because
the sweep read the eye there. ``deskew_eye080_tap164p9_offset1`` then sampled
within 14.8 ps.

Trim steps taken as deskew codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. The centre arithmetic took one trim step as one deskew code. The
measured parameter files have trim steps of 1.28 (tt), 1.60 (ss), 1.98
(ss_cold) and 1.08 (ff) codes. At ss_cold the rising and falling slicers of a
DQ need positions seven codes apart, the trims took seven steps for it and
reached their ends, and the rising slicers landed twice as far from the shared
code as meant. ``train_ss_cold_skew50`` ended with ``deskew_flag`` 0x5500
before the eye edge training and 0x2e00 with it, and sampled 51.4 ps early.

Fix. Training measures the trim step on each rising slicer's clock crossing, as
in "How training runs", and rounds each trim at that step. It read 2.09 codes
at ss_cold, 1.33 at tt and 0.91 on the hand-written eye files, against 1.98,
1.29 and 0.96 to 1.02 from the files' tables. ``train_ss_cold_skew50`` then
passed within 15.9 ps with no flag. The step takes 12 bursts, 1.8 us. The
falling trims are taken to have the rising trims' step, as they do within 2 %
in the measured files and 6 % in the hand-written ones.

Operating taps 4 and 8 train on the same taps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. ``deskew_operating_taps_1_4_8`` checks that the eight ``deskew_*``
cases train on operating taps 1, 4 and 8. Operating tap 4 trains at taps 2 and
6, and operating tap 8 at taps 2 and 6 as well (k - 6 and k - 2), and it
centres the next bit of the same eye. Whatever reaches tap 8's edges reaches
tap 4's, so the shortest path that centres the byte is never tap 8. It could be
only where tap 4 gives m below 0, that is where bit 15 has no strobe edge.
The cases step the data by 0 to 3 T/8, so m stays at 2 to 4, and the logic
does not know m during deskew training.

Not fixed. The case stays a listed miss. A case for tap 8 needs data later
than the strobe path by about four bits, and a training that rejects a tap on
which the last bit gets no strobe edge.

Paths longer than a word clock at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. A trial synthesis on the ss 100 C 1.60 V library, buffered by the
resizer without placement and timed with ideal clocks, showed paths of up to
21 ns against the 10 ns word clock: the deskew centre arithmetic, the tap
scores, the offset search's counts of ones, the PRBS7 error sum and the gate
search's interval arithmetic.

Fix. Each trainer registers its burst verdict and waits a clock for it, the
deskew arithmetic runs in registered stages that settle in a wait state, the
PRBS7 sum is registered, and the gate search finds its position one bit at a
time, which needs no adder. The same trial then met every path with 0.59 ns to
spare. That trial is no sign-off: the flow's placement, clock tree and 5 %
derate are still to come.

Block-local temporaries in clocked processes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. Search temporaries declared inside an ``always_ff`` with an asynchronous
reset made ``read_slang`` warn that their asynchronous load value was missing,
and loop bounds that depend on a loop variable made Icarus warn that the
``always_comb`` cannot be synthesised.

Fix. The temporaries are ``always_comb`` arrays, and the tap choice is one loop
with constant bounds.

Reset test read too few outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. The vector that gathers the outputs was sized by an expression that came
to 444 bits, and the 47 most significant bits of the 491 were dropped.

Fix. The vector is as wide as the outputs, 498 bits with the slave code, and
the test prints the number of bits it checked.

Slave step compared against the code before it
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. The first ``slave_code`` kept the side of the update before a step.
After a step down from 19 to 18, with the loop dithering between 17 and 18,
the next update at 17 made a second update below in a row, and the slave
walked on to 17, the lower code of the dither. The unit test
``tests/rtl/slave_code_tb.sv`` showed it in its case
``follows_a_drift_of_one_code_down`` (logic alone, no model).

Fix. A step clears the filter's history, so the next two updates are compared
against the new code. An update on the word clock of a step is not counted.

Slave resting on the lower code of the dither
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. With the slave on the upper code of the dither, three cases that passed
before fail, as the table above gives. All three sit at an end of the deskew
or trim reach. To see whether the resting code itself moved them, a copy of
the filter counted a master code equal to the slave's as below, so that the
slave rests on the lower code, one code longer.

Not kept. That run (model, ``make logic`` on a copy of commit 66b906f with the
one comparison changed) passed those three, but flagged
``deskew_eye080_tap164p9_offset1`` (0x5500) and failed
``dll_flip18_drift19``, whose slave then drops from 18 to 17 at lock and
follows the drift only to 18. Either resting code leaves some case within one
code of a reach, so the cases stay listed misses and the filter keeps the upper
code, which follows a drift of one code either way.

Slow code read as alive while the DAC settles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. ``make model-params`` on the circuits with the clock driver's delayed
outn path wrote the parameter files in ``tests/cases`` with the start-edge
tables, and the logic bench (``python3 tb/run_logic.py``, model, 319 CPU s)
on them failed 5 of 27 cases: the four deskew cases listed before, with the
same figures, and ``dll_stall_slow_codes``. In that case codes 0 to 11 stall. The new tt table
puts code 15 on the early side (1249.8 ps against a target of 1277.9 ps), so
the coarse search steps from 15 to the stalled code 7, where the loop read
early again and stepped on to code 0. A monitor of the loop showed why. The
loop updated every four word clocks and read the detector as it stood 10 to
20 ns after a code step, while the new file's DAC settles in 16.4 ns (14.9 ns
in the old one), so decisions of the code before the step set the activity
flag and held ``early``. From code 0 the search tracked up through the stalled
codes one update at a time, the slave line followed a stalled code, gate
training timed out at 0.76 us and the loop stood at the stalled code 12
(worst slicer 258.7 ps from its eye centre).

Clearing the flag for two word clocks after each step was tried first. It
left the flag set only after the update had read it, since the two-flop
synchroniser reads the flag as it stood two word clocks earlier, and the loop
then saw every code as silent and stopped at code 0 with a range error (the
same case, one run).

Fix. ``dll_loop`` updates every six word clocks, 60 ns. It holds the activity
flag clear for three word clocks after each code step and samples the flag and
``early`` 40 ns after the step, so both come from a window 30 to 40 ns after
it, and the update reads them through the synchroniser at 60 ns. The parameter
files give the DAC 12.7 ns (ss_cold) to 18.3 ns (ss) to settle after an
8-code step, and the code before the step can still give a decision one line
delay and one detector resolve time later, at most 20.4 ns after the step at
ss. The window opens 9.6 ns after that. The master DLL design notes give the
window's timing. The rules of the search, the tracking and ``slave_code`` are
unchanged. The sequencer's DLL time-out stays at 1.5 us, the lock row's limit.

``tests/rtl/dll_window_tb.sv`` (``make test``) runs the loop alone against a
detector that takes each code one settling time after the step, with codes
below 12 stalled and the flip at 15. It settles at 18.3 ns and at 27.5 ns, and
the loop must track over the flip and never on a stalled code. In a scratch
run the loop before the change failed both cases and tracked down to code 6.

The longer period hid the planted bug of ``slave_code_held_in_bursts``, a
filter told that the lines are always quiet, which ``tests/test_rtl.py``
applies to a copy. The copy stepped 14 times, never inside a burst, and the
case passed. The logic's PRBS7 reads come every 13 word clocks, and with
drifts three bursts apart every step fell at one of two phases of the reads,
both between bursts. The case now drifts after every fourth burst and reads 52
bursts. The copy then stepped 14 times, 3 of them inside a burst, and failed,
while the design passed (model, one run each).

On the parameter files that ``make model-params`` measured on the
standard-threshold front end, the copy's 14 steps again all fell between
bursts, since 52 word clocks between drifts leave the updates at only three
phases of the reads, and ``tests/test_rtl.py`` failed in a ``.ci/run``. The
copy was still caught, but by a model assertion that a strobe edge entered
the lines while the slave bias settled, not by the case's own check. The case
now drifts after every fifth burst and reads 65 bursts, and 65 word clocks
move the updates one word clock against the reads, so the steps fall at all
six phases. The copy then stepped 15 times, 2 of them inside a burst, on the
new tt file and 15 times, 1 inside a burst, on the file before it, and failed
on the case's check both times, while the design passed both times (model,
one run each).

The logic bench (model, ``python3 tb/run_logic.py``) ran before the change, on
commit db9be33 in a scratch copy, and after it with the hold case's new
drifts, on the same machine while other simulations shared its 8 cores. It
took 152.6 and 170.3 CPU s under ``/usr/bin/time``, the hold case's 12 more
bursts among them. ``dll_stall_slow_codes`` now passes. The loop locks
at code 13 there, training ends in 28.84 us and the worst slicer samples
33.9 ps from its eye centre. No other case changed its result. The failures
fell from 5 of 27 to 4 of 27.

====================================  ========  ========  ==========  ==========
Corner file and case                  Lock      Lock      Training    Training
                                      before    after     before      after
                                      (ns)      (ns)      (us)        (us)
====================================  ========  ========  ==========  ==========
tt, ``train_tt``                      450       670       28.62       28.84
ss, ``train_ss_skew50``               410       550       28.57       28.71
ss_cold, ``train_ss_cold_skew50``     370       550       28.55       28.73
ff, ``train_ff``                      490       730       28.67       28.91
====================================  ========  ========  ==========  ==========

The lock is timed from the loop's enable to ``locked``, which the bench now
prints for every training. The lock times before the change come from the same
``train`` cases run alone on the logic before the change with that print added.
Training stays under the plan's 30 us and the specification's 40 us. The
worst slicers of the corner files moved only at ss, from +30.3 to -31.0 ps,
for a cause not traced. The loop's code at the end of training moved by one
at ss_cold (30 to 29) and ff (4 to 5).

Synthesis (``make rtl``) gives 36765 cells and 319003 um2 with no latch,
against 36962 cells and 319453 um2 on commit db9be33 with the same tools, and
Verilator's lint passes. The reset test (``make reset``) finds 0 unknown bits
of 498 outputs, before and after the change.

The ``dll`` bench at tt (schematic) locked in 683.9 ns from the reset release
against 463.9 ns before, with the same lock code and dither. Its run is
220 ns longer, and its CPU time is in the master DLL design notes under
"Update every six word clocks". The other corners were not run.

The lane, whose record holds one update of the loop at the new period, read
no early decision at tt when its loop was preset to the lower code of the
model's dither. It now presets the loop to the model's lock code, and
``dll_dither`` and ``dll_code_match`` are met at every corner (lane design
notes, "Loop preset on the lower code of the model's dither").
