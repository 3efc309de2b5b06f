Real-number model and logic bench
=================================

The model in ``model/`` is one SystemVerilog module a block, written as the
block's equations with real values, and it runs in Icarus Verilog
(``iverilog -g2012``) around the real training logic of ``rtl/``. Each block
checks its inputs and counts every failed check in the parameter store's
``assertion_failures``, which every bench reads. The model runs on a 1 ps time
unit and all its delays are transport delays.

Design
------

================================  =========================================================================
Module                            Equation
================================  =========================================================================
``dram_model``                    per read request, 2T of static DQS low, a 2T preamble, BL16 edge-aligned
                                  with the strobe, a 1.5T postamble low, then DQS released (both legs 0 V).
                                  The burst starts a read latency plus a strobe return delay after the request.
                                  Each DQ carries its own skew.
``channel_model``                 pad voltage v(t) = sum over level changes of +-s(t - t_change), with
                                  s(t) = p(t) + s(t - UI) built from the one-UI pulse response p, for the
                                  victim and both neighbours
``preamp_model``                  out(t) = gain x (pole-filtered v(t - delay) - Vref + offset), and
                                  out = gain x offset while ``cal`` is high. The channel's step responses are
                                  filtered by the pole once, at time 0, since the preamp is linear.
``vref_ladder_model``             Vref = table[code]
``slicer_model``                  decides out(t_clk + aperture) > offset + (trim - 32) x trim step, and
                                  presents the decision one resolve delay after the clock, each slicer with
                                  its own aperture
``demux4_model``                  held in reset while the gate is closed, skips ``start`` samples, loads four
                                  samples (earliest in q0), holds q until the next opening, and raises
                                  ``clk200`` two samples after each load
``dqs_rx_model``                  out = (DQS + offset + idle x idle offset > 0), delayed by the receiver delay
                                  plus the untracked drift, falling edges also by the duty error
``dqs_gate_model``                takes the enable only while its input is low, delays a falling edge also by
                                  its duty change
``slave_bias_model``              delay = master line's table[slave code] one DAC settling time after a code
                                  step, the delay that the slave and deskew lines' stages see
``slave_line_model``              tap c: mux delay + (c + 1) x slave ratio x slave delay / 8 + tap c's offset,
                                  falling edges also by the tap's duty change, no output on a stalled slave
                                  code
``spine_model``                   delay = spine delay, a falling edge also by its duty change
``deskew_line_model``             delay = table[code] + (scale x table[code] + offset) x (slave delay / bias
                                  delay - 1), falling edges also by the code's duty change x (1 + scale x
                                  (slave delay / bias delay - 1)), no output on a stalled slave code
``clock_driver_model``            outp on the input's rising edge and outn on its falling edge, each with the
                                  driver delay plus its own phase trim, both outputs also by the strobe
                                  path's delay of that edge in a read from rest, for the first eight pulses
                                  after the input was low for more than one period
``master_line_model``             delay = table[code] one DAC settling time after a code step, no output on a
                                  stalled code (a negative table entry)
``phase_detector_model``          on each rising line edge, ``early`` = reference low at the edge plus the
                                  aperture offset, and ``decided`` toggles, both one resolve delay later
``gate_retimer_model``            enable rises at E + ``gate_ref_cycles`` x T + ``gate_tap`` x (master delay / 8)
                                  + enable delay, and falls ``gate_length_cycles`` x T later
``byte_model``                    the byte: DRAM, channel of the strobe (a delay), strobe path, master line,
                                  detector, retimer, slave bias and eight DQ, with the receiver's idle =
                                  ``gate_search`` or not the gate enable
================================  =========================================================================

A falling slicer's clock follows the strobe's falling edge, so its delay from
the driver is the rising slicer's path plus five duty changes, each a falling
edge's delay less a rising edge's.

    falling path = rising path + receiver duty error + gate duty change
                   + slave duty change[tap] + spine duty change
                   + deskew duty change[code] + (phase fall delay - phase rise delay)

``byte_model.strobe_delay`` adds them in this way, and the event path gives the
same sum, since ``dqs_rx_model``, ``dqs_gate_model``, ``slave_line_model``,
``spine_model`` and ``deskew_line_model`` each delay a falling edge by their
own duty change.

The untracked drift of DR15 is ``drift_per_kelvin`` times the difference
between ``byte_model.operating_temperature`` and the temperature at which the
parameters were measured, lumped into the receiver. The training bench measures
``drift_per_kelvin`` between the corner's temperature and the end of the
operating range farther from it, so it is the chord of a delay that is far
from linear in temperature. The model takes the slave and deskew lines as
following the master's relock exactly, so the slope holds the receiver, gate,
spine and clock driver alone.

The strobe receiver's idle leg is a setting of ``byte_model``,
``receiver_idle_offset``, at -0.24 of the swing. That is the transistor
receiver's least idle offset, 48 mV, against the strobe's +-200 mV behind the
channel. The block benches do not measure it. The receiver's own offset,
``receiver_offset``, is -0.05 unless a bench sets it. The receiver fails a
check when ``idle`` is unknown, when its own offset lies outside -1 to 1, or
when its offset with the idle leg in lies outside -1 to 0, since an undriven
strobe must then read low and a driven one must still toggle.

The bit-order rule of DR23 is checked at every gate opening once a bench sets
``byte_model.check_bit_order``. For each slicer the model computes
m = floor((strobe delay from the driver to the sampling instant - data flight
- DQ skew) / UI), where bit n is sampled by the edge that began bit n - m, and
fails when m exceeds 4. The data flight is taken as the strobe channel's delay,
since the DQ and DQS lines of the channel are alike.

The slave and deskew lines run on the slave bias, whose code is the logic's
``slave_code``, while the gate retimer keeps the master line's taps. The slave
bias is a copy of the master's DAC, so it reads the master line's table and
settling time. A bench that changes the master line's table copies it to
``slave_bias`` too, since both lines starve alike. The training bench measures
the slave, deskew and strobe-path decks on the bias of the lock code it finds,
18 at tt, the last code at which the detector reads late, while the slave
code rests on the upper code of the dither, 19 there. The model scales the
lines by the slave bias's delay, about 1.5 % a code, so it carries that
difference, and a lane run at the trained codes biases its slave and deskew
lines at ``slave_code``, not ``dll_code``.

The model asserts that the slave code holds while a burst is in the lines. A
burst is in them while the gate is open, and after the gate last passed an
edge for the longest strobe path from the pads, which bounds the lines'
share. A step of the slave code inside that time fails a check, and so does a
strobe edge that enters the lines within one DAC settling time of a step.
``byte_model`` counts the steps in ``slave_steps`` and those inside a burst in
``slave_steps_in_burst``. Steps while the logic's ``rst_n`` is low are not
counted, since a reset may come at any time.

Parameter file
--------------

You pass the file as ``+params=PATH``. Each line is ``name value`` or
``name[index] value`` in SI units, and a line that begins with ``#`` is a
comment. The names, their units and their meaning are listed once, in the
comments of ``model/model_params.sv``. A missing name or a line that does not
parse stops the simulation. The tables ``start_edge_rise_delay`` and
``start_edge_fall_delay`` are the one exception. A file without them gives
the first pulse after static low its ``first_pulse_rise_delay`` and
``first_pulse_fall_delay`` and the later pulses none, which is how the files
in ``tests/cases`` written before the tables run.

