Slicer design notes
===================

These notes record the design failures met on the slicer and the phase detector, with their cause and fix. Every figure below comes from schematic simulation. The table comes from the slicer testbench. The figures in the failure notes come from the testbench of the time or from scratch transients of the slicer alone with the bench's 6 mV stimulus.

Design
------

The slicer has two stages. The first stage is a PMOS input pair on a tail switched by the inverted clock, with its outputs ``fp`` and ``fn`` reset low while ``clk`` is low. The second stage is a CMOS latch whose outputs ``op`` and ``on`` are held high through the reset. Its NMOS foot is switched by ``fp`` and ``fn``, so the side whose first-stage output rises first falls first, and no current flows once the latch has decided. Inverters buffer ``op`` and ``on`` into the output drivers and a small keeper holds ``q`` and ``qb`` between decisions.

The trim is a second PMOS pair, half the size of the input pair, on the same tail. Two R-2R ladders set its gates, ladder A to ``vdd*(64 - code)/64`` and ladder B to ``vdd*code/64``. A resistor to ``vss`` on each gate and one across them bring the common mode to 0.28 of ``vdd`` and the difference to 0.17 of the ladder difference.

The following figures come from ``signoff sim signoff/levar.toml slicer --corner X`` at each corner, schematic. The CPU seconds are the user time of each whole run.

=================== ===== ===== ======= =====
Figure              tt    ss    ss_cold ff
=================== ===== ===== ======= =====
resolve_ps          254.8 331.8 316.9   196.5
trim_step_max_mv    5.34  4.97  5.16    5.16
trim_range_mv       152.9 146.9 147.6   159.6
offset_code32_mv    -0.38 -0.38 -0.38   -0.38
aperture_ps         61.8  75.9  79.0    47.6
aperture_lane_ps    61.9  73.6  77.1    47.8
pd_aperture_ps      -54.8 -66.5 -68.9   -43.0
slicer_ua           184.7 176.7 150.8   195.4
CPU seconds         429   402   454     614
=================== ===== ===== ======= =====

Both apertures are the time from the clock's 50 % crossing to the crossing of the input difference at the slicer's pins that the slicer just resolves. A positive aperture means that the slicer still takes a data crossing that comes after the clock edge. The bench bisects the arrival of a step until the decision flips, then takes both crossings from one run at the boundary. ``aperture_ps`` uses a -10 to +10 mV step at 0.5 V common mode through 300 ohm. ``aperture_lane_ps`` uses the lane's stimulus, described below. Against the table before the lane search was added, ``slicer_ua`` moved by 0.1 uA at tt and ss_cold, with the time steps that the larger circuit takes, and every other figure is unchanged.

The offset search resolves 0.25 mV. The smallest trim step the bench found is 4.0 mV (ss and ss_cold), so the trim is monotonic at the sampled codes at every corner. The bench samples the steps at both ends and on both sides of code 32. The ladders are linear in the schematic and the trim pair compresses towards the ends of the range, so the largest step lies at mid-scale and the smallest at the ends. Ladder mismatch at the major carry needs the mismatch bench, which is not built yet.

Aperture under the lane stimulus
--------------------------------

In the lane the slicer sees the preamp's output, a large difference with slow edges at the preamp's common mode, not a small step. For ``aperture_lane_ps`` the bench drives the pad as the lane does and puts the pad receiver, the Vref ladder and the preamp in front of the slicer, as in ``dq_slice``. A source steps from 0 to vddq through 49 ohm, the DRAM's 40 ohm driver and the channel's 9 ohm of DC resistance, with a linear 480 ps ramp. The channel's step response at the pad crosses its middle at 0.57 mV/ps and settles at 275.7 mV (scratch run of the channel with the DRAM bench and three pad receivers at tt), and the ramp has that slope at the middle. The bench sets the Vref code nearest half the pad's high level, as the lane does. The preamp output reaches the slicer's own pins through two joins that stand open in every other search, and the 300 ohm sources stand open during the lane search. The slicer's clock then fires its first edge 0.7 ns later, which leaves room for the ramp and the preamp's delay.

The stimulus at each corner, from the same runs:

=================================== ===== ===== ======= =====
Quantity                            tt    ss    ss_cold ff
=================================== ===== ===== ======= =====
Pad high level, mV                  275.3 280.2 273.4   266.4
Vref code                           30    33    31      27
Difference before the step, mV      -290  -263  -447    -298
Difference at the run's end, mV     332   303   431     349
Common mode at rest, mV             483   466   413     501
Common mode at the crossing, mV     625   601   528     656
=================================== ===== ===== ======= =====

The resting common mode is the preamp's output common mode. The ff column comes from the ff run. The other three come from scratch copies of the bench that stop after the Vref choice, since the runs above printed only the common mode at the crossing. The common mode at the crossing includes the slicer's kickback, which lifts both inputs when the tail fires.

Under this stimulus the aperture moves by +0.1 ps at tt, -2.2 ps at ss, -1.9 ps at ss_cold and +0.2 ps at ff against the small step. The difference is smaller than the 10 ps between the small step and the detector's sharp ramp. The lane's sampling error must add ``aperture_lane_ps``.

The bench steps the pad one way only, low to high, as the small step runs one way. A scan of the pad step's start in 40 ps steps, from 600 ps before the clock edge to the edge, gave one change of decision at tt, so the bisection meets a monotonic decision there (scratch copy of the bench, 16 runs). The other corners were not scanned.

