Training bench notes
====================

The ``training`` bench measures the blocks at one corner, writes the model's
parameter file into its own run folder, and trains the real RTL on the model
under Icarus. It prints each deck's CPU time, every scalar parameter as
``model_NAME``, then ``time_us`` and the codes that the training top prints.
It exits non-zero when a deck, the compile or the model run fails, or when a
figure is missing.

Running it
----------

Run the bench at one corner with::

    make training CORNER=ss

which calls ``signoff sim signoff/levar.toml training --corner ss``. The lane
bench calls ``train(setup)`` from ``lane.training`` with the corner that
``lane.bench.corner()`` reads, and gets back the figures of the model run.

``make model-params`` runs the same characterisation at every corner with
``LEVAR_PARAMETERS`` set, which writes ``tests/cases/model_CORNER.txt`` and
stops before the model run. The logic bench reads those files. Each begins with
a comment that names the command that made it.

Decks
-----

Every deck is a plain ngspice deck in ``bench/``, run through
``lane.bench.block_bench`` in the run folder's ``blocks/`` with the corner's
header and netlist. Codes and levels that one deck passes to the next are
written as ``.param`` lines into ``blocks/model_codes.inc`` before the deck
runs. All decks use the KLU solver.

.. list-table::
   :header-rows: 1

   * - Deck
     - Stimulus
     - Parameters it gives
   * - ``model_vref``
     - every Vref code (operating points), the ladder loaded by the preamp
     - ``vref_volts``
   * - ``model_frontend``
     - the pad on Vref at code 32, then an AC sweep from the pad to the
       preamp's output, both slicers loading it
     - ``preamp_gain``, ``preamp_pole_hz`` (the -3 dB point),
       ``preamp_offset``
   * - ``model_slicer``
     - DC differential inputs at the preamp's output common mode, threshold
       bisected at trim codes 32, 0 and 63, then a 10 mV resolve run
     - ``slicer_offset_rise``, ``slicer_offset_fall``, ``slicer_trim_step``
       (code 0 to 63 over 63), ``slicer_resolve_delay``
   * - ``model_aperture``
     - a 200 mV pad step with 150 ps edges through the pad and the preamp
       into both slicers, each clocked by its own clock driver output at trim
       code 4 from an 800 MHz strobe with 100 ps edges; the step is bisected
       against outp's first rising edge with the strobe starting low, then
       against outn's with the strobe starting high
     - ``slicer_aperture`` (rising slicer, behind outp) and
       ``slicer_aperture_fall`` (falling slicer, behind outn), each from the
       step's zero crossing at the slicer inputs to its clock's 50 % crossing
   * - ``model_detector``
     - the master line on the DAC at each code of a bisection, its output
       through one clock buffer and the reference through the other, as in
       ``master_dll``, then the first early code with the reference 100 ps
       late
     - the flip code, from which ``pd_aperture`` follows on the master
       table, ``pd_resolve_delay`` (line edge to a ``decided`` toggle),
       ``gate_enable_delay`` (the line-side buffer)
   * - ``model_master``
     - every DLL code, the reference's second rising edge followed through the
       line stage by stage
     - ``master_delay``, -1 where the line no longer swings rail to rail in
       the last period or a stage takes half a period
   * - ``model_dac``
     - a code step of eight onto the lock code
     - ``dac_settle_time``, until ``vbn`` and ``vbp`` stay within half an LSB
   * - ``model_slave``
     - the eight taps on the lock code's bias
     - ``slave_ratio``, ``slave_mux_delay`` (a straight-line fit of the taps),
       ``slave_tap_offset`` (each tap less the line)
   * - ``model_deskew``
     - every deskew code on the lock code's bias, then codes 0, 16 and 31 on
       the bias of the master codes either side of it
     - ``deskew_delay``, ``deskew_duty_change``, and ``deskew_scale`` and
       ``deskew_scale_offset`` fitted as described below
   * - ``model_driver``
     - every trim code of the clock driver, both outputs at once, then code 0
       at the drift temperature
     - ``driver_delay`` (outp at code 0), ``phase_rise_delay``,
       ``phase_fall_delay``, each against outp's delay at code 0
   * - ``model_strobe``
     - DQS through the 40 ohm drivers into the strobe path, the spine loaded
       by eight deskew inputs, at the corner's temperature and at the drift
       temperature, the end of the operating range (-40 or 105 C) farther
       from it
     - ``drift_per_kelvin`` (receiver, gate and spine, with the driver's
       drift from ``model_driver``)
   * - ``model_path``
     - DQS through the 40 ohm drivers and the lane's channel into the whole
       strobe path as the lane has it, strobe path, spine with the other
       seven deskew inputs and one ``dq_slice``, at slave tap 1, deskew code
       16 and both phase trims at 4, the bias held at the DAC's operating
       point. The strobe starts released, is driven low for 2T and toggles
       for eight pulses, and the gate opens 1.8 ns into the static low, as a
       lane read starts.
     - ``gate_delay``, ``gate_duty_change``, ``spine_delay``,
       ``spine_duty_change``, the shift of the slave, deskew and driver
       tables described below, and ``start_edge_rise_delay`` and
       ``start_edge_fall_delay``, each of the eight slicer clock edges from
       the start of its driver edge, less the model's steady path
       (``first_pulse_rise_delay`` and ``first_pulse_fall_delay`` are their
       first entries)
   * - ``model_channel``
     - three copies of the channel, each carrying one DQ's one-UI pulse from
       rest, with pads at both ends, and DQS into the receiver and gate
     - ``channel_victim``, ``channel_lower``, ``channel_upper`` (600 points of
       10 ps), ``channel_dqs_delay``, ``receiver_delay``,
       ``receiver_duty_error``

