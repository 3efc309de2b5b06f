Slicer design notes
===================

These notes record the design failures met on the slicer and the phase detector, with their cause and fix. Every figure below comes from schematic simulation with the slicer testbench.

Offset from series steering switches
------------------------------------

The first trim DAC steered each binary unit to ``fp`` or ``fn`` through a pair of series switches. The switches hung a code-dependent load on the first-stage nodes, and at code 32 the threshold sat at +37 mV (tt) with no trim current flowing at all.
The units now drive ``fp`` and ``fn`` directly and are switched at their gates. Both nodes carry the same set of devices, so at code 32 the current and the load balance.

Unit gates kicked by the tail
-----------------------------

The tail node rises by about 0.4 V when the clock fires and couples into every unit gate. Gates driven by a bench source and gates driven by a small inverter bounced by different amounts, which gave -55 mV at code 32 and a 5.9 mV step at the midscale carry against a 0.6 mV average step (tt).
Every unit gate is now driven by an inverter whose strength scales with the units it drives, and every gate node carries the same inverter load per unit (dummy inverters on ``trimt`` and on the fixed units). The code-32 offset dropped to below 1 mV at tt.

Trim step against unit length
-----------------------------

The step depends steeply on the unit length. A unit of 0.42/1 gave 0.6 mV a code and 0.42/0.15 gave 113 mV a code (tt). A length of 0.65 um gives 4.5 to 6.2 mV a code at tt.

Kit resistor ignores the instance multiplier
--------------------------------------------

The detector's dividers were first written as one resistor instance with ``m``. The kit's resistor subcircuit passes ``mult`` on for mismatch only, so every branch came out as a single 17.5 kohm resistor and the sampled level sat near 0.9 V, above the slicer's input range. The branches are now written as explicit parallel instances.

Open items
----------

The following rows are not met and stay open:

* The trim step is 13 mV a code at ss and 7.8 mV at ss_cold (limit 6 mV at every corner). The units are biased by the full gate drive from the tail and do not track the input pair's transconductance at the hot corner. A trim that tracks the input pair (an auxiliary pair on a DAC voltage, or units biased from a replica) is the next attempt.
* The bisection of the threshold at ss gives inconsistent values near code 32 (+49, +64 and -49 mV at codes 31, 32 and 33), which points to decisions that do not complete within the run.
* Resolve time for 6 mV is 535 ps at tt, 492 ps at ss and 727 ps at ss_cold (limit 400 ps at ss). The latch regenerates slowly because its NMOS pair works near threshold at the 0.5 V output common mode.
