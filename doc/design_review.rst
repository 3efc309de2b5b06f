Design review
=============

The plan was reviewed before design work by readers who had only the
specification and the plan. Each finding below was worked through a concrete
case, and the plan was changed for it. No limit of the specification was eased.
The table gives the test or run that covers each finding, or says that it is
not yet covered and why.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The slave tap keeps the master's load, so the spine to eight deskew
       lines alone takes most of a UI, and the strobe path comes to about
       2.3 UI with the sample about 200 ps off a bit centre.
     - fatal
     - The path is budgeted to two UI (bit n sampled by the edge that began
       bit n-2). Slave buffers and spine are scaled ``delay_stage`` cells on
       the master's bias.
     - The lane bench's calibration run prints each stage's delay from the DQS
       pads to the slicer clock at mid deskew code at every corner (table in
       ``doc/strobe_budget.rst``), and the lane's ``sampling_error`` row.
       Still open: the path takes 1950 ps at tt against 1250 ps, and is listed.
   * - DR2
     - The passing window (at least 0.55 UI) is wider than the deskew sweep,
       so centring on it misses the eye centre by up to 83 ps.
     - fatal
     - Training finds the middle of the data crossing with the slave on tap 4,
       then returns to tap 2. The deskew line is designed for a reach of at
       least 580 ps in steps of at most 20 ps.
     - Reach and step at every corner: the ``deskew`` bench. Crossing
       training: not yet covered, because the logic and model are not built.
   * - DR3
     - Before a burst the logic has only the word clock, so the gate enable
       moves in 10 ns steps and serves about one arrival phase in eight.
     - serious
     - The enable is retimed on the reference with a cycle count and a master
       tap (T/8 steps). ``dqs_rx`` idles low on an undriven strobe.
     - Idle level at every corner: the ``frontend`` bench (``dqs_idle_v``).
       Gate training: not yet covered, because the logic is not built.
   * - DR4
     - Offset calibration ran before gate training, when no strobe clocks the
       slicers.
     - serious
     - The sequence is DLL, gate, offset, Vref, deskew. Calibration runs on
       read bursts with the preamp's ``cal`` input set.
     - Not yet covered. The ``cal`` switch is built in ``preamp``. The
       sequencer and its bench are not built.
   * - DR5
     - With the master held at a code, noiseless ngspice makes the same
       detector decision every cycle, so no dither can be shown.
     - serious
     - The DLL loop runs as RTL in ``d_cosim`` in the lane, preset to the
       model's code, updating every 4 word clocks, for at least 300 ns.
     - Not yet covered. The loop RTL is not built, and the lane holds the
       master at the code that its own block run finds.
   * - DR6
     - A binary search from mid code at ``ss`` probes past 3T/2 and locks at
       2T or runs to the top code without a flag.
     - serious
     - The loop starts at the shortest delay and steps up 8 codes until the
       detector has said early and then late, then halves the step.
     - The ``master`` bench prints the shortest and longest delay at every
       corner. The search itself is not yet covered (logic not built).
   * - DR7
     - The gate also passes a preamble and a postamble sample, so the word
       boundary moves from burst to burst.
     - serious
     - ``demux4`` is held in reset while the gate is closed and skips its
       trained start count of samples after it opens.
     - The ``demux`` bench: two bursts with a gap through ``dqs_gate``,
       ``clock_driver`` and both ``demux4``, checking bit order at every
       corner. The logic bench case is not yet covered.
   * - DR8
     - About 167 bits were to be sent, and the demultiplexers and a
       self-synchronising checker hold back enough that at most 120 of the
       127 required bits are compared.
     - serious
     - PRBS7 repeats for at least 300 ns and bits are counted only after
       alignment.
     - The comparator's unit test (127 compared and no error, then one flipped
       bit gives one error). The lane's ``prbs7_bits`` rows.
   * - DR9
     - The loop locks to T minus the detector's aperture offset and the data
       slicer adds its whole aperture, so three quarters of it remain in the
       sampling point, not a quarter.
     - minor
     - The plan is corrected. The detector stays an exact copy of the slicer,
       and the residual counts in the 45 ps budget.
     - The ``slicer`` bench prints the aperture offset at every corner, and
       the lane uses it in ``sampling_error``.
   * - DR10
     - No corner holds the PMOS input pairs at 1.71 V and -40 C.
     - serious
     - A fourth corner ``ss_cold``. Input pairs may use ``pfet_01v8_lvt``.
     - Every row and block bench runs at ``ss_cold``.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The gate closes in the postamble and would reset ``demux4`` before the
       last word of a burst reaches the read FIFO.
     - serious
     - ``demux4`` holds its outputs through reset, so the last word stays
       readable (the ``demux`` bench checks the held word). Its ``clk200`` still rises only two samples after a word is
       loaded, so the last word of a burst gets no edge. The word logic must
       take it by another way.
     - Still open. The ``demux`` bench shows the held word. A single BL16
       burst through to the read FIFO with transistor delays needs the logic.
   * - R2
     - The lane could pass with the schematic slicer pair while the binding
       rows require the extracted one.
     - serious
     - The lane must use the slicer pair extracted in the same run, fail when
       it is missing, and label its figures as extracted.
     - Not yet covered. The slicer pair is not drawn yet, and every lane
       figure is labelled as schematic until it is.
   * - R3
     - A 500 ps deskew reach leaves the crossing's lower edge beyond code 0 at
       ``ss`` with 50 ps of skew.
     - serious
     - The deskew line is designed for a reach of at least 580 ps with steps
       under 20 ps.
     - Still open and listed. The ``deskew`` bench gives 444 to 518 ps over
       the corners, short of 580 ps. Training at ``ss`` with both skew
       extremes needs the logic and the model.
   * - R4
     - A self-synchronising PRBS7 checker reads a stuck-low DQ, or a Vref
       above the eye, as error-free.
     - serious
     - The checker counts an error whenever seven received bits in a row are
       zero, which PRBS7 never sends. The logic bench gets a stuck-low DQ and
       a Vref above the eye.
     - Not yet covered. The checker is not built.