Each block deck drives its stage from a source of its own into a stand-in
load, and in the sign-off run of commit acb6f25 the lane's rising strobe path
came out 21 to 54 ps shorter than the model's sum of those stages. The
``model_path`` deck chains the stages as the lane does, so each stage sees the
edge of the stage before it and the load after it. The script keeps how the
slave taps, the deskew codes and the driver trims move with their codes from
the block decks, and moves each table, rising and falling edges apart, by its
error against the chained deck at the reference code. Each slave tap keeps its
own departure from the straight line (``slave_tap_offset``), because odd and
even taps leave the selector by different paths.

The path deck holds the bias on 100 pF at the DAC's operating point. With the
DAC alone, the first strobe edges of a burst kick its outputs, and the deskew
line's delay was still rising by 3 to 4 ps a pulse at the end of the deck's
six pulses. The lane compares its bits after the bias has recovered. At tt
on the lane's own codes, with the bias on ideal sources at the DAC's operating
point, the deck's slave and deskew delays came within 5 and 1 ps of the lane's
while the lane's DLL stayed on the same code, and the deck on 100 pF gives the
same delays within 1 ps. The ideal sources were set from an operating point
with both bias lines at 0 V, which failed to converge at ff, so the deck holds
the DAC's own outputs instead.

The deskew line starves on the slave bias, a copy of the master's DAC, so at
the same code its delay follows the master's. The deck repeats codes 0, 16 and 31 on the bias of the master codes
either side of the lock code, and the bench fits one law to both edges by
least squares: a table delay d moves by (``deskew_scale`` x d +
``deskew_scale_offset``) x (master delay / ``deskew_bias_delay`` - 1), where
``deskew_bias_delay`` is the master's delay at the lock code. The earlier model
moved the whole table by the master's ratio, a scale of 1 and no offset. The
bench prints the fit's rms residual.

Each slicer's aperture is timed from its own clock driver output, since the
model clocks the rising slicer from outp and the falling one from outn. The
strobe into the driver starts low for the rising slicer's search and high for
the falling one's, so each slicer has been reset since the operating point,
and the other slicer's clock moves at the same edge as in the lane. The
falling slicer's search spans 80 ps around the rising slicer's answer, so a
falling aperture more than 40 ps from the rising one ends the search on its
window edge and stops the bench.

