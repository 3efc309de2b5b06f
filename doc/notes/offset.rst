Offset bench notes
==================

These notes cover the ``offset`` bench, which measures the slicers' input
offset before and after trim, and the strobe receiver's offset and duty error,
with the kit's mismatch. Every figure comes from schematic simulation.

Design
------

The bench holds one DQ front end as the slice wires it, and the strobe
receiver behind its two pads.

================================  ==============================================
Part                              As in the bench
================================  ==============================================
DQ pad                            ``pad_rx`` driven through 40 ohm
Vref                              ``vref_ladder`` at code 32
Preamp                            ``preamp``, ``cal`` driven by the trim search
Preamp output wire                8 fF on each output, as in ``dq_slice``
Slicers                           two ``slicer`` cells with their trim ladders
Slicer clocks                     50 % pulses through 600 ohm, 30 ps source edges
Clock loads                       10 fF of wire and 9 fF for a ``demux4`` clock
Slicer output loads               5 fF for a ``demux4`` data input
Strobe pads                       two ``pad_rx`` driven through 40 ohm
Strobe receiver                   ``dqs_rx`` with 10 fF on its output
================================  ==============================================

Each run is one mismatch sample. The run keeps its mismatch through all its
analyses, so the searches below see one fixed set of devices.

Both slicer clocks idle low at the operating point. The rising slicer's clock
rises at 0.3 ns, and the falling slicer's rises at 0.925 ns as the rising
slicer's falls, so the falling slicer decides while the rising one resets, as
in the slice. Every search step is one transient from the operating point at a
new input, and reads both decisions at its end. A step in which only the
rising slicer's window is still open ends at 1 ns, after that slicer's
decision.

A search runs in four parts.

1. It finds both slicers' thresholds at trim code 32, as the DQ pad voltage
   less Vref. Each step sets one pad level, the middle of the wider of the
   two open windows, and narrows every window that holds that level. The
   window is +-64 mV and closes to 2 mV.
2. It sets ``cal``, which ties both preamp inputs to Vref, and searches each
   slicer's trim code from the most significant bit down on that slicer's own
   decisions. A bit stays set while the slicer still decides high. Both
   slicers are searched in the same six steps.
3. It clears ``cal`` and finds both thresholds again at the codes found, in a
   window of +-4 mV that closes to 0.5 mV.
4. It finds the strobe receiver's offset on operating points, as the pad
   difference at which the output flips, with ``idle`` low, in a window of
   +-60 mV that closes to 0.5 mV. It then drives a +-200 mV strobe at the pads
   with 400 ps edges, 1 V/ns differential, about the slew behind the channel,
   and takes the second high phase at the output against 625 ps.

A search that ends on its window edge prints no figure, so the row fails
rather than passing on a clipped value.

Figures
-------

The bench prints these figures.

=======================  =====================================================
Figure                   Meaning
=======================  =====================================================
``untrimmed_mv``         worse slicer's pad-referred threshold at code 32
``trimmed_mv``           worse slicer's pad-referred threshold at its code
``dqs_offset_mv``        strobe receiver's offset at the pads, ``idle`` low
``dqs_duty_error_ps``    strobe receiver's high time less 625 ps
``dqs_idle_v``           receiver output on an undriven strobe, ``idle`` high
=======================  =====================================================

The rows ``offset_trimmed`` (at most 12 mV, stretch 6 mV) and
``offset_untrimmed`` (reported) take 20 samples at every corner. You run the
bench at one corner with

    make offset CORNER=tt

The figures below come from ``signoff sim signoff/levar.toml offset --corner
tt --samples 20`` (schematic), one run a sample with seeds 1 to 20.

=================================  ========  ========  ========  ========
Figure over 20 samples at tt       Mean      Sigma     Least     Most
=================================  ========  ========  ========  ========
``untrimmed_mv`` (mV)              7.9       3.9       1.0       17.0
``trimmed_mv`` (mV)                2.0       0.64      0.75      3.25
``dqs_offset_mv`` (mV)             -0.37     3.14      -4.95     5.83
``dqs_duty_error_ps`` (ps)         -3.3      9.8       -23.4     11.4
``dqs_idle_v`` (uV)                                              0.17
=================================  ========  ========  ========  ========

Every sample meets ``offset_trimmed`` (at most 12 mV) and its 6 mV stretch.
The trim codes found lie between 26 and 38. Each search took 17 to 23 steps.
Two samples each at ss, ss_cold and ff are in the next section.

Cost
----

The 20-sample run at tt took 1406 CPU seconds, 70 s a sample, against the
plan's 30 s a sample. The run at ss_cold with two samples
(``signoff sim signoff/levar.toml offset --corner ss_cold --samples 2``)
took 153 CPU seconds, 76 s a sample, and gave ``trimmed_mv`` of 0.75 and
1.25 mV and ``untrimmed_mv`` of 5 mV in both. The same run at ff took 205 CPU
seconds, 102 s a sample, and gave ``trimmed_mv`` of 1.75 and 2.25 mV and
``untrimmed_mv`` of 5 and 7 mV, and at ss 105 CPU seconds, 52 s a sample,
with ``trimmed_mv`` of 1.25 and 1.75 mV and ``untrimmed_mv`` of 7 and 9 mV.
Other simulations shared the machine's eight cores during these runs.

At 52 to 102 s a sample, the 80 runs of the rows cost about 100 CPU minutes,
where the plan allows 40. A search step costs 2 to 3.5 CPU seconds, and a
sample takes 17 to 23 steps and about 10 s more for its strobe figures and
start-up. The Vref ladder's 126 switches and the slicers' trim drivers hold
still through every step but are evaluated at every time point. A scratch
step with the ladder replaced by a source took 1.2 s against 2.0 s.

Design failures and fixes
-------------------------

Search step stalled on a slicer held near balance
   With the trapezoidal rule, one sample's search step at tt, at a pad level
   near its falling slicer's threshold, had not finished its 1.5 ns transient
   after three minutes. The same transient with Gear took 8 s (scratch copy of
   that run's deck with ``signoff``'s start-up settings). The bench now
   integrates with Gear.

Bench too slow with real demux4 loads
   With two ``demux4`` cells as the slicer loads, one search step took 6 to 7
   CPU seconds at tt, and without them 3.3 s. The loads are now capacitors for
   a ``demux4`` clock input and data input, and each step reads the decisions
   from the slicers' own outputs.

Slow preamp settling after a level step
   Moving the pad level between the rising and the falling slicer's decision
   would have halved the number of steps. The preamp's differential output
   still lacked 5.5 % of a 64 mV pad step 400 ps after it (scratch
   transient, tt), so each step starts from its own operating point.

Not run
-------

* The bench ran 20 samples at tt only, and two at ss, ss_cold and ff.
* The trim search takes the code below the threshold's zero crossing. Whether
  the logic takes that code or the nearer of the two is for ``offset_cal`` to
  settle, and the residual here is up to one trim step plus the difference
  between the ``cal`` and the pad-referred threshold.
* The slicer clocks come from a source through 600 ohm, not from
  ``clock_driver``, whose ports change in this round.
