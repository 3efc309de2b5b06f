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
   with the preamp is now 200 to 221 fF over the corners (``frontend``
   bench). The diodes' ESD rating was not checked.

Open points
-----------

* The preamp's small-signal gain drops when both inputs sit near 0 V, because
  the pair leaves saturation. A scratch AC run at ss with 0 V common mode gave
  1.7, against 2.5 at 150 mV. The bench measures the gain at code 32.
* The input offset sigma of the preamp is estimated from the kit's mismatch
  coefficients at about 2.8 mV (pair 2.8 mV, loads 0.2 mV). No mismatch run
  was made.
* Kickback from the preamp's ``inn`` gate onto ``vref`` during data was not
  simulated.
* ``dqs_rx`` reads low on an undriven strobe only while ``idle`` is high. The
  logic must hold ``idle`` high while the gate is closed and take it low only
  once the DRAM drives the strobe low. The ``frontend`` bench takes it low
  0.5 ns after the strobe is driven low.
* The slow-edged strobe on the ``frontend`` bench is a linear ramp with 150 ps
  20-80 % edges, not the channel's waveform. A scratch run with 240 ps edges
  (1 V/ns differential) gave -13.0 to +2.4 ps over the four corners.
* The gain stage of ``dqs_rx`` draws five times half the converter tail
  while ``out`` is high, and nothing while it is low. The receiver draws
  0.88 mA with ``out`` low and 1.42 mA with ``out`` high at tt, and 0.41 to
  0.67 mA more with ``out`` high over the corners (scratch DC run).