The chained path deck starts from its operating point with DQS low, so its
first strobe pulse leaves a path that has rested as long as a closed gate
keeps it, at least the 2T of static low before a preamble. The bench pairs the
first rising and falling edges at the pads with the first edges of the two
slicer clocks, and takes off the steady path, the sum of the stage delays on
the last edges and the receiver's. A first edge more than a quarter period
from the steady path means a pulse lost in the path, and stops the bench.

The detector deck finds the flip code, the lowest code at which the detector
says early on its last decision of a 4.2 ns run, which follows the line's
second output edge after rest or a later one. A code whose line output no
longer swings across the rails counts as late, as the loop reads a silent
detector. The bench sets ``pd_aperture`` to one period less the mean of the
master delays at the flip code and the code below it, so the model's detector
flips halfway between the two codes where the transistor detector flips. The
bench stops when the detector deck's line delay at the flip code is more than
10 ps from the master table, which would mean that the two decks load the line
differently.

The lock code that biases the slave, deskew and strobe decks is the code whose
master delay is nearest one period less the detector's aperture, because the
detector samples the reference one aperture after the line's edge.

The line decks time the second edge after rest. On the deskew line at tt the
second edge was within 6.5 ps of the third at every code, and the first edge
was up to 53 ps later, so the first edge is never used. A master or deskew
table whose delay moves the wrong way, or by a quarter period between two
codes, stops the bench, because only an edge paired with the wrong period
gives such a step.

Detector flip
-------------

The table gives the detector deck's figures and the model's lock code from
one ``signoff sim signoff/levar.toml training --corner X`` run at each corner
(schematic, model), against the lock codes of the transistor master with its
loop on the ``dll`` bench (schematic), which was not rerun for this note. The
edges are 20 to
80 % at the buffer inputs, the buffer delays 50 % to 50 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - Flip code (late below it)
     - 19
     - 36
     - 39
     - 8
   * - Line output edge (ps)
     - 183
     - 166
     - 141
     - 204
   * - Reference edge (ps)
     - 30
     - 30
     - 30
     - 30
   * - Line-side buffer (ps)
     - 130
     - 160
     - 150
     - 101
   * - Reference-side buffer (ps)
     - 72
     - 91
     - 87
     - 57
   * - ``pd_aperture`` (ps)
     - 113.0
     - 136.1
     - 135.3
     - 83.1
   * - Model ``dll_code``
     - 19
     - 36
     - 39
     - 8
   * - Transistor master lock code
     - 18 to 19
     - 35 to 36
     - 38
     - 7 to 8
   * - Detector deck (CPU s)
     - 14.6
     - 12.7
     - 21.0
     - 17.8
   * - All block decks (CPU s)
     - 190.2
     - 154.6
     - 173.8
     - 193.3

The block decks' total ran over the bench's 180 CPU s at tt and ff in these
runs, which shared the machine with other work. The same Vref deck took
2.3 CPU s in the cost table below and 10.7 CPU s in the ff run. Run alternately
on the tt header and the same netlist, the detector deck took 9.9 and 9.8 CPU s
and the deck it replaced took 9.7 and 11.7 CPU s, so the new deck costs no more.
The earlier deck, with both buffers on 50 ps edges, read ``pd_aperture`` as
58.2 ps at tt, and the model then locked at code 16.

Cost
----

The table gives the CPU seconds of each deck at tt, as the training bench
printed them in the sign-off run of commit 1793a43, on 8 cores that the other
benches kept busy.

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU s
   * - ``model_vref``
     - 3.4
   * - ``model_frontend``
     - 1.5
   * - ``model_slicer``
     - 18.1
   * - ``model_aperture``
     - 19.4
   * - ``model_detector``
     - 13.9
   * - ``model_master``
     - 25.9
   * - ``model_dac``
     - 0.9
   * - ``model_slave``
     - 13.4
   * - ``model_deskew``
     - 29.6
   * - ``model_driver``
     - 1.9
   * - ``model_strobe``
     - 14.2
   * - ``model_path``
     - 74.1
   * - ``model_channel``
     - 60.9
   * - all decks
     - 277.2, against 180 for block benches in the command
   * - Icarus model run
     - 14.5

