Deskew line design notes
========================

NMOS-switched loads distorted the duty cycle
--------------------------------------------

Cause. A load behind an NMOS switch charges only to vdd minus a threshold, so it
slows a rising node much more than a falling one. In a chain of inverting stages
every node then stretches one phase and shrinks the other. At the higher codes
the inner pulses vanished and the line stopped toggling.

Fix. Each load is a pair of MOS varactors on the node, an NMOS gated by the bit
and a PMOS gated by its complement. The pair adds about the same charge on both
edges.

Binary loads spread over all nodes gave uneven steps
----------------------------------------------------

Cause. A starved stage's delay rises less than linearly with its load once the
node carries more than about its own capacitance. With every bit spread over the
same four nodes, the steps fell from 15 ps at code 0 to 10 ps at code 31.

Fix. code4 to code2 drive a seven-segment thermometer. Each segment is one
varactor pair on each of n2 to n7, and the segment lengths grow from the first
segment to the sixth, so that a segment landing on slower nodes still adds four
LSB. code1 and code0 load n1 alone, where no segment sits, so the LSB does not
shrink as the segments fill.

Varactor gates driven by weak gates lost charge
-----------------------------------------------

Cause. A node edge couples through the varactors into their gate line. Behind a
minimum-size decoder gate the line follows the node and the load shrinks, by a
different amount for each driver. A segment gated straight from a code pin
added 82 ps against 77 ps for its neighbours.

Fix. Every varactor gate line has its own inverter four times minimum size,
code0 and code1 included.

Four loaded nodes stopped toggling at the top codes
---------------------------------------------------

Cause. With the segments on four nodes each loaded stage reached about 240 ps at
code 31. Its output no longer settled within half a period, and from code 28 the
line dropped pulses.

Fix. The line has eight stages and the segments sit on six nodes, n2 to n7.
This raises the delay at code 0 to about 0.87 ns.

Bench lost its results between runs
-----------------------------------

Cause. ngspice creates a vector in the current plot, and every ``tran`` opens a
new plot. The delay table made after the first run was gone by the end of the
sweep.

Fix. The bench creates its result vectors before the first run, in the const
plot, which every later plot can read and update.

Open: designed reach and step not met together
----------------------------------------------

The design goal is a reach of at least 580 ps with no step above 20 ps at every
corner. The line as built reaches 444 to 518 ps with a largest step of 19.5 to
22.2 ps (schematic, ``signoff sim`` of the deskew bench at tt, ss, ss_cold and
ff). Every step is positive. The sign-off rows, 200 ps and 25 ps, are met at all
four corners.

Cause. The LSB on n1 and the segments on n2 to n7 do not track across corners.
At ss_cold an LSB step is 13 ps and a segment boundary step 22 ps. At ff they
are 17 ps and 9 to 16 ps. X1 sees the sharp input edge and the later stages see
slow ramps, and the two cases scale differently with the corner. Longer
varactors for a 580 ps reach made the line drop pulses at the top codes at ss.

Bench took eight minutes a corner
---------------------------------

Cause. Every run forced a 2 ps time step, and the master search ran 9 ns a code.

Fix. The runs keep 2 ps as the first step and allow 10 ps as the largest,
which moved no delay by more than 1 ps at tt. The search measures the fourth
edge in 6.5 ns runs. The bench takes about three minutes a corner.

A one-run code sweep measured the wrong steps
---------------------------------------------

Cause. Stepping the code every four periods inside one transient leaves the
lock bias still moving, and the steps no longer match separate runs. At ss the
step from code 28 to 29 read 29 ps in one run against 17 ps in scratch runs of
one code.

Fix. The bench keeps one short run a code. A second line, on its own DAC at the
same code, carries the 560 ps clock, so that its dying stages do not move the
first line's bias.

Open: duty-cycle error grows through the line
---------------------------------------------

The line shortens the high time of a 50 % clock, and a clock 560 ps high dies
in it at the top codes. The design goal is an error within 20 ps at every code
and a surviving 560 ps pulse. The table gives the deskew bench's figures
(schematic, ``signoff sim`` at each corner).

========  =====================  ======================
corner    ``duty_error_max_ps``  ``narrow_high_min_ps``
========  =====================  ======================
tt        72                     0, from code 29
ss        54                     0, from code 28
ss_cold   19                     453
ff        93                     0, from code 29
========  =====================  ======================

Cause. At the upper codes a loaded node does not settle to its rail within a
short phase, so its next edge comes early and the short phase shrinks again at
the next stage. The error grows by about 1.5 times every two stages at tt code
31 in the ten-stage line of the first attempt below. Started from a 20 ps short
pulse, the high time fell from 577 ps at n2 to 471 ps at n8, and from a 20 ps
long pulse it grew the other way.

Attempts, each a scratch schematic run of the lock bias without the master:

#. Ten stages with every bit on pairs of adjacent nodes, n2 to n9, so that each
   load sits on one rising and one falling node. The error still reached 71 ps
   at tt code 31, and 27 ps at code 16.
#. Sixteen stages with the loads spread over 14 nodes. The error reached
   85 ps at tt, and a 560 ps pulse died at ss code 31.
#. Heavier loads on the odd nodes than on the even ones, 30 % apart. The error
   fell to 39 ps at tt and 15 ps at ss, but the 560 ps pulse still died at ss
   code 31, and the smallest step fell to 7 ps.
#. A weak keeper from each node's next stage back onto the node. The keeper
   fights the node's next edge, and the 560 ps pulse was gone by n6 at ss
   code 31.

The line keeps its eight-stage netlist until the short phase is made to settle
at the top codes, or the strobe reaches the line within a few picoseconds of a
50 % duty cycle.
