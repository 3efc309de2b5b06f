Slicer design notes
===================

These notes record the design failures met on the slicer and the phase detector, with their cause and fix. Every figure below comes from schematic simulation. The table comes from the slicer testbench. The figures in the failure notes come from the testbench of the time or from scratch transients of the slicer alone with the bench's 6 mV stimulus.

Design
------

The slicer has two stages. The first stage is a PMOS input pair on a tail switched by the inverted clock, with its outputs ``fp`` and ``fn`` reset low while ``clk`` is low. The second stage is a CMOS latch whose outputs ``op`` and ``on`` are held high through the reset. Its NMOS foot is switched by ``fp`` and ``fn``, so the side whose first-stage output rises first falls first, and no current flows once the latch has decided. Inverters buffer ``op`` and ``on`` into the output drivers and a small keeper holds ``q`` and ``qb`` between decisions.

The trim is a second PMOS pair, half the size of the input pair, on the same tail. Two R-2R ladders set its gates, ladder A to ``vdd*(64 - code)/64`` and ladder B to ``vdd*code/64``. A resistor to ``vss`` on each gate and one across them bring the common mode to 0.28 of ``vdd`` and the difference to 0.17 of the ladder difference.

The following figures come from ``signoff sim`` of the slicer bench, schematic.

=================== ===== ===== ======= =====
Figure              tt    ss    ss_cold ff
=================== ===== ===== ======= =====
resolve_ps          254.8 331.8 316.9   196.5
trim_step_max_mv    5.34  4.97  5.16    5.16
trim_range_mv       152.9 146.9 147.6   159.6
offset_code32_mv    -0.38 -0.38 -0.38   -0.38
aperture_ps         61.8  75.9  79.0    47.6
pd_aperture_ps      -54.8 -66.5 -68.9   -43.0
slicer_ua           184.8 176.7 150.9   195.5
=================== ===== ===== ======= =====

The offset search resolves 0.25 mV. The smallest trim step the bench found is 4.0 mV (ss and ss_cold), so the trim is monotonic at the sampled codes at every corner. The bench samples the steps at both ends and on both sides of code 32. The ladders are linear in the schematic and the trim pair compresses towards the ends of the range, so the largest step lies at mid-scale and the smallest at the ends. Ladder mismatch at the major carry needs the mismatch bench, which is not built yet.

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
Each threshold search now takes the first clock edge, from the settled reset state, in a window placed from a code already found, with six or seven halvings. The aperture and detector searches also take the first edge with eight halvings. A search that ends on its window edge prints no figure. The bench takes 77 to 103 s a corner under ``signoff sim``.

Not run
-------

The trim step was measured at an input common mode of 0.5 V only. At 0.3 V and 0.8 V the slicer resolves 6 mV within 341 ps at ss and ss_cold (schematic, a scratch transient), but the trim pair then sits at a different common mode from the input pair, and the step there was not measured.
