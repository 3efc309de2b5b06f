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
   * - ``model_frontend``
     - every Vref code (operating points), then the pad on Vref at code 32 and
       an AC sweep from the pad to the preamp's output, both slicers loading it
     - ``vref_volts``, ``preamp_gain``, ``preamp_pole_hz`` (the -3 dB point),
       ``preamp_offset``
   * - ``model_slicer``
     - DC differential inputs at the preamp's output common mode, threshold
       bisected at trim codes 32, 0 and 63, then a 10 mV resolve run
     - ``slicer_offset_rise``, ``slicer_offset_fall``, ``slicer_trim_step``
       (code 0 to 63 over 63), ``slicer_resolve_delay``
   * - ``model_aperture``
     - a 200 mV pad step with 150 ps edges through the pad and the preamp,
       bisected against the clock
     - ``slicer_aperture``, from the step's zero crossing at the slicer inputs
   * - ``model_detector``
     - reference bisected against the line edge, both through clock buffers
     - ``pd_aperture``, ``pd_resolve_delay`` (line edge to a ``decided``
       toggle), ``gate_enable_delay``
   * - ``model_master``
     - every DLL code, second reference edge against the line's second rising
       edge
     - ``master_delay``, -1 where the line no longer swings rail to rail
   * - ``model_dac``
     - a code step of eight onto the lock code
     - ``dac_settle_time``, until ``vbn`` and ``vbp`` stay within half an LSB
   * - ``model_slave``
     - the eight taps on the lock code's bias
     - ``slave_ratio``, ``slave_mux_delay`` (a straight-line fit of the taps)
   * - ``model_deskew``
     - every deskew code on the lock code's bias
     - ``deskew_delay``
   * - ``model_driver``
     - every trim code of the clock driver, both outputs at once
     - ``phase_rise_delay``, ``phase_fall_delay``, each against outp's delay
       at code 0
   * - ``model_strobe``
     - DQS through the 40 ohm drivers into the strobe path, one deskew line
       and a clock driver, at the corner's temperature and 20 degrees from it
     - ``spine_delay``, ``driver_delay``, ``drift_per_kelvin`` (receiver,
       gate, spine and driver)
   * - ``model_channel``
     - three copies of the channel, each carrying one DQ's one-UI pulse from
       rest, with pads at both ends, and DQS into the receiver and gate
     - ``channel_victim``, ``channel_lower``, ``channel_upper`` (600 points of
       10 ps), ``channel_dqs_delay``, ``receiver_delay``,
       ``receiver_duty_error``, ``gate_delay``

The lock code that biases the slave, deskew and strobe decks is the code whose
master delay is nearest one period less the detector's aperture, because the
detector samples the reference one aperture after the line's edge.

Cost
----

The table gives the CPU seconds of each deck at tt. The first four come from
``signoff sim signoff/levar.toml training --corner tt`` (schematic), which then
stopped at the detector deck. The others come from a run of the same decks
through the bench's own runner at tt, with the kit's tt header and the blocks
of the working tree, in which the slave line and clock driver were stand-ins
with the agreed ports and the detector's figures were taken from its earlier
run. That run is no sign-off run, and its parameters are not used anywhere.

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU s
   * - ``model_frontend``
     - 14.6
   * - ``model_slicer``
     - 20.2
   * - ``model_aperture``
     - 22.8
   * - ``model_detector``
     - 11.2
   * - ``model_master``
     - 24.9
   * - ``model_dac``
     - 1.0
   * - ``model_slave``
     - 2.9, on the stand-in
   * - ``model_deskew``
     - 25.4
   * - ``model_driver``
     - 1.0, on the stand-in
   * - ``model_strobe``
     - 15.4, on the stand-in slave line and clock driver
   * - ``model_channel``
     - 22.2
   * - all decks
     - 161.6, against 180 for block benches in the command
   * - Icarus model run
     - 5.7

Failures met while building the decks
-------------------------------------

The strobe deck took 186 CPU seconds
   Cause. ngspice's default sparse solver spent about 60 ms on each time step
   of the strobe path with its spine and deskew line, 178 s for one 8 ns run.
   Fix. Every deck sets ``.option klu``. The strobe deck then took 15 s, the
   channel deck 22 s instead of 32 s, and the parameters moved by at most
   1.4 ps and 53 uV.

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

The detector's decided flag did not toggle
   Cause. In the phase detector of the working tree ``done`` toggles on each
   decision but ``decided`` stays at 0 V for 5 ns, including after the second
   line edge. The deck reads no resolve time and the bench stops. This is a
   fault of the block, not of the deck, and is open.
   Fix. None yet. The deck times ``decided`` from the second line edge, so a
   flop that starts in an arbitrary state at rest is not counted against it.

Open items
----------

* ``model_slave``, ``model_driver`` and ``model_strobe`` are written to the
  slave line's, clock driver's and strobe path's agreed ports, which the
  blocks of the working tree do not have yet. They ran only on stand-ins.
* The gate enable's retiming flop is standard-cell logic with no transistor
  netlist, so ``gate_enable_delay`` is one clock buffer on a master-line tap.
* The deskew table and the slave taps are measured on the lock code's bias
  only.
* The receiver's delay is measured behind the channel, and its drift with
  temperature on the strobe deck without the channel.
