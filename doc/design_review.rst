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
     - The lane prints each stage's delay from the DQS pads to the slicer
       clock at every corner, and its ``sampling_error`` row. The path is
       longer than two UI, so training picks which strobe edge samples each
       bit (m <= 4, DR23) and the byte's coarse tap takes up the untracked
       delay (DR12).
   * - DR2
     - The passing window (at least 0.55 UI) is wider than the deskew sweep,
       so centring on it misses the eye centre by up to 83 ps.
     - fatal
     - Training finds the middle of the data crossing with the slave on tap 4,
       then returns to tap 2. The deskew line is designed for a reach of at
       least 580 ps in steps of at most 20 ps.
     - Reach and step at every corner: the ``deskew`` bench. Training now
       centres each slicer between the edges of its PRBS7 read eye, found bit
       by bit on a training sequence, rather than on clock-pattern crossings
       (logic design notes). The logic bench's ``deskew_eye*`` cases, of which
       ``deskew_eye055_tap164p9_offset1`` (slicers flagged) and
       ``deskew_eye080_tap161p6_offset0`` (45.7 ps) are listed misses, and the
       lane's ``sampling_error`` row.
   * - DR3
     - Before a burst the logic has only the word clock, so the gate enable
       moves in 10 ns steps and serves about one arrival phase in eight.
     - serious
     - The enable is retimed on the reference with a cycle count and a master
       tap (T/8 steps). ``dqs_rx`` idles low on an undriven strobe.
     - Idle level at every corner: the ``frontend`` bench (``dqs_idle_v``).
       Gate training: the logic bench's ``gate_return_sweep`` (64 steps of
       T/8, both signs of receiver offset, DQS released between bursts) and
       ``no_dqs`` cases.
   * - DR4
     - Offset calibration ran before gate training, when no strobe clocks the
       slicers.
     - serious
     - The sequence is DLL, gate, offset, Vref, deskew. Calibration runs on
       read bursts with the preamp's ``cal`` input set.
     - The logic bench's ``train_*`` cases (DQS only inside bursts) and
       ``cal_fail_dq3_rising`` (``cal_fail`` on that slicer alone, clean
       end). The ``offset`` bench runs the trim search with ``cal`` set.
   * - DR5
     - With the master held at a code, noiseless ngspice makes the same
       detector decision every cycle, so no dither can be shown.
     - serious
     - The DLL loop runs as RTL in ``d_cosim`` in the lane, preset to the
       model's code, updating every 6 word clocks, for at least 300 ns.
     - The lane runs ``dll_loop`` in ``d_cosim`` preset to the model's lock
       code, the upper code of its dither, and prints ``pd_early_share``
       and ``dll_code_offset_lsb`` (rows ``dll_dither`` and
       ``dll_code_match``). The lane record is about
       110 ns, not 300 ns, by the revised budget (DR26).
   * - DR6
     - A binary search from mid code at ``ss`` probes past 3T/2 and locks at
       2T or runs to the top code without a flag.
     - serious
     - The loop starts at the shortest delay and steps up 8 codes until the
       detector has said early and then late, then halves the step.
     - The ``dll`` bench locks from a supply ramp and reset at every corner.
       The logic bench's ``dll_span_0p4t_2p3t`` case.
   * - DR7
     - The gate also passes a preamble and a postamble sample, so the word
       boundary moves from burst to burst.
     - serious
     - ``demux4`` is held in reset while the gate is closed and skips its
       trained start count of samples after it opens.
     - The ``demux`` bench: two BL16 bursts with a gap through ``dqs_gate``,
       ``clock_driver``, two slicers and both ``demux4``, each with its own
       start count, checking all 32 bits in order at every corner. The logic
       bench's ``bursts_varied_gaps`` case.
   * - DR8
     - About 167 bits were to be sent, and the demultiplexers and a
       self-synchronising checker hold back enough that at most 120 of the
       127 required bits are compared.
     - serious
     - PRBS7 repeats for at least 300 ns and bits are counted only after
       alignment.
     - The comparator's unit test (127 compared and no error, then one flipped
       bit gives one error). The lane's ``prbs7_bits`` rows, on a record of
       152 bits.
   * - DR9
     - The loop locks to T minus the detector's aperture offset and the data
       slicer adds its whole aperture, so three quarters of it remain in the
       sampling point, not a quarter.
     - minor
     - The plan is corrected. The detector stays an exact copy of the slicer,
       and the residual counts in the 45 ps budget.
     - The training bench measures the aperture behind the preamp on the
       lane's pad swing at every corner, and the lane uses it in
       ``sampling_error`` (DR21).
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
     - The ``demux`` bench takes all 16 bits of a BL16 burst with a static
       postamble into both ``demux4``, and the logic bench's
       ``single_burst_m4_earliest_close`` carries the burst whole into the
       FIFO on the model. Not covered with transistor delays: ``rst`` must
       rise after the last word settles (up to 1126 ps after the last DQS
       edge at the gate's input, ``demux`` bench at ss), listed.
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
     - Replaced by the coarse tap (DR12, DR25): the deskew line now needs
       about 300 ps and reaches 301 to 343 ps. The logic bench's
       ``train_ss_skew50`` and ``train_ss_cold_skew50`` train with +-50 ps
       of skew, and both pass on the measured files with the eye-edge
       training (sign-off run of commit 1793a43).
   * - R4
     - A self-synchronising PRBS7 checker reads a stuck-low DQ, or a Vref
       above the eye, as error-free.
     - serious
     - The checker counts an error whenever seven received bits in a row are
       zero, which PRBS7 never sends. The logic bench gets a stuck-low DQ and
       a Vref above the eye.
     - The logic bench's ``prbs_stuck_low_dq2`` and
       ``prbs_vref_above_eye_dq2`` cases, and the checker's unit test.

Findings of the review of the first lane
----------------------------------------

The first transistor lane's netlists, runs and notes were read against the
plan, and the revised plan was reviewed once more. Each finding below was
checked against a netlist, a figure of the project or a short run before it
was recorded.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - One deskew line fed both slicers and the falling slicer decided on its
       falling edge, so its phase moved with the line's duty error (112 ps
       off its eye centre at ss).
     - serious
     - Each slicer's phase is trained on its own. ``clock_driver`` has a
       3-bit phase trim on each output, and ``deskew_train`` sets each
       slicer's trim on its own crossings. The gate and the spine keep the
       strobe's high phase, and the driver's outn path has one inverter
       more than its outp path, so that outn comes 30 to 45 ps later than
       half a period after outp and training leaves the trims off their end
       codes (clocking and clock driver design notes). The model delays a falling
       edge by each stage's duty change, the gate's and the spine's included.
     - The lane's ``sampling_error`` row, the worse of both slicers, at every
       corner. The ``driver`` bench prints each output's trim at every code.
   * - DR12
     - The deskew reach (444 ps at ss_cold) could not cover the spread of the
       untracked strobe delay over the corners, the crossing region and the
       skew.
     - serious
     - A byte-level coarse tap in the slave line (eight taps behind a
       symmetric selector) takes up the spread, and each DQ's deskew line
       covers one coarse step, the skew and two codes.
     - The logic bench's ``train_*`` and ``deskew_eye*`` cases, and the
       lane's ``sampling_error`` row at every corner.
   * - DR13
     - The deskew line lost a 560 ps high phase at its top codes.
     - serious
     - The line's reach was cut to about 300 ps with every code usable.
     - The ``deskew`` bench prints the usable codes and the shortest
       surviving high phase, with the project's rows ``deskew_narrow_high``
       and ``deskew_duty_error``. The first pulse after 2T of static low keeps
       only 380 to 412 ps at tt, ss and ff against 450 ps, listed.
   * - DR14
     - The lane cost too much for CI to hold the rest of the specification.
     - fatal
     - The lane runs one record of 152 bits at the trained codes, with no
       calibration run, and block benches that no row reads left the
       sign-off configuration.
     - The README's table of CPU minutes per bench and corner from the last
       ``signoff run``.
   * - DR15
     - The untracked strobe delay drifts after training (about 0.7 ps/K).
     - serious in operation, no row
     - The datasheet states the drift and the retraining it implies, and the
       model carries it (``drift_per_kelvin``, measured by the training
       bench).
     - The training top prints the sampling point's shift after +65 K on the
       model.
   * - DR16
     - A stalled master line gives the detector no clock, so a loop waiting
       for a decision hangs.
     - serious
     - ``dll_loop`` reads a word-clock window with no decision as a line that
       is too slow.
     - The logic bench's ``dll_stall_slow_codes`` case. The ``dll`` bench
       from reset at every corner.
   * - DR17
     - The falling slicer's last bit of every burst never entered its
       ``demux4``.
     - fatal
     - ``demux4`` shifts a fixed delay after its own clock's rising edge, and
       each ``demux4`` has its own start count.
     - The ``demux`` bench (BL16 bursts with a static postamble, 32 bits
       checked at every corner; the earlier ``demux4`` gives 14 order errors
       on it). The logic bench's ``single_burst_m4_earliest_close``.
   * - DR18
     - ``control_dac`` had 7.5 mV across its follower at ss_cold and a dead
       start-up device.
     - serious
     - The reference's headroom and start-up were redesigned.
     - The ``dll`` bench prints the follower's headroom at the locked code
       and starts from a supply ramp at every corner.
   * - DR19
     - The strobe receiver's mismatch offset (7.3 mV sigma at ss_cold)
       became strobe duty error.
     - serious
     - The converter pair and mirror were enlarged, so the input pair sets
       the offset (2.9 to 3.5 mV sigma on 20 samples). The phase trims of
       DR11 take out the rest. The peaking input stage of the present
       receiver lowers its gain, and its offset is 4.2 to 4.8 mV sigma on
       100 samples.
     - The ``offset`` bench prints the receiver's duty error for every
       mismatch sample. On 100 samples a corner its duty error is 26 to
       36 ps at 3 sigma against the plan's 20 ps (frontend design notes,
       listed).
   * - DR20
     - The bias is a voltage against the DAC's supply, while each deskew
       line sits on its DQ's supply.
     - serious
     - One supply. The DAC, the strobe path and every DQ's deskew line and
       clock driver sit on the byte's clock supply, and each DQ's front
       end, slicers and demultiplexers on that DQ's own supply, as the
       datasheet states.
     - The ``droop`` bench (``make droop``, outside the sign-off) lowers one
       DQ's supply by 20 mV. Its sampling point moved by -0.4 to -0.8 ps
       over the corners (schematic, ``signoff sim bench/blocks.toml droop
       --corner X``), against 20 to 27 ps at tt with
       the line and driver on the DQ's supply. 20 mV on one line's clock
       supply alone still moves its clock by up to 40.0 ps (ss_cold).
   * - DR21
     - The sampling error added an aperture measured under another stimulus.
     - serious
     - The aperture is measured behind the pad receiver, Vref ladder and
       preamp on the lane's pad swing.
     - The training bench's ``model_aperture`` deck at every corner, which
       the lane uses. The ``slicer`` bench prints both apertures
       (``aperture_ps``, ``aperture_lane_ps``), 2.2 ps apart at most.
   * - DR22
     - Two slave taps are not UI/2, and a training tap past tap 8 wraps.
     - serious
     - Training finds crossings at taps four apart and assumes no tap length.
     - The logic bench's ``deskew_eye*`` cases with taps of 161.6 and
       164.9 ps. ``deskew_operating_taps_1_4_8`` is a listed miss. It sees
       operating taps 1, 3 and 4, because taps 4 and 8 train at the same taps
       and the shortest path takes tap 8 only where tap 4 leaves bit 15
       without a strobe edge, which the case's data steps never give.
   * - DR23
     - A burst frames only if bit 0 is sampled by a preamble edge (m <= 4).
     - serious
     - Training picks the shortest path, the model asserts m <= 4, and the
       gate closes 1.4 ns or more after the last DQS edge.
     - The logic bench's ``single_burst_m4_earliest_close``. The ``deskew``
       bench's first pulse after 2T of static low.
   * - DR24
     - A silent detector could not be told from an early one.
     - serious
     - The detector gives a ``decided`` flag that toggles with each resolved
       decision.
     - The logic bench's ``dll_stall_slow_codes``. The ``dll`` bench, and the
       lane's ``pd_early_share``, count decisions by ``decided``.
   * - DR25
     - The revised deskew reach did not add up.
     - serious
     - A crossing search may run across two adjacent coarse taps, so the
       deskew line needs about 300 ps.
     - The ``deskew`` bench (301 ps at ss_cold, 8 ps short of what a 177 ps
       coarse step needs, listed). The logic bench's ``deskew_eye*`` cases.
   * - DR26
     - The first simulation budget could not hold.
     - serious
     - One PRBS7 period compared after alignment and two loop updates; every
       fault aimed at a short bench.
     - The README's table of CPU minutes per bench and corner from the last
       ``signoff run``.

