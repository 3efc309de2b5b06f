LEVAR datasheet
===============

LEVAR receives one byte of an LPDDR-style DRAM read (eight DQ and a
differential DQS) at 1.6 Gb/s per DQ, on SKY130 at 1.8 V. Each DQ is compared
against a register-set Vref by a PMOS-input preamp, sampled at half rate by two
StrongARM slicers with trim DACs, one on each strobe edge, and deserialised 1:4
by a transistor demultiplexer, giving eight bits at 200 MHz. The strobe is
received, gated, delayed by the byte's coarse tap in a slave line, spread along
the byte by a spine, delayed once more per DQ by a deskew line, and split into
the two slicer clocks, each with a phase trim of its own. A master DLL locks
eight matched current-starved stages to the 800 MHz reference over one period.
Its phase detector is a copy of the data slicer behind two identical clock
buffers, and a replica of a master stage drives both the line and the
reference buffer, so that both buffers take a starved stage's edge into the
same load. The slave and deskew lines run on a copy of the master's DAC,
``slave_bias``, decoupled so that a burst's start does not move it. Its code
follows the master's through ``slave_code`` only between bursts, so the
loop's one-code dither never moves a slicer clock inside a burst. The loop and
the slave code are logic.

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

The lane is shown at the four corners. At the six crossed corners of process,
supply, temperature and passives inside these ranges, the lane in reads also
met every lane row, with 0 errors in 128 bits at each, worst edges of -27.1
to +25.3 ps and eyes of 354.1 to 693.7 mV and 0.797 to 0.849 UI (``make
sweeps`` of the lane at ff, 1.71 V, 105 C on commit 363f3eb and at the other
five on commit f188c7d, schematic, sweeps design notes). Each block's bench
was also run at those corners, and what those runs found open is listed.

Supplies
~~~~~~~~

You give the byte two 1.8 V supplies. The clock supply carries the master DLL
with its DAC, the slave bias, the strobe path and every DQ's deskew line and
clock driver, and the bias voltages are referred to it. Each DQ's own supply
carries its pad receiver, Vref ladder, preamp, slicers and demultiplexers,
whose current follows that DQ's data. Decouple the clock supply as one net
across the byte. Its current follows the strobe alone, the same in training as
in a read, so a drop that is present while training runs is trained out, while 20 mV on one line's
clock supply alone moves that DQ's clock by up to the ``droop`` bench's
``clock_supply_droop_shift_ps``. 20 mV of droop on a DQ's own supply moves its
sampling point by the bench's ``droop_sampling_shift_ps``, which is given in
the block figures below.

Blocks
------

Each block is one subcircuit in ``spice/``. The levels above them are
``dq_slice``, ``strobe_path`` and ``master_dll``. ``dq_slice`` has a ``vdd_clock`` pin for its deskew line and
clock driver beside its ``vdd``.

==================  ======================================================  =====================================
Block               Ports                                                   Function
==================  ======================================================  =====================================
``pad_rx``          pad out vdd vss                                         ESD, 60 ohm termination, 200 fF pad
``vref_ladder``     code5..code0 vref vdd vss                               0 to 290 mV in 64 steps
``preamp``          inp inn cal outp outn vdd vss                           PMOS-input preamp, ``cal`` ties both inputs to Vref
``dqs_rx``          inp inn idle out vdd vss                                strobe receiver with a peaking input stage against the channel's loss, idles low while ``idle`` is high
``slicer``          inp inn clk trim5..trim0 q qb vdd vss                   StrongARM, decides on clk rising, code 32 is zero trim
``phase_detector``  ref fb early decided vdd vss                            a slicer clocked by fb, sampling ref, ``decided`` toggles on each decision
``clock_buffer``    in out vdd vss                                          the detector's two identical buffers
``clock_driver``    in phase_r2..0 phase_f2..0 outp outn vdd vss            phase split, each output trimmed by its own 3-bit code
``demux4``          d clk rst start1 start0 q3..q0 clk200 vdd vss           1:4, takes d 329 to 578 ps after each rising clk edge, skips ``start`` samples after reset
``dqs_gate``        in en out vdd vss                                       opens and closes only while DQS is low
``delay_stage``     in out vbn vbp vdd vss (scale, switch)                  current-starved inverter, ``switch`` scales the switches against the sources
``master_line``     ref out vbn vbp vdd vss                                 eight stages, locks to T
``slave_line``      in tap2..0 out vbn vbp vdd vss                          eight taps behind a one-hot selector, code c passes stage c+1
``control_dac``     code5..code0 vbn vbp vdd vss                            6-bit bias DAC, larger code is faster
``deskew_line``     in code4..code0 out vbn vbp vdd vss                     32 codes on the slave bias, half-size switches, 345 to 413 ps of reach
``slave_bias``      code5..code0 vbn vbp vdd vss                            copy of ``control_dac`` with 61 pF of MIM on each output, 30,000 um2
``master_dll``      ref code5..code0 early decided vbn vbp vdd vss          replica stage, master line, detector behind matched buffers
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

