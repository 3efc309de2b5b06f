Channel model
=============

The channel is a coupled RLGC ladder of package and board trace for three DQ
lines (``dq1`` is the victim between ``dq0`` and ``dq2``) and the DQS pair.
The DQS pair has the cross-section of the DQ lines and is not coupled to them.
Each line is a pi ladder that carries the loss and the coupling, followed by a
lossless ngspice T line (``rel=10``) that carries the rest of the delay. The
200 fF of pad and ESD at each end are not part of the channel.

You write ``channel/channel.sp`` and this plot with::

    python3 channel/make_channel.py --plot doc/channel_loss.png

The generator solves for the skin coefficient, the mutual inductance and the
coupling capacitance until its own chain-matrix model of the ladder meets the
loss and crosstalk targets, then prints the figures below.

Design
------

Each series branch is a resistor, the coupled inductance and a skin network.
The skin network is an inductance in parallel with six series R-L branches
(poles from 10 MHz to 30 GHz) and a resistor, so that the resistance rises
about as the square root of frequency. Each shunt branch is a capacitance in
parallel with seven series R-C branches (poles from 10 MHz to 100 GHz), so that
the conductance rises about in proportion to frequency. The lossless parts are
set so that each section has 45 ohm and 12 ps at 800 MHz.

========================================  ==========================
Figure                                    Value
========================================  ==========================
Reference impedance Z0                    45 ohm
Nominal delay                             600 ps
Ladder                                    40 sections of 12 ps
Lossless line                             120 ps
Group delay of dq1 at 800 MHz             546 ps
DC resistance                             4 ohm
Mutual inductance (K), coupling C / C     0.123, 0.035
Loss of dq1 at 800 MHz                    5.0 dB
Loss without dielectric conductance       4.46 dB
Added by the dielectric                   0.54 dB
NEXT, FEXT per aggressor at 800 MHz       -32.5 dB, -32.5 dB
NEXT, FEXT from both aggressors           -26.5 dB, -26.5 dB
DQS differential loss at 800 MHz          5.18 dB
========================================  ==========================

Losses and crosstalk are S parameters referred to 45 ohm, with every other
port terminated in 45 ohm. The crosstalk range of the design is -35 to -25 dB
at 800 MHz, for one aggressor and for both in phase. Note that the
single-aggressor NEXT peaks at about -30 dB near 450 MHz.

The ladder's impedance magnitude is 66 ohm at 100 MHz, 47 ohm at 800 MHz and
42 ohm at 3 GHz. It rises at low frequency because the resistance of this
lossy line approaches its reactance there, which also gives the pulse response
a slow tail.

The plot ``doc/channel_loss.png`` shows the victim's insertion loss and near-
and far-end crosstalk from an ngspice AC simulation of the generated
subcircuit, made by the command above.

Tests
-----

``tests/test_channel.py`` runs ngspice with one thread in pytest's temporary
folders. It checks the loss at 800 MHz (5.0 +- 0.1 dB) and the crosstalk range
from one AC run. It compares the victim's response to a 625 ps pulse from an
ngspice transient with the inverse FFT of the AC S21 times the pulse spectrum.
The peak must agree within 2 %, the RMS difference must stay below 1 % of the
peak and the peak time within 10 ps, and a doubled, halved or inverted
transient must fail the comparison. Garbled, truncated and missing netlists
and simulation tables must be refused with a clear error, and the committed
netlist must equal what the generator writes.

Design failures
---------------

Dielectric share too large
   A first sizing put 1.5 dB of dielectric loss into a 300 ps ladder. The
   branches then needed an effective loss tangent near 0.23 and held most of
   the shunt capacitance at 800 MHz, so the impedance moved strongly with
   frequency. The dielectric share was lowered to 0.5 dB.

Mutual inductance out of range
   In a ladder of 30 sections of 10 ps, the skin network's internal
   inductance took about two thirds of the section inductance at 800 MHz. Only the
   external inductance is coupled, so the FEXT target needed K = 0.28. The
   ladder was lengthened to 40 sections of 12 ps (600 ps in all), which brought
   K to 0.123.