The same run's decks took 272.0 and 260.9 CPU s at ss and ss_cold and the ff
run's about twice that, its channel deck the largest share. The chained path
deck is a quarter of the total at tt.

The deskew deck takes 29 to 41 s at every corner. A coarser
time step there saved a quarter of its time but moved its delays by up to
12.5 ps, most of a code step, so the deck keeps a 20 ps step.

Each slicer's own aperture and the deskew line beside the lock code added to
two decks. The table gives them from ``signoff sim signoff/levar.toml
training`` on commit 7914cf7 at tt, and from ``make model-params`` on commit
441faab at the other corners, all schematic, on 8 cores that other work kept
busy (load average about 7). The runs before the change are those of the
sign-off run of commit 1793a43 above.

.. list-table::
   :header-rows: 1

   * - CPU s
     - tt
     - ss
     - ss_cold
     - ff
   * - ``model_aperture``
     - 85.1
     - 42.3
     - 25.8
     - 59.8
   * - ``model_deskew``
     - 43.5
     - 41.4
     - 35.5
     - 52.0
   * - all decks
     - 373.6
     - 319.7
     - 284.3
     - 548.6

The same tt run's other decks took 1.2 to 1.6 times their figures above, so
the machine's load accounts for much of the rise. Run alone one after the
other on the tt header with the sign-off's ngspice settings, the aperture deck
took 36.7 CPU s against 22.3 s for the deck it replaced. Its falling search
starts from a strobe held high, whose operating point needs gmin stepping,
and each of its runs took about 1.5 times a rising one. A 20 ps step limit in
the searches took it to 24.4 s, but moved the rising slicer's answer by one
2.5 ps search step (60.3 to 62.9 ps), and a run that ended 0.45 ns after the
clock instead of 0.5 ns moved it by the same step. The deck keeps 10 ps and
0.5 ns. The deskew deck's six runs beside the lock code add about a fifth of
its time.

Failures met while building the decks
-------------------------------------

The strobe deck took 186 CPU seconds
   Cause. ngspice's default sparse solver spent about 60 ms on each time step
   of the strobe path with its spine and deskew line, 178 s for one 8 ns run.
   Fix. Every deck sets ``.option klu``. The strobe deck then took 15 s, the
   channel deck 22 s instead of 32 s, and the parameters moved by at most
   1.4 ps and 53 uV.

The Vref sweep took 13 CPU seconds
   Cause. Each of its 64 operating points solved both slicers behind the
   preamp, which took five times as long as the rest of the circuit.
   Fix. The sweep has its own deck with the ladder and the preamp, and the
   slicers load the preamp only in ``model_frontend``.

A master code was paired with the next period
   Cause. At ss_cold the line at code 8 dropped its first pulse while it
   started from rest, so its second output edge answered the reference's third
   edge and the table read 2909 ps between 1631 ps and a stalled code.
   Fix. The deck follows the reference's second edge through the eight stages,
   and the bench refuses a table with a step of a quarter period. Code 8 then
   read 1667 ps.

Trim windows read as differences
   Cause. ``compose lows values -0.02 -0.25 0.08`` makes two values, because
   ngspice reads ``-0.02 -0.25`` as one subtraction. The code 32 search ran in
   the code 0 window and ended on its edge.
   Fix. The windows are set one entry at a time.

A comparison in ``let`` became a redirection
   Cause. ``let ends = (a > b) and (c < d)`` sends the output to a file named
   after the right-hand side and reads input from another, so the check never
   saw its operands.
   Fix. ``let`` uses ``gt`` and ``lt``. Only ``if`` uses ``<`` and ``>``.

A 274-unit bias load lay outside the kit's device bins
   Cause. One ``delay_stage`` of scale 274 asks for a 1644 um transistor, for
   which the kit has no model.
   Fix. Three stages of scale 96, 96 and 82 carry the same gate load.