Findings of the review of the trained lane
------------------------------------------

The trained lane was rerun whole on a clean clone, its waveforms were read
edge by edge, its netlists and logic were read against the plan, and four lane
runs that the sign-off does not make were added (skew at ss and ff, a lane
trained at ss_cold and run at ss, and ff at 1.71 V and 105 C). The revised plan
was read once more. Each finding below was checked against a netlist, a figure
of that run or a short run before it was recorded. The figures in the last
column are schematic. Lane figures come from ``signoff sim`` runs of the
branches that built each part, as the notes say, until the sign-off run named
in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR27
     - The first clock edges of every read sampled 94 to 101 ps from the eye
       centre at tt, ss and ff, while ``sampling_error`` took the mean of the
       edges after the eighth.
     - serious
     - ``sampling_error_ps`` is the worst edge of either slicer from each
       burst's first bit to its last. The slave and deskew lines run on
       ``slave_bias``, a DAC of their own with 61 pF of MIM capacitance on
       each output. The deskew stages have half-size switches, so that their
       nodes forget the rest before the first pulse (DR44).
     - The lane, in reads from rest at every corner, prints the worst edge,
       the mean, each slicer's worst edge at each DLL code and the worst of
       each burst's first four edges. With the slave bias and the deskew
       line's half switches the worst edge, the first of a read, sits at
       -28.1 ps (tt), -70.3 ps (ss), -40.3 ps (ss_cold) and -68.0 ps (ff),
       against -111.3, -102.0, +58.3 and -106.2 ps before (lane in reads,
       schematic, ``signoff sim`` of a02446e at tt and ss_cold, of ba13a3b
       at ss and ff, and of 313f777). With the model's start-edge tables
       training moved the worst edges to -35.9 ps (tt), +45.5 ps (ss) and
       +32.6 ps (ss_cold) (``.ci/run`` of 9c012db, whose ff lane did not
       finish). On the default solver with a 10 ps step limit they sit at
       -36.6 ps (tt), +43.1 ps (ss), +27.9 ps (ss_cold) and -62.4 ps (ff)
       (``.ci/run`` of 090a280). With the clock driver's outn path one
       inverter longer they sit at -26.2 ps (tt), -45.2 ps (ss), +39.7 ps
       (ss_cold) and -28.9 ps (ff) (``.ci/run`` of b5fc435). With the strobe
       receiver's bias held on MIM and its input stage peaking against the
       channel's loss they sit at -22.7 ps (tt), -25.2 ps (ss), +15.4 ps
       (ss_cold) and -33.0 ps (ff) (``.ci/run`` of 5154e9f). With the
       standard-threshold input pairs and the high_po level shifter they sit
       at -29.0 ps (tt), -23.2 ps (ss), +13.7 ps (ss_cold) and -18.4 ps (ff)
       (``.ci/run`` of f7d42db), and the row is met at every corner.
       ``make bias_kick`` (outside the sign-off) prints the slave bias's kick
       over a burst from rest.
   * - DR28
     - The loop's one-code dither moved every slicer clock by about 23 ps,
       inside a burst.
     - serious
     - ``slave_code`` gives the slave bias a code of its own. It takes the
       master's code when the loop locks and then steps one code toward it
       only after two updates on the same side, and only while no burst is in
       the lines.
     - The logic bench's ``slave_code_held_in_bursts`` (40 bursts while the
       lines drift 12 codes, no step inside a burst) and the unit bench of
       ``slave_code``, with a planted bug that ignores ``quiet``, which the
       hold case must catch. The lane holds the slave bias at the trained
       slave code, since one step takes about 200 ns to settle, longer than
       the record (listed).
   * - DR29
     - The detector's two buffers saw different edges and loads and differed
       by 44 to 69 ps.
     - serious
     - A replica of a master stage drives the master line and the reference
       buffer. Both buffers drive matched loads, and the level shifter sits
       behind a buffer of its own.
     - The ``dll`` bench prints both buffers' delays, their difference and
       the master's delay against T at every corner. The difference is within
       2.8 ps at tt, ss and ff and reaches 10.0 ps at ss_cold (listed).
   * - DR30
     - The deskew and master benches biased the lines at the code nearest T,
       up to 12 codes from the loop's lock.
     - serious
     - Both benches find the detector's flip code on ``master_dll`` and bias
       there.
     - The ``deskew`` bench prints ``bias_code`` beside ``range_ps`` and
       ``max_step_ps`` at every corner. The ``master`` bench prints its lock
       code.
   * - DR31
     - The lane and the ``dll`` bench loaded the bias with under half of the
       byte's stages.
     - serious
     - The slave bias carries the slave line and all eight deskew lines in
       every deck that has it (the lane, the chained path deck, the
       ``deskew`` bench). The master's DAC carries only the master line and
       its detector side.
     - The lane and the training bench at every corner.
   * - DR32
     - The front end's input pairs leave saturation at ff, 1.71 V and 105 C.
     - serious
     - The preamp's and the strobe receiver's input pairs are standard
       threshold PMOS at 0.18 um, whose source sits 0.32 to 0.36 V higher
       (scratch DC deck, front end design notes), so the output common mode
       and the slicer's trim reference stay where they were.
     - The ``frontend`` bench prints the pair's and the tail's margins to
       saturation, and the block benches' row ``preamp_pair_saturation``
       holds the pair's to 100 mV at the locked corners and, through
       ``make sweeps``, at the six crossed ones (front end and sweeps
       design notes).
   * - DR33
     - The lane held the gate open, tied the start pins to 0 and toggled the
       strobe through one record, so no burst boundary reached transistors.
     - serious
     - The lane reads four times from rest, each read two seamless BL16
       bursts with a postamble and a release. ``gate_retimer`` in ``rtl/``
       counts reference cycles in ``d_cosim`` and launches the enable into a
       kit flop clocked by the trained master tap. The start pins take the
       trained codes, and ``demux4`` is reset after the gate closes.
     - The lane at every corner prints ``bursts`` and ``bits_compared`` and
       compares every bit of every burst in order, and prints the gate's
       lead and lag and the reset's lag. The lane reaches the tap inside the
       master line by its node name, since the DLL has no tap selector
       (listed). Until commit f03f504 that stand-in clocked the flop half a
       period early, and at ff the launch missed tap 3's edge in three
       reads of four (lane design notes). The gate now closes after the
       strobe's release, and tap 7 races the launch (both listed).
   * - DR34
     - The sampling point drifts with temperature and clock supply after
       training.
     - serious
     - The datasheet gives the drift and a retraining rule.
     - ``make droop`` lowers the whole clock supply by 20 mV and finds the
       relocked code at every corner. The training top steps the temperature
       to both ends of the range. The model carries about a third of the
       lane's drift at ss_cold (listed).
   * - DR35
     - The deskew search is built sixteen times over.
     - serious
     - One search engine visits the slicers in turn.
     - Not yet covered. The logic is unchanged in area
       (``review_logic_area_timing``, listed).
   * - DR36
     - The logic cannot retrain after a DLL range error, and a deskew
       time-out leaves search codes.
     - serious
     - Drop the DLL's enable at each training start, and load middle codes on
       a deskew time-out.
     - Not yet covered.
   * - DR37
     - The logic and reset scripts exit 0 when a case fails.
     - serious
     - Exit non-zero when the count is above zero.
     - Not yet covered.
   * - DR38
     - The model scaled the whole deskew table by one ratio and gave both
       slicers the rising slicer's aperture.
     - serious
     - The training bench measures the falling slicer's aperture behind the
       clock driver's ``outn`` and fits the deskew table's move from the codes
       beside the lock code.
     - The training bench prints both apertures and the fitted scale at every
       corner. The two apertures differ by at most 1.5 ps.
   * - DR39
     - The model trained the ff lane about 30 ps early and believed it
       centred.
     - serious
     - The lane prints each slicer's earliest and latest edge on the model
       beside the transistors' and their gaps (``sampling_model_error_ps``,
       the larger), and the model gains the missing terms.
     - The lane at every corner. Before the model timed a read's first
       strobe edges through the channel, the two differed by 42.4 ps (tt),
       81.1 ps (ss), 49.9 ps (ss_cold) and 47.2 ps (ff) on the worst edge.
       With it they differ by 16.7 ps (tt), 17.9 ps (ss) and 41.5 ps
       (ss_cold) in the ``.ci/run`` of 9c012db, whose ff lane did not finish,
       and by 39.3 ps (tt), 19.7 ps (ss), 44.6 ps (ss_cold) and 25.6 ps (ff)
       on the default solver with 10 ps steps (``.ci/run`` of 090a280).
       Compared end with end, the lane samples earlier than the model by
       17.7 ps (tt), 18.7 ps (ss), 13.5 ps (ss_cold) and 11.4 ps (ff)
       (``.ci/run`` of b5fc435), by 15.3, 14.2, 11.2 and 12.0 ps with
       the peaking strobe receiver (``.ci/run`` of 5154e9f), and by 14.8,
       15.1, 12.5 and 11.4 ps with the standard-threshold input pairs
       (``.ci/run`` of f7d42db, listed). Most of
       the gap is the eye centre, which the linear model places up to about
       11 ps off on its physics and up to about 11 ps off on its pattern
       (model design notes, where the eye-centre gap comes from).
   * - DR40
     - A slave code that waits for two moves the same way is stranded.
     - serious
     - The slave steps when the master's code has sat on the same side of it
       at two updates in a row.
     - The logic bench's ``dll_flip18_drift19`` and the unit bench of
       ``slave_code``, with the flip at 58.
   * - DR41
     - A replica in front of the reference buffer alone locks seven stages to
       T.
     - serious
     - The replica drives both the master line and the reference buffer.
     - The ``dll`` bench prints the master's delay against T at every corner.
   * - DR42
     - Eight bursts from rest do not fit the lane's budget.
     - serious
     - Four reads of two seamless bursts, 133.8 ns.
     - The README's cost table. The lane transient is over the plan's budget
       (listed).
   * - DR43
     - A shared search engine must not lengthen the probes.
     - serious
     - The engine finishes a pass inside the next probe's read latency.
     - Not yet covered, with DR35.
   * - DR44
     - The first pulse after static low is lost in the lines' own nodes.
     - serious
     - The deskew stages have half-size switches (``switch`` parameter of
       ``delay_stage``, 1 in the master and slave lines), and only codes whose
       first pulse stays within 10 ps count in the reach.
     - The ``deskew`` bench prints the first pulse's edge errors at every code
       and corner, and the project row ``deskew_narrow_high``. The lane in
       reads at every corner gives the whole path's first pulse after a
       read's rest stage by stage, up to +34/-39 ps at ss and +21/-37 ps at
       ff (clocking design notes). With the strobe receiver's bias held and
       its input stage peaking, the path deck puts a read's first edges
       within 22.1 ps (rising) and 11.8 ps (falling) of the steady path from
       the DRAM driver at every corner, against +63.4/-62.9 ps at ss before
       (``make model-params``, schematic), and the rest of the
       rising edge lies in the starved lines (clocking design notes,
       listed).
   * - DR45
     - At ff, 1.71 V and 105 C the lane trains its falling slicer outside the
       eye.
     - serious
     - The front end of DR32 and a phase trim that covers the duty error at
       every legal corner.
     - The lane at ff, 1.71 V and 105 C through ``make sweeps``, outside CI,
       with its worst edge and bit count in the sweeps design notes. The
       strobe receiver's duty error at the other crossed corners is listed.
