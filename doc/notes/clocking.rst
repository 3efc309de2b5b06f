Clocking design notes
=====================

These notes cover ``clock_buffer``, ``clock_driver``, ``demux4`` and
``dqs_gate``. Every figure below comes from schematic simulation, on the
``demux`` bench or on a scratch deck of one or two blocks, as stated with
each note.

Design failures and fixes
-------------------------

Strobe duty skewed by the gate
   The first ``dqs_gate`` ended in a NAND gate and an inverter. Its high
   time came out 23 to 37 ps long over the four corners (scratch deck of the
   gate and driver), and outp and outn rose 18 to 33 ps off their 625 ps
   spacing. The enable now switches a transmission gate with a pull-down,
   followed by two inverters of equal fanout, and the gate's duty error is
   -1 to +5 ps.

Driver spacing spread over temperature
   With a 0.42/0.84 um first inverter, the spacing of the outp and outn
   rising edges moved from -6 ps at ``ss`` to +7 ps at ``ff`` for a 50 %
   input, and to -12 ps at ``ss`` behind the gate (scratch decks). The first
   inverter is now 0.84/1.68 um. The spacing is then 3 to 6 ps over 625 ps
   for 50 ps input edges through 200 ohm, 5 to 8 ps for 150 ps edges, and
   -1 to +5 ps behind the gate (scratch decks, all four corners).

Spurious word at the end of the skipped samples
   A 2-bit counter loaded with minus ``start`` (modulo 4) passes count 3
   once inside the skipped samples when ``start`` is 1 to 3, and would load
   a word of old samples there. This was found while writing the counter,
   before simulation. An armed bit, set at that first pass and preset for
   ``start`` = 0, now gates the load, and a seen bit holds ``clk200`` low
   until the first word is out.

Second burst lost in the bench
   The strobe's two pulse sources in series with a 2 ps time step stopped
   the transient at the second burst ("timestep too small"). The bench now
   runs with a 10 ps step.

Clean low samples counted as missing
   The bench marks a sample that cannot be taken with -1 before each
   measure, and tested it with ``< 0``, so a low output at -0.3 mV counted
   as a wrong bit. The test is now ``lt -0.5``.

Behaviour that you must allow for
---------------------------------

``clk200`` rises two clock periods after a word is loaded, so the last word
of a burst gets its rising edge only if two more samples follow inside the
burst. With exactly ``start`` plus a multiple of 4 samples, the last word is
held on ``q3`` to ``q0`` through the reset, without a ``clk200`` edge.

``rst`` presets the counter asynchronously, in either clock phase. The
falling-edge demultiplexer's clock (``outn``) is high while the gate is
closed, so its ``rst`` changes while its clock is high.

Results
-------

The ``demux`` bench runs two bursts of eight rising strobe edges with
``start`` = 1, so each demultiplexer gives one word a burst and drops three
samples at the reset. It compares the words at the ``clk200`` rising edges,
the words held into the second burst, and the count of ``clk200`` rising
edges. Schematic simulation, ``demux`` bench run by ``signoff sim`` at each
corner:

=========  ==============  ===============  =====================
corner     order_errors    words_checked    outp_outn_skew_ps
=========  ==============  ===============  =====================
tt         0               6                0.54
ss         0               6                -1.29
ss_cold    0               6                0.96
ff         0               6                4.63
=========  ==============  ===============  =====================

The slicer clock load is a 15 fF MIM capacitor in the bench, not the
slicer itself.