Pulses 4 ns apart overlapped
   Cause. The victim's pulse response still reads 2.4 mV (1.1 % of its peak)
   4 ns after the pulse starts, because of the line's DC resistance and skin
   loss, and this lay under the first aggressor's response on the same copy.
   Fix. Each pulse runs on its own copy of the channel from rest, and the
   tables hold 6 ns. The victim still reads 1.1 mV at the table's end, which
   the model leaves out.

The model's master locked two codes short of the transistor master's
   Cause. The detector deck drove both clock buffers with 50 ps edges, so the
   two buffers cancelled and ``pd_aperture`` read 58 ps at tt. In
   ``master_dll`` the line-side buffer takes the starved line's output, whose
   edge is five to seven times slower than the reference's, and that buffer is
   44 to 69 ps slower than the reference-side one (Detector flip, above). The real
   detector therefore flips at a line delay that much shorter, and the model
   locked at code 16 at tt against 18 to 19 on the ``dll`` bench.
   Fix. The detector deck drives the detector as ``master_dll`` does, with
   the master line on the DAC behind one buffer and the reference behind the
   other, and bisects the code at which ``early`` changes. ``pd_aperture``
   puts the model's flip halfway between that code and the one below it.
   ``gate_enable_delay`` now takes the line-side buffer, because the gate's
   buffer also sits on a master-line tap. At tt the aperture grew by 55 ps,
   which is the buffers' difference of 58 ps to within the code step.

The detector's decided flag did not toggle
   Cause. In a version of the phase detector before its decided toggle was
   committed, ``done`` toggled on each decision but ``decided`` stayed at 0 V
   for 5 ns, and the deck read no resolve time. The deck also timed the first
   line edge after rest, where the toggle flop starts in an arbitrary state.
   Fix. The committed detector toggles ``decided``, and the deck times it from
   the second line edge. ``signoff sim signoff/levar.toml training --corner
   tt`` (schematic) then read 411.6 ps from the line edge to the toggle.
   The detector deck of the flip runs below saw ``decided`` toggle at all
   four corners, 308 to 542 ps after the line edge.

Delay decks run with a 20 ps step limit
   Cause. The master, slave, deskew, detector and clock driver decks let
   ngspice take steps of up to 20 ps on the starved stages' slow edges. Rerun
   with a 5 ps limit (``signoff sim signoff/levar.toml training --corner tt``
   on scratch copies of commit 086074c, schematic), the master table moved by
   up to 2.2 ps and ``deskew_scale_offset`` from -110.6 to -103.2 ps, and two
   of the sixteen phase trims moved one code. With a 10 ps limit the master
   table stayed within 0.4 ps of the 5 ps one, ``deskew_scale_offset`` read
   -107.8 ps, and training found the same codes as with 20 ps. The block runs
   at tt took 365.3 CPU s with 10 ps, 425.4 s with 20 ps (sign-off run of
   commit 9c012db) and 569.9 s with 5 ps, all on busy cores.
   Not fixed. With 10 ps steps the master deck at ff found its slowest code
   stalled, where 20 ps steps had passed a pulse through it at 1456 ps in the
   sign-off run of commit 086074c, and
   the model's loop then stopped at code 0 after 0.40 us, so that the model
   run ended without a sampled bit (``make model-params`` and the model run
   on its ff file, scratch worktree). The decks keep 20 ps until the loop's
   search past a stalled slowest code is mended. The loop now reads its
   detector only after the DAC has settled, and ``dll_stall_slow_codes``
   passes (logic design notes, "Slow code read as alive while the DAC
   settles"), but the decks were not run again with 10 ps steps.

Open items
----------

* The gate enable's retiming flop is standard-cell logic with no transistor
  netlist, so ``gate_enable_delay`` is one clock buffer on a master-line tap.
* The slave taps are measured on the lock code's bias only, and the model
  scales them with the master's stage delay. The deskew line's law is fitted
  on three codes at the two master codes beside the lock code.
* The first pulse after static low is measured at slave tap 1, deskew code 16
  and trim code 4 with the bias held on 100 pF, and the model applies it at
  every code. The deskew bench's first pulse narrows more at the top codes
  (DR44).
* The receiver's delay is measured behind the channel, and its drift with
  temperature on the strobe deck without the channel.