Each figure below comes from schematic simulation of the block's own bench,
``signoff sim CONFIG BENCH --corner CORNER`` with ``signoff/levar.toml`` (rows
of the specification) or ``bench/blocks.toml`` (block benches that no row
reads). The ``deskew`` and ``offset`` figures are those of the ``.ci/run``
of commit f7d42db, the ``dll`` figures the bench's at each corner on commit
983d8cc with its 10 ps time step (master DLL design notes), the ``driver`` figures those of the bench at
each corner on a scratch copy whose clock driver differs from that of commit
b5fc435 in comments only, and the ``droop`` and ``slicer`` figures are the
bench's at each corner on commit 19568a2 and 983d8cc, with the high_po level
shifter. The droop bench's search found a false flip at tt, so its tt
figures are not given (listed). The ``demux`` figures were taken with the
clock driver before its phase trims, and the ``master`` figures before the
gate, the spine and the clock driver were last changed.
The ``frontend`` figures are the bench's at each corner on commit 363f3eb,
with the standard-threshold input pairs (frontend design notes).

=====================================  =======  =======  =======  =======  ==========
Figure                                 tt       ss       ss_cold  ff       Bench
=====================================  =======  =======  =======  =======  ==========
Termination (ohm)                      60.0     70.5     66.5     50.5     frontend
Pad capacitance with preamp (fF)       199      207      209      188      frontend
Vref at code 63 (mV)                   290      270      280      310      frontend
Largest Vref step (mV)                 4.60     4.29     4.44     4.92     frontend
Vref settling, code 0 to 63 (ns)       28.3     38.4     34.1     20.7     frontend
Preamp gain at 1 GHz                   3.78     3.31     4.18     3.84     frontend
Preamp output common mode (mV)         465      451      393      482      frontend
DQS receiver duty error, slow (ps)     -2.9     -2.7     14.5     -3.4     frontend
Slicer resolve time, 6 mV (ps)         255      332      317      196      slicer
Slicer aperture offset (ps)            61.8     75.9     79.0     47.6     slicer
Aperture behind the preamp (ps)        61.3     74.2     76.9     47.2     slicer
Largest trim step (mV)                 5.34     4.97     5.16     5.16     slicer
Trim range (mV)                        152.9    146.9    147.6    159.6    slicer
Phase trim range, codes 0 to 7 (ps)    92.5     112.9    119.7    78.1     driver
Largest phase trim step (ps)           14.0     17.0     17.7     11.8     driver
Mean slave tap length (ps)             152.9    158.3    161.4    149.1    master
Slave selector delay (ps)              338-360  450-459  452-462  248-287  master
Demux bit order errors (32 bits)       0        0        0        0        demux
Offset after trim, worst of 20 (mV)    1.25     1.25     1.25     1.75     offset
Offset before trim, worst of 20 (mV)   9        11       9        9        offset
DLL lock from reset (ns)               683.9    563.9    563.9    743.9    dll
DLL lock code                          14       28       30       4        dll
DLL codes visited 1 us after lock      2        2        2        2        dll
Master delay less T at lock (ps)       9.6      24.3     12.1     14.2     dll
Master tap at lock (ps)                157.4    159.3    157.8    158.0    dll
Detector buffers, reference (ps)       143.6    177.3    159.5    106.7    dll
Detector buffers, worst gap (ps)       0.2      -1.0     4.8      1.1      dll
DAC follower headroom (mV)             534.9    525.9    231.4    562.1    dll
Deskew bias code (detector flip)       15       28       31       5        deskew
Deskew usable codes                    32       31       32       32       deskew
Deskew range (ps)                      411.9    417.3    360.3    405.4    deskew
Largest deskew step (ps)               15.3     14.8     15.1     16.0     deskew
Deskew duty change (ps)                4.5      12.4     15.8     7.3      deskew
First 45/55 pulse's high phase (ps)    542.7    539.8    561.6    540.0    deskew
First pulse's leading edge late (ps)   6.6      9.8      2.9      5.2      deskew
Sampling shift, 20 mV on vdd (ps)      listed   -0.75    -0.83    -0.59    droop
Clock, 20 mV on one line (ps)          listed   32.9     42.3     33.4     droop
Clock, 20 mV on all, held (ps)         listed   51.8     72.9     24.1     droop
Clock, 20 mV on all, relocked (ps)     listed   42.5     49.3     24.1     droop
=====================================  =======  =======  =======  =======  ==========

