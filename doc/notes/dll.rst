DLL lines and control DAC: design notes
=======================================

Pulses lost at long delays
--------------------------

Cause: a starved stage needs its output to swing past the next threshold within
the 625 ps half period. Above about 190 ps a stage the pulse shrinks from stage
to stage and the line output stops toggling, while a lone edge still passes.
With a base current of 8 LSB the line stalled at the low codes at every corner,
ff included, so the longest delay at ff could not reach 1.15 T.

Fix: the DAC's base current is 24 LSB, which holds code 0 at ff just short of
the stall. At the slower corners the lowest codes still stall (the bench prints
``stalled_codes``). The loop climbs from the shortest delay and stops at T, so
it never reaches them.

Delay taken modulo T
--------------------

Cause: the first bench paired the third rising edge of ``ref`` with the third
of ``out``. When the first pulse was lost after start-up, the pairing added one
period, and code 1 read 4.2 ns at tt.

Fix: the bench follows one steady edge stage by stage, each stage being shorter
than T/2, and counts a code as stalled when ``out`` no longer swings rail to
rail.

Reference spread across corners
-------------------------------

Cause: a resistor from vdd to an NMOS diode sets (vdd - Vgs)/R, which fell to
0.63 of its tt value at ss_cold. The line then missed 0.85 T at code 63 at
ss_cold while reaching the stall at ff.

Fix: a self-biased reference holds the resistor at one NMOS gate-source
voltage. The remaining spread is mostly the resistor's own corner.

Reference without headroom at ss_cold
-------------------------------------

Cause: in the first self-biased reference the PMOS diode took 1.3 V at ss_cold,
which left the follower NMOS with no drain-source voltage, and the reference
settled at a wrong point.

Fix: lvt NMOS for the sense and follower devices and a four-times wider PMOS
mirror.

Sources too small for the fast end
----------------------------------

Cause: stage sources of 2/0.3 um (PMOS) and 0.75/0.3 um (NMOS) ran out of
headroom at high current, so code 63 stayed at 1.3 ns at ss.

Fix: sources of 6/0.5 um and 2.2/0.5 um with switches of 2 and 1 um.

Slow bias settling
------------------

Cause: with the bias diodes at twice a stage's current, an 8-code step took
13.8 ns to settle to 1 LSB on ``vbn`` into the bias load of 96 static stages.

Fix: the diodes carry four times a stage's current and the unit sources get
2 LSB of reference per unit. The same step then settles in 7.4 ns (cycle
average of ``vbn``, tt, schematic). A full-scale step (code 0 to 63) still
takes 17.9 ns.

Slave line shortens the strobe's high time
------------------------------------------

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
