Lane design notes
=================

These notes cover the levels above the blocks (``dq_slice``, ``strobe_path``,
``master_dll``) and the lane bench. Every figure comes from scratch schematic
runs of the lane deck at tt, with 64 PRBS7 bits at deskew code 16, unless
stated otherwise.

Design failures and fixes
-------------------------

Starved spine did not swing
   The spine was two ``delay_stage`` cells at scales 2 and 6, and then four at
   scales 2, 5, 12 and 28. Each deskew input is a scale 4 stage, so the last
   spine stage drives 32 units and about 80 fF of wire. At the locked current a
   starved stage stalls above a fanout of about 1.2, and the spine output
   reached only 0.59 V, then 1.69 V with slow edges that the deskew line could
   not pass. The spine is now four plain inverters with a taper of about 3.
   Its 222 ps are not tracked by the loop and are taken up by the deskew.

Strobe duty shrank through the starved lines
   The strobe reached the slicer clocks with its high time 337 ps short of
   625 ps, so the two slicers sampled 328 ps apart from their ideal spacing,
   and a deskew line at code 31 stopped toggling. The receiver's deliberate
   idle offset lost 74 ps on the slow edges behind the channel, the slave line
   30 ps and the deskew line 225 ps. The deskew line alone loses only 37 ps
   for a 50 % input, because a short phase shrinks more in each stage that is
   near its speed limit. The receiver now applies its idle offset only while
   the gate is closed, and the slave line and deskew line were rebalanced for
   equal rise and fall.

Lane too slow to simulate
   The first lane took 10 s of CPU a simulated nanosecond. The seven deskew
   lines that only load the spine were full lines, and the transient's
   maximum step was 10 ps. The seven lines are now modelled by their first two
   stages (two full lines at codes 0 and 31 remain in the calibration run,
   where they measure the deskew step), the maximum step is 25 ps, and the
   run begins 6 ns before the preamble. The operating point settles every
   bias only since the DAC's code is held there (below).

Strobe edges paired across a lost pulse
   The first pulse after the preamble can be narrowed away inside the path, so
   pairing the first edges of each node gave a receiver delay of 11 ns. The
   bench now pairs the last eight rising edges of each node, which all reach
   the slicer clock before the run ends.

Last word compared with the level held after the pattern
   The DRAM bench holds the victim at its last level once the pattern ends,
   while the strobe keeps toggling. The window of captured words was set from
   the clock edges, and its last word could hold samples of that held level,
   which were then compared with the PRBS7 that would have come next. The
   484-bit record at tt counted one error, on the second bit after the
   pattern. Every received bit
   is now numbered by the sent bit it should match, from the alignment and a
   rough latency, and only bits inside the sent pattern are compared.

Calibration averaged two slicers across the eye edge
   The deskew code was set from the arithmetic mean of the two slicers'
   sampling errors at mid code. At ss_cold they read -302.7 ps and +288.4 ps,
   which are the two edges of one bit, since an error near half a UI wraps
   to the other sign. The mean read -7 ps, the code stayed at 16, and the
   earlier 524-bit lane run sampled on the crossings with 72 errors. The bench
   now takes the circular mean over one UI, which moves ss_cold to code 0.

KLU stopped the lane under the sign-off's start-up file
   ``.option klu`` ran a 30 ns scratch lane in 133 s against 171 s with the
   default solver, so the lane deck took it up. Under ``signoff sim``, whose
   start-up file sets ``ngbehavior=hsa``, the 64-bit calibration run at tt then
   stopped at 12.75 ns with "Timestep too small" on the pad's ESD diode, while
   the same deck without that start-up file ran through 39 ns. The lane ran
   with the default solver again until the cost runs below, which put KLU
   back. The bench now reruns the lane once with the default solver if KLU
   stops on a too small time step, and says so.

DLL bias settled through the compared pattern
   The sign-off run of commit fccfe71 put both slicers 82 to 142 ps early of
   their eye centres. Reading its tt waveforms showed that the master's bias
   was still moving through the whole record. XSPICE gives the loop's outputs
   as zero at the operating point, so the DAC started from code 0 and reached
   the preset code 19 only after the first time step. ``vbn`` rose from 877 mV
   to 992 mV by 12 ns and then fell to 953 mV by 85 ns, and the slave line's
   delay went from 743 to 778 ps and the deskew line's from 943 to 1006 ps.
   The slicer clocks moved about 100 ps later over the compared bits, and the
   sampling error was their mean. The deck now holds the DAC's code pins at the
   preset code through the operating point and the first 0.5 ns, with
   behavioural sources that then follow the loop's own output, so the lane
   starts on the bias of a locked master.

Open: rising slicer early of its eye centre
   The ``sampling_error`` row (within 45 ps at every corner) and the
   ``model_agreement`` row (20 %) are still missed. These attempts are
   recorded, each with the worst slicer's error at tt, ss, ss_cold and ff
   (schematic lane at the codes trained on the model).

   ======================================================  ==============================
   Attempt                                                 Sampling error (ps)
   ======================================================  ==============================
   DLL lock point and the slave and deskew lines' duty     -105.3, -123.7, -141.7, -82.3
   in the model (sign-off run of commit fccfe71)
   The DAC held at the preset code, the preamp's delay,    -46.8, -59.7, -112.9, -49.3
   the DQS flight from the edge's start and 2 pF on Vref
   (``signoff sim signoff/levar.toml lane``, working tree
   before commit cc51cc7, which has 1 pF)
   The gate's, spine's and receiver's duty in the model,   -31.5, -57.0, -47.9, -78.5
   the gate and spine balanced, the driver's outn path
   one stage shorter (sign-off run of commit acb6f25)
   ======================================================  ==============================

   The last run is the best at ss_cold and the worst at ff. Its falling
   slicers sample within 45 ps everywhere, and the rising ones 31.5 to
   78.5 ps early. The model design notes (Against the transistor lane) give
   the stage-by-stage gap and two further model changes that were tried on
   the training bench and not kept.

Open: slicer clocks drift apart with the strobe's duty cycle
   The falling slicer samples on the deskew line's falling edge, and the
   starved line shortens its short phase near its speed limit, so the two
   slicers move apart with the code (up to 72 ps of duty error at tt in the
   ``deskew`` bench). One attempt split the strobe into its two phases ahead
   of two deskew lines, each with its own code and each slicer clocked by its
   own line's rising edge, and used the slave's tap 4, half a UI behind tap 2,
   as a coarse half-UI step. Its calibration runs (``signoff sim`` of the lane
   at each corner, both lines at code 16) put the two slicer clocks 38, 75,
   21 and 7 ps short of one UI apart at tt, ss, ss_cold and ff, because a
   starved line's rising-edge delay also depends on the duty cycle it is fed.
   Separate codes take that out, but the lane with a second line and seven
   more strobe splits did not finish its PRBS7 run at any corner within the
   bench's 105-minute limit on this machine, so it has no lane figures and
   the slice keeps one line.