The master locks where the detector flips, 10.3 to 33.7 ps above T on the
mean of the dll bench's 17 updates after lock, over the corners, since the
level shifter's own buffer delays the reference by more than the detector's
aperture advances it. A tap is then 157.5 to 160.5 ps, and two taps 315.1 to
320.9 ps. The loop updates every six word clocks, 60 ns, and reads its
detector only after the DAC has settled, so it locks 564 to 744 ns after
reset. The two detector buffers see the same starved edge and load and stay
within 3.0 ps of each other over the dll bench's updates at tt, ss and ff,
and within 9.9 ps at ss_cold, against the plan's 5 ps (listed). The deskew figures are taken on the slave bias at the detector's flip
code, and a code counts as usable only when the first pulse after 2T of static
low leaves the line within 10 ps of the steady delay on both edges.

The slicer's aperture offset is the time after the clock's 50 % crossing at
which an input step must arrive to flip the decision. The second aperture is
measured with the pad receiver, Vref ladder and preamp in front, on the lane's
pad swing and edge rate, and is the one that the training bench measures for
the model and the lane.

Training logic
--------------

``levar_logic`` runs in the 100 MHz word clock ``clk_word`` and the byte's
strobe-derived ``rclk200``. You start training through the register port, and
the sequencer then locks the DLL, places the gate, calibrates each slicer's
offset with ``cal`` set, sets each DQ's Vref, picks the byte's coarse tap and
each slicer's deskew and phase codes, and frames the bursts again. It centres
each slicer between the edges of its eye on a PRBS7 read pattern (read
pattern 7), which it checks bit by bit, so the eye it centres on is the one
that read traffic sees. Every step has a time-out. The ports, the gate retiming outputs, the read patterns and the
register map are given in the training logic design notes (sections How
training runs and Registers).

The training time below is from the training bench at each corner, the logic
trained on the model with parameters measured from the transistor blocks at
that corner, at the model's read latency of 20 ns from the request to the
static low (model, the training runs inside ``signoff sim signoff/levar.toml
lane --corner X`` of commit a02446e gave the same times at tt, ss and ss_cold).
The figures are those of the training bench in the ``.ci/run`` of commit
f7d42db, where the ff training took coarse tap 2, whose deskew search runs
shorter than at tap 1 (28.67 us on tap 1 in the ``.ci/run`` of commit
b5fc435). The row is at most 40 us.

Training completes only at the shorter latencies of the window that the gate
retiming outputs allow (``levar_logic`` port notes). At long latencies inside
it the deskew step times out and training ends unfinished, because its
time-out counts word clocks.

