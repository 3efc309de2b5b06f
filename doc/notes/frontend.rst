Front end design notes
======================

These notes cover ``pad_rx``, ``vref_ladder``, ``preamp`` and ``dqs_rx``.
Every figure below comes from schematic simulation on the ``frontend`` bench
or on a scratch deck of one block, as stated with each note.

Design failures and fixes
-------------------------

Converter pair on an unbinned length
   The first ``dqs_rx`` converter used ``pfet_01v8_lvt`` at 0.15 um, and
   ngspice found no model bin for it. The kit's lvt PMOS starts at 0.35 um,
   so both converter devices now use 0.35 um.

Strobe output inverted
   With the converter's diode side on ``sn``, ``out`` idled high and followed
   the complement of the strobe. The converter gates were swapped, so the
   mirror's diode side now takes ``sp``.

Strobe idle offset too small
   A load imbalance of 22 % gave only 8 to 15 mV of input offset (scratch DC
   sweep, all four corners), because the converter's own systematic offset
   works against it. The ``sp`` load was then cut to 55 % of the ``sn`` load,
   which gave 33 to 47 mV, and ``out`` idled low at every corner.

Strobe duty error after the offset change
   The larger offset and the mirror's slow fall shortened the high time by
   32 to 42 ps (scratch strobe deck, tt and ss). The first inverter's NMOS
   was widened from 2 to 3.6 um to lower its threshold, and the error came
   to within 4 ps at every corner for the sharp-edged burst (``frontend``
   bench).

Strobe high time short behind the channel
   Behind the channel the strobe pads swing about +-200 mV differential at
   about 1 V/ns, and the fixed idle offset moved both crossings by about
   40 ps, so the high time came out 74 ps short (transistor lane, schematic,
   tt). The
   offset is now a load leg on ``sp`` that the ``idle`` port switches in, with
   an always-off dummy leg on ``sn``, and the loads are equal. With ``idle``
   high the offset is 48 to 68 mV, with ``idle`` low it is under 1.5 mV
   (scratch DC sweep, all four corners).

Converter offset against the inverter's trip
   With equal loads the receiver still had 11 to 19 mV of offset, because the
   first inverter tripped 0.15 V below the mirror's diode voltage, and the
   slow-edged burst came out 48 ps long at tt (scratch strobe deck). The
   first inverter is now a gain stage of five copies of the mirror diode
   against five copies of half the converter tail, which trips where the
   mirror balances at every corner. The last inverter's 8 to 1 um ratio
   balances the remaining rise and fall delays, and the duty error is -8.6
   to +3.4 ps on the slow-edged burst and +6.8 to +8.3 ps on the sharp one
   (scratch strobe deck, all four corners). With the last inverter retuned
   each time, raising ``m`` of the gain stage from 3 to 5 narrowed the
   spread of the slow-edged error over the corners from 26 to 12 ps.

Ladder settling too slow
   With 0.6 pF on ``vref`` and 2 um switches, a step from code 0 to 63 had
   not reached 1 LSB of its final value after 13 ns at tt. The hold
   capacitor is now 0.2 pF and every switch 4 um, and the step settles in
   9.3 to 16.5 ns over the corners (``frontend`` bench).

Vref bounced with the data
   With 0.2 pF on ``vref``, the preamp's input pair coupled the data onto
   the ladder's output, which swung from 110 to 140 mV under 32 bits of
   PRBS7 behind the channel at tt (scratch deck of the channel, pad, ladder
   at code 27, preamp and both slicers clocked at 800 MHz). The preamp's
   output crossings then wandered by 38 to 65 ps behind the pad's, against
   40 to 42 ps with an ideal Vref, and the model, which holds Vref still,
   could not follow. The hold capacitor is now about 1 pF (22 x 22 um MIM),
   which holds the swing to 121 to 130 mV and the crossings to 38 to 44 ps
   behind the pad. About 2 pF held it to 123 to 128 mV, but a step from code
   0 to 63 then took 50 ns (tt) and 59 ns (ss_cold) to settle to 1 LSB,
   against 26 and 31 ns with 1 pF (scratch ladder deck). On the ``frontend``
   bench, with a preamp's input on the ladder, the step now settles in 28.3,
   38.6, 33.7 and 20.7 ns at tt, ss, ss_cold and ff, against 9.3 to 16.5 ns
   with 0.2 pF. A read's first data bit comes about 35 ns after vref
   training sets a code when the DRAM's read latency is 20 ns, so a full
   step at ss may still be about 1 LSB away when the first bit is read,
   which no run checked (listed).

Ladder step above 5 mV at ff
   The string top is a fixed share of ``vdd``, and the head-dominated string
   units and the body-dominated top resistor drift apart with temperature.
   At ff the step came to 5.01 mV. The top resistor was lengthened so that
   the string top sits 2 % under a sixth of ``vdd``, and the step at ff is
   now 4.92 mV.

Pad capacitance over budget
   The preamp's input (88 um lvt pair and its 8 um series switch) adds about
   120 fF. At tt the pad came to 321 fF with a make-up MIM capacitor
   (scratch AC deck) and to 243 fF without it (``frontend`` bench). The ESD
   diodes were then cut from 100 to 60 um of junction edge each, and the pad
   with the preamp came to 200 to 221 fF over the corners (``frontend``
   bench), and to 202 to 223 fF with the 1 pF Vref hold capacitor below.
   The diodes' ESD rating was not checked.