The logic bench reads the measured file of each corner, ``model_tt.txt``,
``model_ss.txt``, ``model_ss_cold.txt`` and ``model_ff.txt`` in
``tests/cases/``, which ``make model-params`` writes with the training bench's
block runs (schematic) and which you regenerate after a change to a block.
``tb/make_model_case.py`` writes the files of the special cases from typical
values typed from the datasheet's block figures, the strobe path budget and
the DLL notes. Their channel is a two-pole response with 600 ps of flight and
5 dB of loss at 800 MHz, and far-end crosstalk at the datasheet's -32.5 dB per
aggressor. ``model_eye055.txt`` and ``model_eye080.txt`` are the typical values
with a slower channel pole (0.492 and 0.718 GHz), whose PRBS7 eyes at DQ1
measure 0.555 and 0.802 UI with the training top. ``model_eye_known.txt`` has
a trapezoid channel, and ``model_garbled.txt`` and ``model_missing.txt`` are
broken copies of the typical file.

Training top
------------

``tb/training_tb.sv`` resets the logic, trains from ``train_start`` to
``train_done``, and prints the time and the codes as ``name = value`` lines.
It then runs the logic's PRBS7 checker for eight bursts (one PRBS7 period per
DQ) with the bit order checked, measures every slicer's eye at the trained
codes, steps the temperature to each end of the operating range (105 C, then
-40 C) without retraining, and measures again after each step. It exits
non-zero when training ends in a time-out, when ``train_done`` does not come
within 60 us, or when a model check failed. Compile and run it with

    iverilog -g2012 -o training_tb tb/training_tb.sv tb/levar_harness.sv model/*.sv rtl/*.sv
    vvp -n training_tb +params=PATH

==================================  ====================================================================
Figure                              Meaning
==================================  ====================================================================
``time_us``                         reset release to ``train_done``
codes                               ``dll_code``, ``slave_code``, ``coarse_tap``, and per DQ ``vref_code_dqN``,
                                    ``deskew_code_dqN``, ``phase_rise_dqN``, ``phase_fall_dqN``,
                                    ``trim_rise_dqN``, ``trim_fall_dqN``, ``start_rise_dqN``, ``start_fall_dqN``
``bit_order_rise_dqN``              m of each slicer
``eye_centre_*_dq1_ps``             the middle of the slicer's eye at 0 V, from the bit's start at the pad
``sampling_point_*_dq1_ps``         the clock edge plus the slicer's aperture, from the bit's start at the pad
``eye_left_*_dq1_ps``,              the distances from the sampling point to the eye's left and right edges
``eye_right_*_dq1_ps``
``margin_model_ps``                 the shorter distance from a sampling point to its eye's edges, worse slicer
``eye_width_dq1_ui``                the eye's opening at 0 V around the sampling point, worse slicer
``margin_1e12_ui``                  that opening less 2 x 7.03 x 3 ps of random jitter, in UI
``sampling_model_rise_ps``,         DQ1's worst sampling instant against the middle of its eye, each slicer,
``sampling_model_fall_ps``          on every instant from each burst's first bit (DR27, DR39)
``sampling_model_*_earliest_ps``,   the earliest and the latest of those instants against the same middle,
``sampling_model_*_latest_ps``      which the lane compares end with end
``temperature_step_hot_c``,         the steps to 105 C and to -40 C from the trained temperature, 0 at a
``temperature_step_cold_c``         corner that sits on that end
``sampling_shift_hot_*_dq1_ps``     DQ1's rising and falling slicers' moves after each step, untrained
``sampling_shift_cold_*_dq1_ps``    (DR15, DR34)
``sampling_shift_hot_byte_ps``,     the largest move of the sixteen slicers after each step
``sampling_shift_cold_byte_ps``
``sampling_drift_*_dq1_ps_per_k``   each slicer's move from -40 C to 105 C over 145 K
==================================  ====================================================================

With ``+trace=PATH`` the top also writes DQ1's codes, a line for each change
while training runs, which ``make plots`` draws.

The eye is the preamp's differential output around each slicer's own sampling
instants on the data bits of the PRBS7 bursts, its edges the nearest 0 V
crossings on either side over all instants, found in 8 ps steps and
interpolated. The crosstalk in the 1e-12 estimate is what the neighbours'
own PRBS7 sequences give over those bursts, not a worst-case alignment.

``sampling_model_rise_ps`` and ``sampling_model_fall_ps`` judge each sampling
instant on its own, as the lane does. The eye for them is bounded by the
latest 0 V crossing before any instant and the earliest after any instant,
each in the instant's own bit, so its middle does not move with the instants'
spread. Each instant's error is its place in the bit less that middle, and
the figure is the error of largest size, with its sign (positive samples
late). The first instants of a burst carry the strobe path's first-pulse
delay, so with m = 4 bit 0 is sampled by the first pulse after static low.
The training top stops when a slicer sampled no data bit or its eye does not
open.

The figures below come from the training top on the hand-written parameter
files (model, ``vvp -n training_tb +params=tests/cases/model_CORNER.txt``, on a
clean clone of commit bbb2ae7, the final training logic with the receiver's
idle leg). Every run ended with ``model_assertions = 0`` and exit status 0.

=============================  ===========  ===========  ===========  ===========
Figure                         tt           ss           ss_cold      ff
=============================  ===========  ===========  ===========  ===========
``time_us``                    17.78        17.70        17.69        17.83
``dll_code``                   15           25           35           7
``coarse_tap``                 0            1            2            1
m, DQ1 rising                  3            4            4            3
PRBS7 errors, 8 bursts         0            0            0            0
Sampling error, rising (ps)    -23.0        9.9          -12.6        -7.4
Sampling error, falling (ps)   -7.3         -11.5        1.3          12.9
``margin_model_ps``            247.7        252.1        270.8        269.2
``eye_width_dq1_ui``           0.866        0.843        0.887        0.885
``margin_1e12_ui``             0.799        0.776        0.819        0.817
Shift after +65 K (ps)         45.6, 45.7   45.0, 45.1   46.0, 46.1   46.8, 46.7
CPU time (s)                   3.8          5.0          5.4          5.5
=============================  ===========  ===========  ===========  ===========

The sampling error is the sampling point less the eye centre. The shift is
given for the rising and then the falling slicer. ``dll_code`` is the code at
the moment of printing, one of the two that the loop dithers between. The machine was shared with other simulations, and the same runs took
6.0 to 7.1 CPU seconds in the worktree shortly before, with the same figures.

Duty changes of the strobe path
-------------------------------

The training bench measures the slave and deskew lines' duty changes in the
same runs as their delays, so the decks cost no more time. ``model_slave``
pairs the reference's first falling edge with the output's first matching
edge at each tap (a rising edge where the tap inverts), and ``model_deskew``
pairs the first falling edges at each code. ``slave_duty_change`` and
``deskew_duty_change`` are those delays less the rising edges' delays, and the
bench refuses a missing falling edge or a change of a quarter period or more.

These are the duty changes of ``signoff sim signoff/levar.toml training``
(schematic) at the master's lock bias, with the receiver's duty error behind
the channel for comparison.

==================================  ===============================  ===============================
Duty change (ps)                    tt                               ff
==================================  ===============================  ===============================
Receiver, behind the channel        -31.5                            -36.4
Slave, codes 0, 2, 4, 6             -18.9, -26.9, -32.9, -41.0       -43.3, -54.4, -63.2, -75.6
Slave, codes 1, 3, 5, 7             5.3, -0.7, -9.3, -14.1           7.3, -0.9, -12.3, -20.2
Deskew, code 0 to code 31           -6.6 to -19.2                    -15.2 to -30.8
Clock driver trim reach             93.5                             81.6
==================================  ===============================  ===============================

An even slave code passes an odd stage, whose output inverts, and those taps
shorten the high time most. The trim reach is ``phase_fall_delay[7]`` less
``phase_rise_delay[0]``, the most that the clock driver can move the falling
slicer after the rising one.

Training at the measured parameters, before and after the duty changes were
carried (schematic blocks, model, ``signoff sim signoff/levar.toml training
--corner X``, before on commit 250f977). A sampling error is DQ1's sampling
point less its eye centre.

================================  ==========  ==========  ==========  ==========  ==========  ==========
Figure                            tt before   tt after    ss before   ss after    ff before   ff after
================================  ==========  ==========  ==========  ==========  ==========  ==========
``dll_code``                      16          16          30          30          6           6
``coarse_tap``                    1           2           0           0           0           0
``deskew_code_dq1``               24          12          0           0           10          14
``phase_rise_dq1``                2           0           1           0           3           0
``phase_fall_dq1``                6           7           5           4           6           7
``deskew_flag``                   0x0000      0x5500      0x0000      0x00ff      0x0000      0xffff
Sampling error, rising (ps)       -11.8       -24.8       -11.2       -28.4       -6.6        -1.1
Sampling error, falling (ps)      10.0        4.5         8.7         8.8         -3.9        -15.6
``margin_model_ps``               258.0       244.7       258.7       245.1       262.0       259.9
``block_cpu_s``                   150.0       164.3       117.0       112.4       191.7       180.2
================================  ==========  ==========  ==========  ==========  ==========  ==========

After the change every DQ at tt and ff trains its rising trim to code 0 and
its falling trim to code 7, and training flags the slicers whose crossings it
cannot centre, the even DQ's falling slicers at tt and all sixteen at ff. The
duty changes on the falling path add up to about -66 ps at tt (coarse tap 2,
deskew code 12) and -98 ps at ff (coarse tap 0, deskew code 14), against a trim
reach of 93.5 and 81.6 ps. At ss the slave and deskew lines lengthen the high
time instead (13.2 ps at slave code 0, 2.6 ps at deskew code 0, against a
receiver duty error of -42.8 ps), the byte sits at deskew code 0 before and
after, and the rising slicers, whose trim is now at code 0, are flagged.

The decks simulate the same time as before. The block CPU time moved by
+10, -4 and -6 % at tt, ss and ff between runs on the shared machine.

At the codes trained before the change (tt, slave code 1, deskew code 24) the
slave and deskew lines change the high time by 5.3 and -12.2 ps, about -7 ps
together. The gate's and the spine's duty changes were added later, as the
design failures below describe.

The hand-written parameter files carry the duty changes too, as
``tb/make_model_case.py`` describes. ``make logic`` before and after the change
(model, hand-written files, before on commit 250f977) gave these results
where a case's result or worst sampling point moved by more than 5 ps. Every
other case kept its result.

=========================================  ================  ================
Case                                       Before (ps)       After (ps)
=========================================  ================  ================
``train_tt``                               pass, 13.4        pass, 20.7
``train_ss_skew50``                        pass, -12.6       pass, 9.2
``train_ff``                               pass, -9.9        pass, -40.5
``dll_span_0p4t_2p3t``                     pass, -16.1       pass, 22.6
``dll_stall_slow_codes``                   pass, 13.4        pass, 20.7
``deskew_eye055_tap161p6_offset0``         pass, -41.1       FAIL, -49.0
``deskew_eye055_tap161p6_offset2``         pass, -44.5       FAIL, -51.7
``deskew_eye055_tap164p9_offset1``         FAIL, -48.9       pass, -38.7
``deskew_eye055_tap164p9_offset3``         pass, -40.0       FAIL, -50.9
``deskew_eye080_tap161p6_offset0``         pass, -34.8       pass, -25.8
``deskew_eye080_tap164p9_offset3``         pass, -26.4       pass, -33.2
=========================================  ================  ================

That is 25 cases and 2 failures before, and 4 after, in 125 CPU seconds. Three ``deskew_eye055``
cases newly fail. Before the change they sat within 5 ps of the 45 ps check,
early by the channel's tail as the listed misses below describe. Training
infers the operating tap's eye from training taps two to six taps away, whose
slave duty changes can differ from the operating tap's by the gap between an
even and an odd code. That is the likely cause of the added error, and no run
here has isolated it.

Logic bench
-----------

``tb/run_logic.py`` compiles the bench once and runs it case by case. You run
it with ``make logic`` or ``signoff sim signoff/levar.toml logic --corner tt``.
Each case prints its name and ``pass`` or ``FAIL`` as it ends, and the run ends
with ``failures = N`` and ``cases = M``. A failing case stays in the count.
The bench exits non-zero when Icarus is missing, when the compile fails, or
when a simulation ends without its results. Cases on one line of the table
below share one training. Every case also checks that no model assertion
failed, the first case of a simulation counting from time 0.

====================================  =================================================================  =============
Case                                  Checks                                                             Review item
====================================  =================================================================  =============
``train_tt``, ``train_ff``,           clean training at the corner's parameters, no flag, PRBS7          DR4, DR12,
``train_ss_skew50``,                  error-free over six bursts, every burst read as sent, every gate   DR25
``train_ss_cold_skew50``              passing exactly ten rising strobe edges, m <= 4, and every slicer
                                      within 45 ps of its eye centre, the slow corners with +50 ps of
                                      skew on the even DQ and -50 ps on the odd DQ
``bursts_varied_gaps``                three bursts with gaps of 0, 3 and 17 word clocks, all read as     DR7
                                      sent, every gate placed
``prbs_stuck_low_dq2``,               the checker counts errors of a stuck-low DQ and of a Vref at       review_prbs_stuck_low
``prbs_vref_above_eye_dq2``           code 63
``cal_fail_dq3_rising``               a slicer offset of 200 mV, outside the trim range, gives           DR4
                                      ``cal_fail`` on that slicer alone and a clean end
``no_dqs``                            no strobe at all gives the gate time-out and a clean end           DR3
``dll_span_0p4t_2p3t``                a master line from 0.4T to 2.3T locks within one code of T less    DR6
                                      the detector's aperture offset
``dll_stall_slow_codes``              a master line stalled at codes 0 to 11 locks the same way          DR16, DR24
``gate_return_sweep``                 the return delay stepped over one word clock in 64 steps of T/8,   DR3
                                      the receiver offset's sign alternating, DQS released between
                                      bursts, two gates after each gate training passing exactly one
                                      burst's edges
``single_burst_m4_earliest_close``    data half a UI ahead of the strobe so that training takes m = 4,   DR17, DR23
                                      the gate moved to close within one tap after 1.4 ns from the last
                                      strobe edge, all 16 bits of every DQ read as sent
``deskew_eyeE_tapL_offsetK``          eyes of 0.55 and 0.8 UI, taps of 161.6 and 164.9 ps, the data      DR2, DR12,
                                      delayed by 0 to 3 T/8 against the strobe, +50 ps of skew on the    DR22, DR25
                                      even DQ and -50 ps on the odd DQ, every slicer within 45 ps
``deskew_operating_taps_1_4_8``       the deskew cases together trained onto operating taps 1, 4 and 8   DR22
``slave_code_held_in_bursts``         after ``train_tt``, 40 PRBS7 bursts back to back while the lines    DR28
                                      slow by one code after every third burst twelve times: at least
                                      twelve slave code steps, none inside a burst, the slave within one
                                      code of the master, register 0x0d reads the code, PRBS7 error-free
                                      and every burst read as sent
``dll_flip18_drift19``                a master line whose detector flips at code 18, 1.5 % a code: the   DR40
                                      slave takes 18 when tracking starts and holds it while the loop
                                      dithers between 17 and 18, then under 24 PRBS7 bursts the lines
                                      slow by one code, and the slave steps once, to 19, outside every
                                      burst, with PRBS7 error-free and every slicer within 45 ps after
                                      the drift
``eye_measurement_known_answer``      on a trapezoid channel without crosstalk or preamp pole, sampling
                                      instants placed 200 ps and 500 ps into every bit find their eye's
                                      edges on the bit boundaries, the centre at 312.5 ps and the
                                      shorter distance as margin, each within 0.5 ps; instants that
                                      alternate between 250 and 420 ps (rising slicer) or 200 and
                                      380 ps (falling slicer) give worst edges of +107.5 and -112.5 ps
                                      against the eye's middle
``params_garbled_line_refused``,      a parameter file with a garbled line, or without
``params_missing_name_refused``       ``preamp_gain``, stops the simulation with its message
====================================  =================================================================  =============

The logic bench in the sign-off run of commit 1793a43 (model, the corner
files measured by ``make model-params``, the special cases from typed values)
gave these results, with deskew training on the PRBS7 read eye. A case's worst
sampling point is from its eye centre.

=========================================  ======  ===============================================
Case                                       Result  Worst sampling point (ps) or what failed
=========================================  ======  ===============================================
``train_tt``                               pass    20.1
``train_ss_skew50``                        pass    -20.8
``train_ss_cold_skew50``                   pass    27.0
``train_ff``                               pass    -32.4
``dll_span_0p4t_2p3t``                     pass    -21.6
``dll_stall_slow_codes``                   pass    20.1
``deskew_eye055_tap161p6_offset0``         pass    35.4
``deskew_eye055_tap161p6_offset2``         pass    44.4
``deskew_eye055_tap164p9_offset1``         FAIL    35.8, even DQ's falling slicers flagged
``deskew_eye055_tap164p9_offset3``         pass    30.7
``deskew_eye080_tap161p6_offset0``         FAIL    45.7, DQ7's rising slicer flagged
``deskew_eye080_tap161p6_offset2``         pass    -25.9
``deskew_eye080_tap164p9_offset1``         pass    -25.3
``deskew_eye080_tap164p9_offset3``         pass    -40.9
``deskew_operating_taps_1_4_8``            FAIL    operating taps 1, 3 and 4 seen
=========================================  ======  ===============================================

The 0.8 UI case fails on the DLL's one-code dither during training, which now
moves the deskew line (logic design notes).

Every other case passed, 3 of 25 failed, and no model assertion failed. In the
sign-off run of commit acb6f25, with training on clock-pattern crossings, 5 of
25 failed: ``train_ss_cold_skew50`` (-54.8 ps, falling slicers flagged), three
of the four 0.55 UI cases and ``deskew_operating_taps_1_4_8``.
``cal_fail_dq3_rising`` now sets 200 mV of offset, because the measured trim
reaches -153 to +149 mV at the slicer's input at tt, against about +-77 mV in
the typed file for which 100 mV was chosen.

``make logic`` on commit 7914cf7 (model, the corner files of ``make
model-params`` with each slicer's aperture, the deskew scale and the first
pulse, the special cases from typed values) failed the same three cases, in
341 CPU seconds on a busy machine. No model assertion failed.

=========================================  ======  ===============================================
Case                                       Result  Worst sampling point (ps) or what failed
=========================================  ======  ===============================================
``train_tt``                               pass    20.0
``train_ss_skew50``                        pass    21.4
``train_ss_cold_skew50``                   pass    -23.0
``train_ff``                               pass    -37.9
``dll_span_0p4t_2p3t``                     pass    -21.1
``dll_stall_slow_codes``                   pass    20.0
``deskew_eye055_tap161p6_offset0``         pass    36.3
``deskew_eye055_tap161p6_offset2``         pass    44.5
``deskew_eye055_tap164p9_offset1``         FAIL    -48.1, even DQ's falling slicers flagged
``deskew_eye055_tap164p9_offset3``         pass    27.3
``deskew_eye080_tap161p6_offset0``         FAIL    46.3
``deskew_eye080_tap161p6_offset2``         pass    -23.0
``deskew_eye080_tap164p9_offset1``         pass    -27.6
``deskew_eye080_tap164p9_offset3``         pass    -43.4
``deskew_operating_taps_1_4_8``            FAIL    operating taps 1, 3 and 4 seen
=========================================  ======  ===============================================

Every other case passed. ``train_ff`` moved from -32.4 to -37.9 ps, and
``deskew_eye080_tap161p6_offset0`` no longer flags DQ7's rising slicer but
samples DQ7's falling one 46.3 ps from its centre.

Results of ``make logic`` on a clean clone of commit bbb2ae7 (model,
hand-written parameter files), on the training logic before it took the lowest
coarse tap that centres the byte.

=========================================  ======  ===============================================
Case                                       Result  Worst sampling point from its eye centre (ps)
=========================================  ======  ===============================================
``train_tt``                               pass    -24.8
``bursts_varied_gaps``                     pass
``prbs_stuck_low_dq2``                     pass
``prbs_vref_above_eye_dq2``                pass
``train_ss_skew50``                        pass    -13.3
``train_ss_cold_skew50``                   pass    -18.3
``train_ff``                               pass    13.0
``cal_fail_dq3_rising``                    pass
``no_dqs``                                 pass
``dll_span_0p4t_2p3t``                     pass    -28.7
``dll_stall_slow_codes``                   pass    -24.8
``gate_return_sweep``                      pass
``single_burst_m4_earliest_close``         pass
``eye_measurement_known_answer``           pass
``deskew_eye055_tap161p6_offset0``         FAIL    -49.5
``deskew_eye055_tap161p6_offset2``         FAIL    -53.1
``deskew_eye055_tap164p9_offset1``         FAIL    -48.9
``deskew_eye055_tap164p9_offset3``         FAIL    -47.8
``deskew_eye080_tap161p6_offset0``         pass    -25.1
``deskew_eye080_tap161p6_offset2``         pass    -26.4
``deskew_eye080_tap164p9_offset1``         pass    -24.4
``deskew_eye080_tap164p9_offset3``         pass    -22.3
``params_garbled_line_refused``            pass
``params_missing_name_refused``            pass
``deskew_operating_taps_1_4_8``            FAIL
=========================================  ======  ===============================================

That is 25 cases and 5 failures in 131 CPU seconds. No model assertion failed.
Every one of the 64 steps of ``gate_return_sweep`` trained a gate whose two
checked openings passed exactly ten rising strobe edges, with either sign of
receiver offset.

Listed misses
~~~~~~~~~~~~~

These cases failed on the logic of commit bbb2ae7 and stay in the bench. On the
current logic ``deskew_eye055_tap164p9_offset1`` and
``deskew_operating_taps_1_4_8`` still fail.

* ``deskew_eye055_*`` (four cases): on the 0.555 UI eye the worst trained
  sampling points lie 47.8 to 53.1 ps early of the PRBS7 eye centre. Training
  centres each slicer between two crossings of a clock pattern, which follow
  one-bit runs, and the channel's tail moves the PRBS7 eye's opening edge later
  than those crossings. The bias grows with the channel's tail. With the
  settings of ``deskew_eye055_tap161p6_offset0`` (``+cases=train +skew=50
  +pd_aperture=-42.8``) the mean error of the 16 slicers was -3.0 ps on
  ``model_tt.txt``, -12.9 ps on ``model_eye080.txt`` and -39.9 ps on
  ``model_eye055.txt``. A scratch calculation that is not kept, on the victim's
  pulse response through the preamp's pole with Vref at half a long run's
  level and no crosstalk, put the steady PRBS7 eye's centre 12.4, 25.9 and
  70.6 ps after the clock pattern's on the same three files. The fix lies in
  the training logic, as the training logic design notes describe under
  "Heavy ISI puts the eye's centre after the clock pattern's".
* ``deskew_operating_taps_1_4_8``: training takes the best of operating taps
  1 to 4 (tap codes 0 to 3, the shorter path that keeps a preamble edge for
  bit 0), so taps 5 to 8 are never exercised. The deskew cases saw operating
  taps 1, 2, 3 and 4.

Design failures
---------------

Preamp faster than the transistors. The model's preamp was its gain and the
one pole of its small-signal response, and the lane's preamp output crossed
35 to 57 ps later than that pole predicts on the lane's own pad waveform
(sign-off run of commit fccfe71, all four corners). Its small-signal group
delay at 100 MHz is 76 ps at tt against the pole's 49 ps, the clocked slicers'
kickback adds about 15 ps, and a 0.2 pF ``vref`` bounced by +-15 mV with the
data (``vref_ladder``, front end notes). The training bench now puts the whole
front end behind the victim's pad in its channel deck, with Vref from the
ladder and both slicers clocked, and ``preamp_delay`` is how much later than
the one-pole model the output crosses Vref on the victim's pulse, the rising
and falling crossings averaged. The model delays the filtered pad voltage by
it.

Gate, spine and receiver duty. In the lane of the same working tree, once its
bias started settled (``signoff sim signoff/levar.toml lane``), the falling
slicer's clock came 13 ps (tt), 33 ps (ss) and 48 ps (ss_cold) earlier
against the rising one than the model put it. Reading the high time of each
node of the strobe path in those runs, the gate shortened it by 26 to 47 ps
and the spine by 11 to 22 ps, neither of which the model carried, and the
receiver by 8 ps at tt and ss where the model took 32 and 43 ps. The channel
deck timed the receiver on four pulses after a static low, when the pads'
mean was still settling. The model now delays the gate's and the spine's
falling edges by their own duty changes, measured in the channel deck and the
strobe deck, and the channel deck starts both strobe legs at half the swing.

DQS flight timed from the middle of the driver's edge. The pulse responses
start at the start of the driver's edge, and the strobe's flight was timed
from its middle, 40 ps later. The flight was also the median of four rising
edges after a static low, whose pads' mean was still settling, which made it
about 20 ps long. Together the model's strobe arrived about 20 ps early
against its data (600 ps from the edge's middle). The flight is
now timed from the start of each edge and averaged over the rising and
falling edges of the last three pulses, 621 ps at every corner against 619 to
620 ps in the lane.

Falling slicer's clock without the lines' duty changes. The model delayed a
falling slicer's clock by the rising path and the receiver's duty error alone,
while the transistor slave line changes a 50 % strobe's high time by -47 to
+6 ps at tt depending on the tap and the deskew line by up to 16 ps over its
codes (deskew line design notes). Training on the model then chose phase trims
for a falling edge later than the transistors give it. The training bench now
measures both lines' falling edges, and the model delays each falling edge by
the tap's and the code's duty change.

Receiver without an idle input. The model's receiver compared the strobe
against its own offset alone, and the harness did not declare the logic's
``gate_search``, so the logic bench and the training top stopped compiling
once the logic drove it. Before that output, ``gate_return_sweep`` failed on
every step with a positive receiver offset, because a released strobe read
high inside a search gate. The receiver now has the transistor receiver's
``idle`` input and idle leg, and ``byte_model`` drives ``idle`` from
``gate_search`` or a closed gate.

Slow start. Each block read its parameters through a linear search of about
a thousand names, and the channels' tables alone took 13 s to read. The search
now starts after the name found last, because tables are read in file order,
and a start takes 0.7 s.

History lost behind a shifting array. The channel kept 64 level changes and
shifted the whole array on every change, which cost 9 s in 200 bursts, and
evaluating a time eight bursts back read a truncated history, so the
measured eye changed with the number of bursts. The changes now sit in a ring
of 512 with a binary search for the newest change before the asked time, and
the channel fails a check when asked about a time older than its ring.

Crosstalk three times too large. The first hand-written channel took the far-end
crosstalk from the coupled line's coupling coefficients and gave -17.5 dB
against the victim at 800 MHz. On a clock pattern sent on every DQ at once,
every crossing moved by the same crosstalk, and the trained sampling points sat
17 to 57 ps late of the PRBS7 eye centre. The crosstalk now follows the
datasheet's -32.5 dB per aggressor, and training uses clock patterns on half
the byte at a time.

Checks on unknown inputs at time 0. Every input of the model is unknown until
the logic's asynchronous reset has acted, so the first run failed the checks of every block
at time 0. The harness now asserts reset with an edge at time 0, and the
checks skip time 0.

One aperture for both slicers (DR38). The aperture deck clocked the rising
slicer alone from a 50 ps edge through 50 ohm, with the falling slicer's clock
held low, and the model gave that aperture to the falling slicer too. The deck
now clocks each slicer from its own clock driver output, outp or outn, with
the other slicer clocked as in the lane. ``make model-params`` on commit
441faab (schematic) measured these apertures.

==========================  ======  ======  =======  ======
Aperture (ps)               tt      ss      ss_cold  ff
==========================  ======  ======  =======  ======
Rising slicer, behind outp  60.3    75.4    77.3     48.1
Falling slicer, behind outn 59.9    76.5    78.8     46.8
Old deck, rising alone      61.0    72.5    75.9     48.3
==========================  ======  ======  =======  ======

The old deck's figures are those of the parameter files of commit cae9e17,
written by ``make model-params`` before the change. The two slicers differ by
at most 1.5 ps, and the new deck moves the rising slicer by at most 2.9 ps
(ss), so the aperture does not explain the 30 ps of DR39.

A first version of the deck timed both slicers in one run from a 300 ps strobe
pulse, which left the falling slicer 300 ps of reset before its edge. At tt it
read 62.0 ps rising and 53.1 ps falling (``signoff sim signoff/levar.toml
training --corner tt`` before commit cd9d946). The strobe now starts low for
the rising slicer's search and high for the falling one's, so each slicer has
been reset since the operating point.

Deskew table scaled whole (DR38). The model multiplied the whole deskew table,
its intrinsic delay included, by the master's delay over the delay at which
the table was measured. The deskew deck now repeats codes 0, 16 and 31 on the
bias of the two master codes beside the lock code, and the model takes the
law fitted there. In the same runs, one DLL code below the lock code moved the
deskew line by these amounts.

==============================  ======  ======  =======  ======
Move for one DLL code (ps)      tt      ss      ss_cold  ff
==============================  ======  ======  =======  ======
Code 0, whole table scaled      13.0    7.2     6.1      19.9
Code 0, fitted law              12.5    7.0     5.4      18.7
Code 31, whole table scaled     18.1    9.9     8.1      27.9
Code 31, fitted law             15.8    9.1     7.5      23.4
``deskew_scale``                0.640   0.787   1.053    0.590
``deskew_scale_offset`` (ps)    264.6   153.0   -128.8   277.8
==============================  ======  ======  =======  ======

The fit's rms residual was 0.58, 0.38, 0.15 and 1.09 ps. The old scaling
overstated the move by at most 4.5 ps a code (ff, code 31), so it is not the
14 ps a code of the 0.8 UI logic bench case, which the line does move.

Steady strobe edges only (DR27, DR44). Every pulse of the model's strobe path
had the steady delay, while the chained path deck's first pulse from rest
reaches the rising slicer's clock later and the falling slicer's earlier than
the steady path, a narrower pulse.

==============================  ======  ======  =======  ======
First pulse less steady (ps)    tt      ss      ss_cold  ff
==============================  ======  ======  =======  ======
Rising edge, pad to outp        +19.9   +27.9   -2.9     +17.0
Falling edge, pad to outn       -8.3    -11.7   -7.5     -5.8
==============================  ======  ======  =======  ======

These are schematic figures at slave tap 1, deskew code 16 and trim code 4,
with the bias held on 100 pF, from the same runs. The clock driver model now
delays both outputs by the first pulse's own delays whenever its input was low
for more than a period, which a closed gate always gives. With m = 4 that
pulse samples bit 0 on the rising slicer, and with m = 3 the falling slicer's
first edge samples bit 0.

The training top on the measured parameter files of commit df93f08 (model,
``vvp -n training_tb +params=tests/cases/model_CORNER.txt``), with the new
terms and with them taken out (the falling aperture set to the rising one, a
deskew scale of 1 with no offset, no first-pulse delays), gave these figures
for DQ1. A mean is the sampling point less the eye centre, and a worst edge is
``sampling_model_rise_ps`` or ``sampling_model_fall_ps``.

=================================  =============  =============  =============  =============
Figure                             tt             ss             ss_cold        ff
=================================  =============  =============  =============  =============
Codes, new terms                   18, 2, 25,     36, 0, 14,     38, 1, 11,     8, 1, 7,
                                   2, 6           4, 4           3, 6           3, 5
Codes, terms taken out             the same       the same       the same       8, 1, 8,
                                                                                4, 5
m, both slicers                    4              4              4              3
Mean, rising (ps)                  -4.3           -9.5           +18.3          -14.8
Mean, falling (ps)                 +17.9          +8.1           +9.6           -9.7
Worst edge, rising (ps)            +24.7          +22.6          +22.1          -27.5
Worst edge, falling (ps)           +28.3          -11.9          +17.8          -28.2
Worst edge rising, terms out (ps)  -17.9          -14.1          +22.7          +18.6
Worst edge falling, terms out (ps) +28.7          +7.2           +16.8          +16.3
=================================  =============  =============  =============  =============

The codes are ``dll_code``, ``coarse_tap``, ``deskew_code_dq1``,
``phase_rise_dq1`` and ``phase_fall_dq1``. With m = 4 the first pulse's
rising edge samples bit 0 and its falling edge bit 1. At tt and ss, at the
same codes, the rising slicer's worst edge is late with the new terms and
early without them, as the first pulse's late rising edge (+19.9 and +27.9 ps)
would make it, and at ss the falling slicer's turns early (-11.9 ps) with the
first pulse's early falling edge (-11.7 ps). The runs did not print which
instant was worst. At ff the new deskew law trains DQ1 one deskew code and one rising trim
code lower, and the model now finds both slicers early on the mean, the
direction in which the lane missed in DR39.

The continuous lane of this branch (``signoff sim signoff/levar.toml lane
--corner ff`` on commit bc5efc6, schematic) trained on the new model at these
ff codes sampled 35.5 ps (rising) and 33.1 ps (falling) early on the mean of
its edges after the eighth UI, with no bit error in 138 bits and a sampling
margin of 207.7 ps against the model's 233.4 ps (12.4 %). The model's means
at the same codes are 14.8 and 9.7 ps early, so the model and the
transistors still disagree by about 21 and 23 ps at ff, against 27 and 32 ps
in DR39 and the 10 ps that DR39 asks for. That lane reads the falling slicer
with the rising slicer's aperture, 1.3 ps longer than its own at ff. The
lane's DLL sat one code from the trained one, which moves the deskew line by
about 19 ps at code 7 (fitted law above), and the model does not hold the code
through a burst (DR28), so that term is still missing.

Strobe edges of a read from rest without the channel (DR39). The model sent
the strobe to the pads as a pure delay and gave only the first pulse after
static low a delay of its own, measured on pads driven straight from the
40 ohm drivers. In the lane the strobe comes out of the channel after 2T of
static low, which follows a released strobe, and the pads' mean is still
settling for several pulses, so the first edges reach the slicer clocks late
(rising) and early (falling). The lane runs of commit a02446e at tt and
ss_cold and of commit ba13a3b at ss and ff (``signoff sim signoff/levar.toml
lane``, schematic, same circuits) were broken up edge by edge at every stage, ``strobe_rx``, ``strobe_gated``,
``strobe_shifted``, ``spine``, ``strobe_late`` and the slicer clocks, against
the driver's edge. On the steady edges (the 12th edge of a read onwards)
the lane's path and the model's at the lane's codes agree within a few ps a
stage.

=============================  ============  ============  ============  ============
Lane less model, steady (ps)   tt            ss            ss_cold       ff
=============================  ============  ============  ============  ============
Codes (tap, deskew)            0, 8          0, 19         1, 18         2, 13
Flight, rising/falling         +1.2/-0.7     +1.2/-0.6     +1.1/-0.7     +1.3/-0.8
Receiver                       +0.6/-3.2     +5.6/-7.0     +0.9/-3.0     +0.5/-1.3
Gate                           +0.7/+2.8     -3.5/+1.7     -0.8/+2.0     +0.0/+1.6
Slave line                     -3.7/-6.7     +3.6/-10.2    -0.2/-0.7     -0.9/-1.1
Spine                          +3.9/+4.8     +1.1/+3.6     +0.2/+0.2     +2.1/+4.4
Deskew line                    -0.4/-4.0     +5.8/-1.9     +0.3/-0.3     +0.9/-2.8
Clock driver                   -0.9/-1.3     -0.3/+3.7     +0.8/+0.4     +2.1/-0.4
Whole path                     +1.4/-8.2     +13.5/-10.7   +2.2/-2.1     +6.0/-0.3
Whole path, new deck           -1.8/-4.0     +4.5/-1.9     +1.8/-0.6     +3.4/+3.1
=============================  ============  ============  ============  ============

The last row takes the new path deck below, whose steady stages end eight
pulses into a read. The old deck's ended six pulses after a static low from
the operating point, and at ss its slave and deskew lines were 8.7 ps short
on the rising edge and 8.9 ps long on the falling edge against the new
deck's.

The first edges of each read part from the steady path by far more, and
mostly ahead of the gate. At tt the first rising edge is +30.6 ps late at
the pads and +10.0 ps more at the receiver's output, the first falling edge
-9.5 and -10.2 ps early, and the next pulses keep +6.5/-4.2 ps and
+3.7/-2.8 ps at the pads. The old path deck's receiver led by 7.7 and 5.8 ps
on its first edges instead, since its pads saw the drivers' own edges. At ff
the slave line at tap 2 adds -17.7 ps to the first falling edge. With m = 4
(ss_cold) the rising slicer's first edge samples bit 0, and with m = 3 (tt,
ff) the falling slicer's does, which made each corner's worst edge.

The path deck now sends the strobe through the lane's channel as a lane
read starts, and the model takes each of its first eight pulses' delays.
Here are the lane's edges from the driver's edge to the slicer clock, less
the new model's steady path at the lane's codes (mean of four reads), beside
the new deck's at its reference codes (scratch runs of ``bench/model_path.sp``
with each lane run's header and netlist and the sign-off's ngspice start-up
settings, schematic).

==========================  ===============  ===============  ===============  ===============
Edge after static low (ps)  tt, lane / deck  ss               ss_cold          ff
==========================  ===============  ===============  ===============  ===============
Rising 0                    +44.9 / +52.9    +70.0 / +63.6    +48.0 / +43.4    +51.3 / +45.7
Rising 1                    +10.0 / +11.9    +18.1 / +13.5    +9.3 / +6.9      +17.6 / +13.3
Rising 2                    +6.6 / +6.1      +11.7 / +6.5     +6.2 / +3.7      +12.4 / +6.7
Rising 3                    +1.0 / +4.0      +9.1 / +4.2      +4.4 / +3.0      +9.0 / +4.3
Falling 0                   -30.2 / -40.1    -48.5 / -63.8    -33.9 / -34.0    -39.8 / -36.2
Falling 1                   -16.0 / -17.0    -18.1 / -22.0    -14.8 / -14.4    -13.9 / -14.4
Falling 2                   -9.7 / -10.8     -12.1 / -14.0    -7.6 / -9.0      -7.7 / -8.8
Falling 3                   -9.2 / -7.1      -8.4 / -9.9      -5.5 / -6.3      -3.9 / -5.7
==========================  ===============  ===============  ===============  ===============

The pads agree within 1.5 ps on every first edge (+30.7/-9.3 ps in the deck
against +30.6/-9.5 ps in the lane at tt). Most of the rest is the slave
line, whose first-edge share grows with the tap: on the first falling edge
the lane's slave line adds -2.9 ps at tap 0 (tt), -6.6 ps at tap 0 (ss),
-8.8 ps at tap 1 (ss_cold) and -17.7 ps at tap 2 (ff), against the deck's
-13.0, -19.5, -8.5 and -13.4 ps at tap 1. The model takes the deck's delays
at every tap.

At tt the lane's falling edges kept about -8 ps to the end of the read
against the old parameters, the steady falling path's gap above, made of the receiver's duty error (the
channel deck times it on pulses that start at half the swing), the slave
tap 0's and the deskew code 8's duty changes, which the block decks give
3 to 4 ps apart from the lane, and the spine, 4 ps slower behind tap 0 than
behind the path deck's tap 1. The model takes a single spine delay. At ff
the lane's rising edges keep +6 to +8 ps to the end of the read, the steady
rising gap above, mostly the spine and the clock driver.

Each slicer's worst edge at the lane's codes, on the model before and after,
against the lane's. The model's figures after the change are worked out
from the model's equations with the new parameters at the lane's codes and
eye, because training on the new model picks other trims (tt: phase trims
1 and 7 against 2 and 6, ss_cold: 2 and 6 against 2 and 5, ff: 0 and 7
against 2 and 6). Each slicer's steady error is taken from the training
top's printed worst edge less the old start delay of that edge, and the new
error of each bit is that steady error, plus the steady path's move at the
lane's codes, plus the new start delay of the edge that samples the bit.

================================  ===========  ===========  ===========  ===========
Worst edge, rising/falling (ps)   tt           ss           ss_cold      ff
================================  ===========  ===========  ===========  ===========
Lane                              -22.8/-28.1  +63.8/-70.3  +31.8/-40.3  +34.4/-68.0
Model before                      -8.5/+14.3   +19.4/+10.8  -18.1/+5.4   +23.7/-20.8
Model after                       +6.7/-29.9   +73.4/-61.8  +28.5/-30.1  +39.6/-55.9
Lane less model before            -14.3/-42.4  +44.4/-81.1  +49.9/-45.7  +10.7/-47.2
Lane less model after             -29.5/+1.8   -9.6/-8.5    +3.3/-10.2   -5.2/-12.1
================================  ===========  ===========  ===========  ===========

The training bench on the new deck (``signoff sim signoff/levar.toml training
--corner tt``, commit 4fafd8d, schematic) measured the tt tables above, trained
dll code 14, coarse tap 0, deskew code 8 and phase trims 1 and 7, and gave
worst edges of -19.2 ps (rising) and +19.4 ps (falling) with a margin of
246.5 ps, where the old model trained trims 2 and 6 and gave -8.5, +14.3 and
254.4 ps. Its block runs took 397.9 CPU s, the path deck 145.8 of them
against 63.1 in the lane run of commit a02446e, on 8 busy cores. The logic
bench (``python3 tb/run_logic.py``, model) gave the same 27 results,
4 failing, before and after, because the parameter files in ``tests/cases``
predate the tables and keep the first pulse's delay alone. On copies whose
four corner files were the lane runs' own parameter files, once as measured
and once with the new deck's tables, 6 and 7 cases failed. The case that
changed its result is ``train_ss_skew50``, which passed at -24.9 ps and now
fails with DQ3's rising slicer 53.3 ps early, since training on the mean
cannot centre edges that the first pulses move by 40 to 64 ps (DR27). These
cases moved their worst sampling point (ps, measured files, then with the
tables).

=========================  ==============  ==============
Case                       Measured        With tables
=========================  ==============  ==============
``train_tt``               pass, +28.2     pass, -23.7
``train_ss_skew50``        pass, -24.9     FAIL, -53.3
``train_ss_cold_skew50``   pass, -26.9     pass, -20.9
``train_ff``               FAIL, +27.1     FAIL, -26.1
``dll_span_0p4t_2p3t``     pass, +34.6     pass, +23.7
``dll_stall_slow_codes``   FAIL, +251.8    FAIL, +257.8
``dll_flip18_drift19``     pass, -27.8     pass, -28.8
=========================  ==============  ==============

``train_ff`` and ``dll_stall_slow_codes`` fail on the lane runs' files with
or without the tables, and the four cases that fail on the committed files
fail on both copies. Those two failures were not looked into here. The files
in ``tests/cases`` now carry the tables, regenerated on the clock driver with
the delayed outn path, and ``train_ff`` passes on them (logic design notes,
"Slow code read as alive while the DAC settles").

The rising slicer at tt now misses by more, because its worst edge on the
model is the first pulse's bit 1 (+11.9 ps on a steady -5.2 ps), while the
lane's steady rising edges already sit at -18 ps. That 13 ps, and the 8 ps
of the falling slicer at ss_cold, are the eye centre's. Both lanes' eyes sit
later than the model's, on the odd bits by 11.7 (tt) and 9.6 ps (ss_cold),
on the even bits by 6.1 and 4.8 ps. The model's own eye on the lane's four
reads, built from its pulse responses, pole and preamp delay, sits 4 to 7 ps
later than on its PRBS7 bursts, so most of that comes from the two benches'
patterns. At ff the lane's eye sits 12.2 ps (odd bits) and 4.0 ps (even bits)
later, and at ss 17.4 and 2.8 ps. The rest is in the front end: on the same bits the lane's pads
cross Vref 2.2 ps early on rising and 3.4 ps late on falling edges against
the model's superposition (tt, 3.1 and 4.5 ps at ss_cold), and the preamp's
output 5.2 ps early and 6.8 ps late on the mean, spread to 13.7 ps early and
18.3 ps late, which the linear preamp does not have. The lane's odd-bit eye
opens 18.3 ps later than the model's on the same bits at tt, behind those
late falling crossings. No model term for that is measured yet.

The lane bench now prints that share beside ``sampling_model_error_ps``, as
``eye_centre_model_error_rising_ps`` and ``eye_centre_model_error_falling_ps``,
each slicer's eye centre in the lane less the model's
(``eye_centre_rise_dq1_ps`` or ``eye_centre_fall_dq1_ps`` plus the strobe's
flight), both from the start of the driver's bit. On the runs above they read
+11.7/+6.1 ps (tt), +2.8/+17.4 ps (ss), +4.8/+9.6 ps (ss_cold) and
+12.2/+4.0 ps (ff).

Where a slicer's edges straddle its eye centre, its signed worst edge can lie
on one side in the lane and on the other in the model, and the gap then jumps
by about twice the edge. At tt the lane's falling slicer read -19.9 ps
against the model's +19.4 ps, a gap of -39.3 ps, while its earliest and
latest edges lay within 2.3 and 10.0 ps of the model's. The lane now compares
each slicer's earliest edge with the model's earliest and its latest with the
model's latest, prints both gaps (``sampling_model_error_*_earliest_ps`` and
``sampling_model_error_*_latest_ps``), and takes the larger as
``sampling_model_error_*_ps``. The lane bench's analysis, rerun with that
comparison on the lane waveforms of the ``.ci/run`` of 67e7117 and the
training top rerun on each lane run's own parameter file (schematic), gives:

=====================================  ======  ======  =======  ======
Lane less model (ps)                   tt      ss      ss_cold  ff
=====================================  ======  ======  =======  ======
Rising slicer, earliest edge           -17.4   -9.1    -6.9     -12.3
Rising slicer, latest edge             -16.2   -9.5    -0.6     -8.2
Falling slicer, earliest edge          -2.3    -13.3   -13.4    -17.6
Falling slicer, latest edge            -10.0   -19.7   -8.9     -4.2
``sampling_model_error_ps``            -17.4   -19.7   -13.4    -17.6
Signed worst edges, as before          -39.3   -19.7   -44.6    -25.6
=====================================  ======  ======  =======  ======

Every gap is negative: the lane samples 1 to 20 ps earlier than the model
at both ends of each slicer's edges, which leaves DR39's 10 ps missed at
every corner.

Where the eye-centre gap comes from
   The lane's eye centre was split into the model's physics and the model's
   pattern, on the lane runs of commit db9be33 at tt and ss (``signoff sim
   signoff/levar.toml lane``, schematic, same figures as its ``.ci/run``). A
   scratch script outside the project rebuilt the model's front end on the
   lane's own bits: the three DQ's pulse responses from the run's parameter
   file superposed with the lane's data, through the preamp's pole and mean
   delay, folded like the lane's eye. Centres are from the start of the
   driver's bit, in ps.

   ==========================================  ==========  ==========  ==========  ==========
   Eye centre (ps)                             tt rising   tt falling  ss rising   ss falling
   ==========================================  ==========  ==========  ==========  ==========
   Lane, preamp output                         1055.1      1049.3      1077.3      1084.7
   Model's front end on the lane's bits        1048.0      1050.7      1077.0      1074.6
   Training top, its own PRBS7 bursts          1045.9      1041.1      1065.5      1074.7
   ==========================================  ==========  ==========  ==========  ==========

   The first row less the second is the model's physics, +7.1, -1.4, +0.3
   and +10.1 ps. The second less the third is the pattern, the lane's four
   reads against the training top's 184 bursts, +2.1, +9.6, +11.5 and
   -0.1 ps. Each is up to about 11 ps, and they fall on different slicers.

   Crossing by crossing on the same bits, the lane's pads cross Vref 2.2 ps
   (tt) and 3.5 ps (ss) early on rising edges and 3.2 and 5.0 ps late on
   falling edges against the superposition, and the preamp output 1.2 and
   1.0 ps early and 2.2 and 4.6 ps late against the pole on the lane's own
   pads, spread from -8.7 to +13.0 ps. On the channel deck's single pulse the
   preamp's rising crossing is instead the later one, 45.8 against 37.8 ps
   beyond the pole at tt and 54.7 against 51.2 ps at ss, so a fixed delay for
   each edge direction would move the model the wrong way on PRBS7 and was not
   added. The physics share depends on the pattern through the pads' and the
   preamp's large-signal behaviour, which the linear model does not have.

Against the transistor lane
---------------------------

The lane runs at the codes that training found on the model, and the table
compares each stage of the rising strobe path, read from the lane's waveforms
over its last strobe edges, with the model's parameters at the same codes.
The figures come from the sign-off run of commit 1793a43 (``signoff run
signoff/levar.toml``, bench ``lane``, schematic blocks), with the model's
stage tables moved onto the chained path deck (training bench notes).

====================================  ======  ======  =======  ======
Lane less model (ps)                  tt      ss      ss_cold  ff
====================================  ======  ======  =======  ======
Receiver                              -0.4    +0.3    -0.1     -0.2
Gate                                  +1.3    -0.9    -1.1     +0.4
Slave line at the trained tap         -1.9    +4.8    +6.0     +3.0
Spine                                 +1.2    +2.5    +0.7     +0.8
Deskew line at the trained code       -3.6    +10.7   +1.6     +6.2
Clock driver at the trained trim      +1.2    +0.9    +0.7     +0.3
Whole rising path                     -2.2    +18.3   +7.7     +10.5
Rising slicer's error, lane           +3.1    -10.4   +18.7    -26.9
Falling slicer's error, lane          +2.0    -24.5   +6.5     -31.7
``margin_model_error_pct``            2.5     14.2    9.3      10.7
====================================  ======  ======  =======  ======

The lane's last strobe edges fall where its DLL has moved one code from the
code that training found (19, 35, 37 and 7 against 18, 36, 38 and 8), which
moves the slave and deskew lines by several picoseconds, while the model's
figures are at the trained code. Runs of commit be6133f (22d956c at ff),
before the deskew line followed the master's delay and before training moved
to the PRBS7 read eye, gave whole-path gaps of -4.5, +10.4, +14.2 and -1.0 ps
and sampling errors of -24.2, -24.5, -23.4 and -41.4 ps on the same deck.

Before the chained deck, in the sign-off run of commit acb6f25, each stage's
delay came from a deck that drives the stage with an edge of its own, and the
whole rising path was 27.2, 21.2, 30.5 and 54.2 ps shorter in the lane than in
the model at tt, ss, ss_cold and ff. The gate was 6.8 to 10.7 ps faster in
the lane, the slave line 9.1 to 26.0 ps and the clock driver 6.3 to 13.7 ps,
and the rising slicers sampled 31.5 to 78.5 ps early. A model that gave each
slave tap its own offset from the slave deck alone was tried then on measured
parameter files (training top alone, no lane). At ss_cold it took coarse tap 1
and flagged all eight falling slicers, since the odd slave taps there shorten
the high time by 29 to 35 ps and the even ones lengthen it by 40 to 45 ps, and
it was not kept. With the whole path anchored, training at ss_cold also takes
tap 1, and the falling slicers there end at phase trim 7 without a flag.

Not run
-------

The model's strobe edges are steps, so the idle leg that a search gate keeps
in moves no strobe edge in the model, while the transistor receiver's
crossings move on the channel's slow edges. The eye measurement scans in 8 ps
steps and skips an instant whose level has not crossed at the present edge
distance, which misses a crossing that returns within that distance.