Offset from series steering switches
------------------------------------

The first trim DAC steered each binary unit to ``fp`` or ``fn`` through a pair of series switches. The switches hung a code-dependent load on the first-stage nodes, and at code 32 the threshold sat at +37 mV (tt) with no trim current flowing at all.
The units were then switched at their gates, with the same devices on both nodes. The units were later replaced by the trim pair (see below).

Unit gates kicked by the tail
-----------------------------

The tail node rises by about 0.4 V when the clock fires and couples into every unit gate. Gates driven by a bench source and gates driven by a small inverter bounced by different amounts, which gave -55 mV at code 32 (tt).
Every unit gate was then driven by an inverter in step with the units it drove. The trim pair that replaced the units has its gates on two matched ladders with the same source resistance, so the kick is common mode.

Trim step that did not track the input pair
-------------------------------------------

Current units from the tail with their gates at ``vss`` carried a current set by the full gate drive, while the input pair's transconductance falls when hot. The step was 14.4 mV a code at ss and 4.5 mV at ff.
The trim is now a pair of the input pair's device type at the input's common mode, so the ratio of the two transconductances is a ratio of widths at every corner. The step is 4.0 to 5.3 mV at every corner.

Trim common mode moving with the code
-------------------------------------

The first trim pair had ladder A on one gate and a fixed divider on the other. Ladder A moved the common mode of both gates with the code, so the trim pair ran strong at one end of the code range and weak at the other. Code 0 gave -87 mV and code 63 more than +236 mV (tt).
Ladder B now carries the code where ladder A carries its inverse, so the two gates always add up to ``vdd``. Tying the end leg of ladder A high and that of ladder B low puts code 32 at zero difference.

Decision memory through the output stage
----------------------------------------

A gate whose drain is ``q`` loads the latch output that drives it with a capacitance that depends on the state of ``q``. With NMOS drivers of ``q`` and ``qb`` on the latch outputs, a slow input ramp gave alternating decisions over about 15 mV (tt). With PMOS drivers on the latch outputs, the slicer held its last decision over about 16 mV of input (ff).
Each latch output now drives one inverter, whose output is reset to the same level every cycle. A ramp of 0.5 mV a cycle, up and then down, flips the slicer within one step of the same point at tt, ss_cold and ff, and within two steps at ss (scratch transients).

Slow regeneration of the single-stage StrongARM
-----------------------------------------------

The first version resolved 6 mV in 538 ps at tt and 727 ps at ss_cold. Its PMOS latch devices had their bodies at ``vdd`` and sources near the tail, which raised their threshold, and the latch outputs settled near 0.7 V with both halves of the latch barely on. Moving the latch to lvt devices and buffering the outputs gave 543 ps at ss.
The two-stage slicer with the switched foot resolves 6 mV in 332 ps at ss. A second-stage tail on ``clk`` was tried first. It fired before the inverted clock started the first stage, so the latch decided on its own offset, and it drew 450 uA once the foot devices were added. The foot switched by ``fp`` and ``fn`` needs no clock and draws no current after the decision.

Kit resistor ignores the instance multiplier
--------------------------------------------

The detector's dividers were first written as one resistor instance with ``m``. The kit's resistor subcircuit passes ``mult`` on for mismatch only, so every branch came out as a single 17.5 kohm resistor and the sampled level sat near 0.9 V, above the slicer's input range. The branches are now written as explicit parallel instances.

Bench run time
--------------

The bench took 5.2 minutes a corner. It bisected 12 codes over +-300 mV with 13 runs each, and every run carried the detector, its slicer copy and two sets of trim ladders, whose kit resistors are costly to evaluate.
Each threshold search now takes the first clock edge, from the settled reset state, in a window placed from a code already found, with six or seven halvings. The aperture and detector searches also take the first edge with eight halvings. A search that ends on its window edge prints no figure. The bench took 77 to 103 s a corner under ``signoff sim``.

Lane stimulus slowed every search
---------------------------------

The first lane search hung the preamp on a second slicer pair of its own, clocked apart. Every search then carried two more slicers with their trim ladders besides the pad receiver, the Vref ladder and the preamp, and the searches before the lane search alone took about 9 minutes at tt. The preamp now joins the bench's own slicer only for the lane search, and the lane's clocks are gone. The lane's circuit still doubles the cost of each iteration of the other searches, since the Vref ladder alone holds 138 transistors (scratch run, 3.8 s against 1.8 s for one 0.95 ns threshold run). The bench now takes 402 to 614 CPU seconds a corner, of which the lane search takes about 73 s at tt.

Operating point ignored the pulse's first value
-----------------------------------------------

The bench first read the pad's high level from an operating point with the step source's first value set to vddq, and read 0 V. The operating point took the source's DC value. A DC source in series with the step now holds the pad high for that operating point.

Not run
-------

The lane stimulus leaves out the falling slicer that shares the preamp output in ``dq_slice``, so its input load and its kickback half a period earlier are missing. The 8 fF wires on the slicer's pins stand for the preamp's wires. The aperture was not measured for a falling pad step, nor for the smaller and slower crossings that follow a single bit behind the channel.

The trim step was measured at an input common mode of 0.5 V only. At 0.3 V and 0.8 V the slicer resolves 6 mV within 341 ps at ss and ss_cold (schematic, a scratch transient), but the trim pair then sits at a different common mode from the input pair, and the step there was not measured.
