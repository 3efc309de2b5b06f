LEVAR datasheet
===============

LEVAR receives one byte of an LPDDR-style DRAM read (eight DQ and a
differential DQS) at 1.6 Gb/s per DQ, on SKY130 at 1.8 V. Each DQ is compared
against a register-set Vref by a PMOS-input preamp, sampled at half rate by two
StrongARM slicers with trim DACs, one on each strobe edge, and deserialised 1:4
by a transistor demultiplexer, giving eight bits at 200 MHz. The strobe is
received, gated, delayed by the byte's coarse tap in a slave line, spread along
the byte by a spine, delayed once more per DQ by a deskew line, and split into
the two slicer clocks, each with a phase trim of its own. The slave and deskew
lines copy the control of a master DLL that locks eight matched
current-starved stages to the 800 MHz reference over one period. The master's
phase detector is a copy of the data slicer behind two identical clock
buffers, so its setup time and the buffers' drift cancel, and its loop is
logic.

The training logic (``rtl/``, top ``levar_logic``) locks the DLL, places the
strobe gate, calibrates each slicer's offset, sets each DQ's Vref, picks the
byte's coarse tap and each slicer's phase, and checks PRBS7. It is trained on a
SystemVerilog real-number model of the byte (``model/``) whose parameters are
measured from the transistor blocks at each corner, and the transistor lane
then runs at the codes that it found. The slicer pair is not drawn yet, so
every transistor figure below comes from schematic simulation with estimated
wire loads, and every model figure says so.

Operating conditions
--------------------

=================  =================================================
Supply             1.8 V +-5 %
Temperature        -40 to 105 C
Corners            tt (1.8 V, 27 C), ss (1.71 V, 105 C), ss_cold (1.71 V, -40 C), ff (1.89 V, -40 C)
DRAM side          40 ohm push-pull from VDDQ 0.5 V +-5 %, 80 ps edges
Termination        60 ohm of res_high_po to ground at the receiver
Data rate          1.6 Gb/s per DQ, strobe 800 MHz
=================  =================================================

Blocks
------

Each block is one subcircuit in ``spice/``. The levels above them are
``dq_slice``, ``strobe_path`` and ``master_dll``.

==================  ======================================================  =====================================
Block               Ports                                                   Function
==================  ======================================================  =====================================
``pad_rx``          pad out vdd vss                                         ESD, 60 ohm termination, 200 fF pad
``vref_ladder``     code5..code0 vref vdd vss                               0 to 290 mV in 64 steps
``preamp``          inp inn cal outp outn vdd vss                           PMOS-input preamp, ``cal`` ties both inputs to Vref
``dqs_rx``          inp inn idle out vdd vss                                strobe receiver, idles low while ``idle`` is high
``slicer``          inp inn clk trim5..trim0 q qb vdd vss                   StrongARM, decides on clk rising, code 32 is zero trim
``phase_detector``  ref fb early decided vdd vss                            a slicer clocked by fb, sampling ref, ``decided`` toggles on each decision
``clock_buffer``    in out vdd vss                                          the detector's two identical buffers
``clock_driver``    in phase_r2..0 phase_f2..0 outp outn vdd vss            phase split, each output trimmed by its own 3-bit code
``demux4``          d clk rst start1 start0 q3..q0 clk200 vdd vss           1:4, takes d 329 to 578 ps after each rising clk edge, skips ``start`` samples after reset
``dqs_gate``        in en out vdd vss                                       opens and closes only while DQS is low
``delay_stage``     in out vbn vbp vdd vss (scale)                          current-starved inverter
``master_line``     ref out vbn vbp vdd vss                                 eight stages, locks to T
``slave_line``      in tap2..0 out vbn vbp vdd vss                          eight taps behind a one-hot selector, code c passes stage c+1
``control_dac``     code5..code0 vbn vbp vdd vss                            6-bit bias DAC, larger code is faster
``deskew_line``     in code4..code0 out vbn vbp vdd vss                     32 codes on the master's bias, about 300 ps of reach
==================  ======================================================  =====================================

Channel
-------

The channel is the project's own coupled RLGC model of package and board
trace, written by ``channel/make_channel.py``. It carries three DQ lines (the
victim between two aggressors) and an uncoupled DQS pair. Each line is a
ladder of 40 sections of 12 ps followed by a lossless line of 120 ps.