=========================================  =======  =======  =======  =======
Figure (model)                             tt       ss       ss_cold  ff
=========================================  =======  =======  =======  =======
Training time, DLL lock included (us)      28.85    28.71    28.73    25.06
Step to 105 C, largest slicer move (ps)    40.6     0.0      49.4     74.7
Step to -40 C, largest slicer move (ps)    -34.9    -49.3    0.0      0.0
Drift over -40 to 105 C (ps/K)             0.521    0.340    0.341    0.515
=========================================  =======  =======  =======  =======

The untracked share of the strobe path (receiver, gate, spine, clock driver)
drifts with temperature, and the logic does not track it after training. The
training top steps the model's temperature to each end of the range after
training and prints the largest move of the sixteen slicers without
retraining (0 where the corner sits on that end). The model carries only that
untracked share, and a lane trained at ss_cold and run at ss moved 72.9 to
99.6 ps (design review, DR34), so the model's figures understate the drift
(listed). 20 mV less on the whole clock supply moves the slicer clock by 24.1
to 72.9 ps before the loop relocks and 24.1 to 49.3 ps after at ss, ss_cold
and ff (``droop`` bench above). The worst edges of a read sit 29.0 ps
(tt), 23.2 ps (ss), 13.7 ps (ss_cold) and 18.4 ps (ff) from the eye centre
in the ``.ci/run`` of commit f7d42db (lane below), which leaves 16.0, 21.8,
31.3 and 26.6 ps of the 45 ps row for drift. On the model's drift that is
31 K at tt, 64 K at ss, 92 K at ss_cold and 52 K at ff, and on the droop
bench's relocked figures 10 mV at ss, 13 mV at ss_cold and 22 mV at ff of
clock supply. The droop bench gives no tt figure (listed). You retrain after
any change of temperature or clock supply that moves the sampling point by
more than the row's remaining margin at your corner. Since the model
understates the drift, take 31 K and 10 mV as upper bounds of the interval
between trainings.

The trace below shows DQ1's codes while the logic trains on the model at tt,
and the bathtub the bit error rate of DQ1's two slicers across their eyes at
the trained codes, each eye edge spread by 3 ps rms of random jitter, which is
how the 1e-12 margin is estimated. Both come from ``make plots``, the training
top on the tt parameter file that ``make model-params`` measured at commit
8eafc26 (model).

.. image:: training_tt.png

.. image:: bathtub_tt.png

Lane
----

The lane reads PRBS7 from the DRAM bench through the channel into one
transistor DQ, with the strobe path, the master DLL, the slave bias and a spine
loaded by the byte's eight deskew lines. It reads four times from rest, each
read two seamless BL16 bursts: DQS released, driven low for 2T, a 2T
preamble, 32 bits, a 1.5T postamble and a release, with gaps of 3.1, 13.1 and
3.1 ns between reads. The victim carries one running PRBS7 of 128 bits and its
two neighbours other patterns. The lane first measures the blocks at the
corner and trains the logic on the model, then runs at the codes that the
logic found for DQ1. The master DLL's loop and the gate retimer run as RTL in
``d_cosim``, the loop preset to the model's lock code, the upper code of its
dither, and the gate enable leaves a
kit flop (``sky130_fd_sc_hd__dfxbp_1``) clocked by the trained master tap. The
slave bias is held at the trained slave code. Every bit of every burst is
compared in order, and every slicer clock edge from each burst's first bit to
its last is judged against its eye centre. The figures come from the
``.ci/run`` of commit f7d42db, on ngspice's default solver with a 10 ps step
limit (schematic). The lane bench's clock of the gate flop changed after
that run (commit f03f504, lane design notes). The lane at that commit at each
corner (``signoff sim signoff/levar.toml lane --corner X``, schematic) read
the same bits, with eyes within 0.2 mV and 0.001 UI of these, worst edges of
-29.5 (tt), -24.1 (ss), -13.5 (ss_cold) and -18.7 ps (ff), the same codes,
and the gate opening 982, 991, 850 and 1171 ps before the first strobe edge.

