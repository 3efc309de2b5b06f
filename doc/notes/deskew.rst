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