Strobe receiver offset from its converter and mirror
   With a 2 x 0.15 um mirror and an 8 x 0.35 um converter pair, the
   receiver's offset sigma at the pads was 7.3 to 12.0 mV over the corners,
   and its duty error sigma 17 to 31 ps (table below). A run with only the
   mirror enlarged gave 3.1 mV at ss_cold, and one with only the converter
   pair enlarged 5.7 mV, so the mirror set most of it. The converter pair is
   now 16 x 0.5 um lvt and the mirror 8 x 0.35 um, and the offset sigma is
   2.9 to 3.5 mV, near the input pair's 2.8 mV estimate.

Larger mirror shortened the high phase
   A 10 x 0.5 um mirror gave 2.8 mV of offset sigma at ss_cold but shortened
   the high phase by 60 to 108 ps, and an 8 x 0.35 um mirror by 40 to 83 ps,
   both with the old gain stage and output inverter. A 30 uA current into
   each side of the mirror did not change this. The mirror is now
   8 x 0.35 um, and the output inverter takes up the shift (below).

Gain stage no longer matched the mirror
   With the old gain stage of 2 x 0.15 um copies beside the new mirror, the
   mean offset moved with the corner, from +2.6 mV at ss_cold to +8.3 mV at
   ss. The gain stage is now
   built of copies of one 4 x 0.35 um mirror finger against copies of a
   quarter of the converter tail, which hold the same current density.

Five gain-stage copies spread the duty error
   Five copies of the mirror finger loaded ``o1`` with about 60 fF of gate and
   spread the duty error to 17 ps sigma at tt and 32 ps at ss. With two copies
   it is 8 to 12 ps. Two copies pull ``o2`` up with only 120 uA, which made the
   high phase 160 ps long with the old 8 to 1 um output inverter. The output
   inverter is now 2 um nfet to 1.15 um pfet, which trips low on the slow rise
   of ``o2``.

The table comes from a scratch deck that holds the ``offset`` bench's strobe
section alone, 20 mismatch samples a corner under ``signoff sim``
(schematic). The stimulus is the bench's +-200 mV strobe at 1 V/ns at the pads.

===========================  ======  ======  =======  ======
Receiver, 20 samples         tt      ss      ss_cold  ff
===========================  ======  ======  =======  ======
Offset sigma before (mV)     10.3    12.0    7.3      9.2
Worst offset before (mV)     20.7    23.6    14.7     18.8
Offset sigma after (mV)      3.2     3.5     2.9      3.1
Worst offset after (mV)      7.6     8.1     6.4      7.0
Duty mean before (ps)        0.2     0.0     9.1      1.7
Duty sigma before (ps)       25.0    30.6    17.3     22.9
Duty range before (ps)       -55/43  -66/51  -31/40   -49/43
Duty mean after (ps)         -0.7    3.0     18.2     -10.5
Duty sigma after (ps)        9.3     11.5    10.4     8.4
Duty range after (ps)        -17/20  -17/27  2/40     -25/9
===========================  ======  ======  =======  ======

The ``frontend`` bench (``signoff sim signoff/levar.toml frontend --corner
CORNER``, schematic, no mismatch) gives these figures for the receiver. The
figures before are the datasheet's.

===================================  ======  ======  =======  ======
Receiver, ``frontend`` bench         tt      ss      ss_cold  ff
===================================  ======  ======  =======  ======
Duty error, slow burst, before (ps)  -6.8    -10.3   2.2      -3.7
Duty error, slow burst, after (ps)   0.3     6.4     15.4     -9.5
Duty error, sharp burst, after (ps)  14.4    26.9    22.7     -0.3
Undriven strobe, after (uV)          0.14    1.5     0.009    0.019
Current, ``out`` low, after (uA)     882     721     685      1094
===================================  ======  ======  =======  ======

The duty error at tt improved, but its spread over the corners grew from 12.5
to 25 ps on the slow burst. The weaker gain stage's slow ``o2`` edge is the
likely cause, which no run isolated. The sharp burst before this change was
not rerun on the ``frontend`` bench.

The duty error sigma stays at 8.4 to 11.5 ps although the offset sigma fell to
about 3 mV, which at 1 V/ns accounts for about 6 ps. The rest comes from
mismatch that the DC offset does not show, most likely against the slow edges
of ``o1`` and ``o2``, which no run isolated. At 3 sigma the spread is 25 to 34 ps about a mean that runs from
-10.5 ps (ff) to +18.2 ps (ss_cold), and the worst sample is 40 ps at
ss_cold. That is above the plan's 20 ps, so each slicer's own phase trim must
cover it.

Open points
-----------

* The preamp's small-signal gain drops when both inputs sit near 0 V, because
  the pair leaves saturation. A scratch AC run at ss with 0 V common mode gave
  1.7, against 2.5 at 150 mV. The bench measures the gain at code 32.
* The input offset sigma of the preamp is estimated from the kit's mismatch
  coefficients at about 2.8 mV (pair 2.8 mV, loads 0.2 mV). No mismatch run
  was made.
* ``dqs_rx`` reads low on an undriven strobe only while ``idle`` is high. The
  logic must hold ``idle`` high while the gate is closed and take it low only
  once the DRAM drives the strobe low. The ``frontend`` bench takes it low
  0.5 ns after the strobe is driven low.
* The slow-edged strobe on the ``frontend`` bench is a linear ramp with 150 ps
  20-80 % edges, not the channel's waveform. A scratch run with 240 ps edges
  (1 V/ns differential) gave -13.0 to +2.4 ps over the four corners.
* The gain stage of ``dqs_rx`` draws two quarters of the converter tail,
  about 120 uA, while ``out`` is high, and nothing while it is low. The
  receiver draws 0.88 mA with ``out`` low at tt (``frontend`` bench). The
  current with ``out`` high was not measured after the gain stage changed.