=======================================  ===========
Characteristic impedance Z0              45 ohm
Nominal delay                            600 ps
Loss of the victim at 800 MHz            5.0 dB
NEXT and FEXT per aggressor at 800 MHz   -32.5 dB
NEXT and FEXT from both aggressors       -26.5 dB
Mutual inductance K, coupling C / C      0.123, 0.035
=======================================  ===========

The loss and crosstalk come from an ngspice AC run of the generated
subcircuit with every port in 45 ohm (``make test``, ``tests/test_channel.py``).
No compliance with a standard is claimed.

.. image:: channel_loss.png

Block figures
-------------

The runs are ``signoff sim signoff/levar.toml BENCH --corner CORNER`` on the
schematics.

=====================================  =======  =======  =======  =======  ==========
Figure                                 tt       ss       ss_cold  ff       Bench
=====================================  =======  =======  =======  =======  ==========
Termination (ohm)                      60.0     70.5     66.5     50.5     frontend
Pad capacitance with preamp (fF)       210      221      201      200      frontend
Vref at code 63 (mV)                   290      270      280      310      frontend
Largest Vref step (mV)                 4.60     4.29     4.44     4.92     frontend
Preamp gain at 1 GHz                   2.56     2.21     3.19     2.85     frontend
Preamp output common mode (mV)         481      465      411      499      frontend
Preamp current (uA)                    676      553      526      838      frontend
DQS receiver duty error (ps)           -6.8     -10.3    2.2      -3.7     frontend
Slicer resolve time, 6 mV (ps)         255      332      317      197      slicer
Slicer aperture offset (ps)            61.8     75.9     79.0     47.6     slicer
Detector aperture offset (ps)          -54.8    -66.5    -68.9    -43.0    slicer
Largest trim step (mV)                 5.34     4.97     5.16     5.16     slicer
Trim range (mV)                        152.9    146.9    147.6    159.6    slicer
Slicer current (uA)                    185      177      151      196      slicer
Master delay at code 63 (ps)           775      963      1031     614      master
Master lock code                       14       25       35       6        master
Slave tap 2 delay at lock (ps)         470      511      507      437      master
Deskew range (ps)                      515      518      444      508      deskew
Largest deskew step (ps)               19.8     21.8     22.2     19.4     deskew
Deskew duty error, worst code (ps)     72.4     53.9     19.3     92.8     deskew
Demux bit order errors                 0        0        0        0        demux
=====================================  =======  =======  =======  =======  ==========

The slicer's aperture offset is the time after the clock's 50 % crossing at
which an input step must arrive to flip the decision. The deskew duty error is
the largest change of high time through the line for a 50 % input, over all
codes.

Lane
----

The lane carries PRBS7 from the DRAM bench through the channel into one
transistor DQ, with the strobe path, the master DLL and a spine loaded by the
byte's eight deskew lines. The victim's two neighbours carry other patterns.
The bits out of both ``demux4`` are merged in time order, aligned to the sent
PRBS7 and compared bit by bit. The tt column comes from ``signoff sim
signoff/levar.toml lane --corner tt`` with 484 bits sent, its bits compared by
the current measurement code on that run's recorded waveforms. The ss and
ss_cold columns come from earlier runs of the bench with 524 bits sent and the
arithmetic mean at calibration, and have not been remade. ff has no lane
figures from this machine, where its run has not finished within the bench's
limit.

=======================================  =========  =========  =========
Figure                                   tt         ss         ss_cold
=======================================  =========  =========  =========
Bit errors                               0          2          72
Bits compared                            471        520        513
Eye height at the slicer input (mV)      244        256        424
Eye width at the slicer input (UI)       0.748      0.758      0.768
Sampling error, rising slicer (ps)       34.8       45.4       -303.1
Sampling error, falling slicer (ps)      0.8        -121.5     290.9
Energy (pJ/bit)                          2.64       2.35       2.17
Vref code                                33         35         33
Master code                              14         25         35
Deskew code                              9          26         16
Strobe path delay at code 16 (ps)        2401       2735       2547
=======================================  =========  =========  =========

Energy is vdd times the charge drawn by the DQ slice plus an eighth of the
strobe path's (receiver, gate, slave, spine and master DLL) over three whole
PRBS7 periods, per bit. The termination draws from VDDQ and is not counted.

Area
----

No block is drawn yet, so no area is reported.