========================================  ============  ============  ===========  ===========
Figure                                    tt            ss            ss_cold      ff
========================================  ============  ============  ===========  ===========
Bit errors                                0             0             0            0
Bits compared, 8 bursts                   128           128           128          128
Eye height at the slicer input (mV)       504.1         483.2         563.3        491.3
Eye width at the slicer input (UI)        0.819         0.805         0.816        0.824
Worst edge, rising slicer (ps)            -29.0         -23.2         -13.0        -18.4
Worst edge, falling slicer (ps)           7.1           15.4          13.7         -11.8
Mean, rising slicer (ps)                  -27.8         -14.4         -3.5         -16.2
Mean, falling slicer (ps)                 4.3           2.6           3.9          -3.9
Worst of each burst's first four (ps)     -28.6         -23.2         13.7         -17.7
Worst edge on the model, rise, fall       -14.2, 18.2   -10.5, 29.9   -9.1, 25.2   -7.0, -6.8
Lane less model, worse end, rise, fall    -14.8, -11.9  -12.7, -15.1  -3.9, -12.5  -11.4, -5.0
Sampling margin, lane (ps)                220.6         237.0         243.5        233.2
Sampling margin, model (ps)               250.5         247.0         247.4        258.1
Aperture, rising and falling (ps)         60.6, 59.3    75.5, 76.2    77.9, 76.9   44.3, 45.1
Detector early share                      0.375         0.365         0.356        0.635
DLL code, trained, and largest move       13, 1         27, 1         29, 1        5, 1
Slave code                                14            27            30           5
Coarse tap code                           0             0             1            2
Deskew code                               13            24            23           17
Phase trim, rising and falling            4, 4          6, 2          5, 3         3, 6
Vref code                                 27            30            28           24
Energy (pJ/bit)                           2.71          2.40          2.28         3.18
Strobe path, pads to slicer clock (ps)    2230          2884          2872         2222
Gate opens before first strobe edge (ps)  1717          1712          1609         541
demux4 reset after last strobe edge (ps)  3512          3382          3448         3614
========================================  ============  ============  ===========  ===========

The sampling error is each slicer clock edge at 50 % plus that slicer's
aperture, against the middle of the eye width of the preamp's differential
output folded on the sent UI grid, judged on every edge from each burst's first
bit to its last. The worst edge lies among a burst's first four at ss and
ss_cold and within 0.7 ps of them at tt and ff, and within 29.0 ps of the eye
centre at every corner. The strobe receiver holds its bias on MIM and peaks
its input stage, so a read's first strobe edges reach the slicer clocks
within 12.5 ps of the steady ones (``make model-params`` of commit e2233b2),
against 40 to 70 ps before (clocking design notes). Compared end with end,
each slicer's worse end sits 3.9 to 15.1 ps earlier in the lane than on the
model, against DR39's 10 ps (listed), while the model's sampling margin is
within 13.6 % of the lane's. At ff the gate opened 541 ps before the first
strobe edge at its input, against 1609 to 1717 ps at the other corners,
because the lane bench clocked the gate flop half a period early and at tap 3
the launch missed the flop's edge. With the flop on the edge that the
retimer intends, the gate closes 301 to 736 ps after the strobe's release
(listed).
Energy is vdd times the charge drawn by the DQ slice, its clock path's
included, plus an eighth of the strobe path's (receiver, gate, slave bias,
slave, spine and master DLL) over each read's data, per bit. The termination
draws from VDDQ and is not counted.

The eye below is the preamp's differential output at tt, folded on the sent
UI grid over the compared bits, with each slicer's sampling points (clock plus
aperture): a tick for each steady edge, a ring for each edge within a burst's
first four bits, and a line at each slicer's mean, from the tt lane of the ``.ci/run`` of commit f7d42db. ``python3 -m tools.plot_eye`` writes it from a
lane run's folder, and ``make plots`` from that of ``make lane``.

.. image:: eye_tt.png

Area
----

No block is drawn yet, so no area is reported.
