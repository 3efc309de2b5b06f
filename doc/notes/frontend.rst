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

First strobe pulse late and short after a read's rest
   In the lane in reads, a read's first strobe pulse left ``dqs_rx`` with its
   rising edge late and its falling edge early against the steady edges, by
   +9.9/-10.4 ps at tt and up to +14.3/-19.0 ps at ss (clocking design notes,
   first strobe pulse after a read's rest). This revision aims for 5 ps on
   each edge, half of the path's 10 ps.

   The case was rebuilt for the receiver alone on a scratch deck: the
   strobe through the 40 ohm drivers and the lane's channel, both legs
   released to 0.5 ns, 2T of static low, twenty pulses from 3 ns, the idle
   leg released at 2.3 ns where the lane's gate opens, and ``dqs_gate`` on
   the output. Each figure is an output edge less the mean of the eighth to
   seventeenth, each timed from the pads' differential crossing (scratch
   deck, schematic, the ``signoff sim`` corner headers and ngspice settings,
   default solver, 5 ps step limit). Before the change it gave the lane's
   figures within 1 to 4 ps, always a little smaller, and a steady delay
   within 0.3 ps of the lane's receiver row (strobe path budget, trained
   lane). The attempts below ran the same deck on KLU, which gave the same
   first edges within 0.1 ps where both solvers ran. The deck releases the
   idle leg 1.33 ns before the pads' first crossing, as the path deck does.
   Released 0.73 ns before it, nearer the lane's gate, the mended receiver
   moved no first edge by more than 0.3 ps (tt, ss, ss_cold, KLU).

   Two causes carry the error.

   #. The bias ``pb`` is kicked when the burst starts. ``o2`` and ``tail2``
      couple into it through the sources' gate-drain capacitance, and it
      swung 28 mV peak to peak at tt. With the drivers straight on the pads
      (no channel) the whole first pulse came 5.0/5.8 ps early at tt, and
      with ``pb`` held at its operating point by an ideal 1 uF capacitor it
      matched the steady pulses within 0.1 ps (tt, ss). The idle leg acts only through ``pb``. Its release
      moves ``sp`` and ``tail2``, and with ``pb`` held, an ``idle`` held low
      throughout changed no edge by more than 0.1 ps (tt, ss).
   #. The channel's first edge carries less overdrive. It starts from a
      settled level, so 100 ps after its crossing the pads stand 84 mV
      apart against 98 mV on a steady edge (tt). The receiver took 470 ps
      at tt, and its converter and gain stage slewed ``o1`` and ``o2`` from
      the rails, so the smaller overdrive came out late on the rising edge.
      With ``pb`` held the first rising edge was 9.6 to 18.0 ps late. Overdrive
      recovery in the input stage is not the cause. An ideal clamp that held
      ``sn`` and ``sp`` within 0.35 V, so that the first edge starts from the
      steady level, made the rising edge later (+9.5 against +7.8 ps at tt,
      with ``o1`` clamped as below).

   The kick hid part of the late rising edge and added to the early falling
   one. The fix takes out the kick and makes the converter quicker.

   * Two 25 x 25 um MIM cells, about 2.5 pF, hold ``pb`` to vdd. ``pb`` now
     swings 2.2 mV at tt.
   * The converter pair is 27 x 0.35 um lvt (9.5 um2) against 16 x 0.5 um
     (8 um2), which raises its transconductance and keeps its matching.
   * A 20 kohm resistor from ``o1`` to the mirror diode keeps ``o1`` off the
     rails. It carries no current where the mirror balances.
   * The output inverter's nfet is 1.1 um against 2 um, to give the high
     phase back. It moved the first pulse by under 1 ps in runs at tt and
     ss.

   The table gives each corner's first four edges less the steady ones,
   rising edge then falling edge, in ps (scratch deck above). The last row
   is the steady rising delay from the pads.

   =========================  =============  =============  =============  =============
   Edge                       tt             ss             ss_cold        ff
   =========================  =============  =============  =============  =============
   First, before              +6.9, -8.9     +12.2, -17.2   +3.0, -10.7    +5.2, -7.0
   Second, before             +0.4, -5.1     +0.4, -8.2     -1.9, -6.0     +1.5, -3.6
   Third, before              +0.2, -2.9     -0.2, -4.9     -1.1, -3.4     +0.9, -1.9
   Fourth, before             +0.2, -1.8     -0.1, -3.0     -0.6, -2.0     +0.7, -1.1
   First, after               +4.7, -4.8     +9.3, -6.4     +5.6, -4.4     +3.0, -4.2
   Second, after              +1.8, -2.4     +3.1, -2.7     +1.3, -2.1     +1.3, -2.2
   Third, after               +0.9, -1.5     +1.6, -1.7     +0.6, -1.3     +0.6, -1.4
   Fourth, after              +0.4, -1.0     +0.9, -1.2     +0.3, -0.9     +0.3, -1.0
   Steady delay before (ps)   470.8          596.0          504.8          373.8
   Steady delay after (ps)    422.2          540.5          462.5          331.5
   =========================  =============  =============  =============  =============

   The first pulse now meets 5 ps at tt and ff. At ss its rising edge is
   9.3 ps late and its falling edge 6.4 ps early, and at ss_cold the rising
   edge is 5.6 ps late. On a stage split at ss most of what is left comes
   from the gain stage, whose 120 uA pull-up slews ``o2`` slowly, so the
   first edge's smaller overdrive still shows. A faster gain stage needs more current, and no run tried
   peaking in the input stage.

   Attempts, on the scratch deck above (``pb`` held by an ideal 1 uF
   capacitor unless a MIM cell is named):

   #. ``pb`` held, nothing else: +12.4/-3.6 (tt), +18.0/-9.2 (ss),
      +11.1/-3.0 (ss_cold), +9.6/-3.6 (ff). The two MIM cells alone gave
      +12.4/-3.8 (tt), +18.0/-9.4 (ss) and +11.0/-3.3 (ss_cold).
   #. ``pb`` held and a 6 kohm resistor from ``o1`` to the mirror diode:
      +7.8/-4.9 (tt), +12.0/-7.2 (ss). The same resistor without the hold
      gave +3.4/-11.0 (tt).
   #. As the second, with the converter pair at 23 x 0.35 um (8 um2) and the
      MIM cells: +5.0/-5.0 (tt), +8.4/-6.9 (ss), +6.2/-5.5 (ss_cold),
      +3.8/-4.0 (ff). Dropped, because the offset bench's strobe then read a
      duty error of +36.8 ps at ss_cold against +15.1 ps (scratch copy of
      its strobe section, below), and an offset of 0.5 to 1.1 mV against 0.1
      to 0.4 mV.
   #. The converter pair at 32 x 0.35 um with the MIM cells and no resistor:
      +5.3/-5.1 (tt), +10.0/-5.6 (ss), +6.7/-4.4 (ss_cold). The resistor at
      20 kohm then gave +4.0/-5.5 (tt), +8.5/-6.9 (ss), +5.7/-5.1 (ss_cold),
      and at 27 x 0.35 um +4.8/-4.9 (tt), +9.1/-6.2 (ss), which was kept.
      The third and fourth attempts kept the old pair's drain areas in the
      netlist, and the output inverter's nfet was 2 um in the third. The
      table above comes from the receiver as committed.

   These did not help, each with ``pb`` held. On ``pb`` held alone (tt,
   +12.4/-3.6): a 4 kohm resistor between ``sn`` and ``sp`` (+17.0/-4.0),
   and 30 uA into each side of the mirror (+12.2/-4.4). On the second
   attempt: twice the gain stage (+11.2/-8.0 at tt), twice the converter
   tail with a 3 kohm resistor (+4.6/-5.9 at tt and +10.5/-8.6 at ss, for
   190 uA more), and input loads a fifth shorter (+15.0/-7.7 at ss). On the
   third with an ideal hold (ss, +8.2/-6.7): 20 to 80 fF from ``sp`` to
   ``o1`` and from ``sn`` to the mirror diode (+11.5 to +52.9 ps on the
   rising edge), and an ideal upper clamp on ``o2`` (+7.2/-6.6).

   The other figures of the receiver, before and after. The ``frontend``
   rows at tt come from ``signoff sim`` of the ``frontend`` bench, and the
   other corners from a scratch copy of its strobe section under ``signoff
   sim``, which gives the bench's figures to 0.1 ps. The offset rows come
   from a scratch copy of the ``offset`` bench's strobe section, 100
   mismatch samples a corner under ``signoff sim``, with an idle-high search
   added at 150 mV of common mode at the pads (schematic throughout).

   =======================================  ==============  ==============  ==============  ==============
   Figure                                   tt              ss              ss_cold         ff
   =======================================  ==============  ==============  ==============  ==============
   Duty error, slow burst (ps)              +0.3 / -1.4     +6.4 / -2.4     +15.4 / +11.1   -9.5 / -5.3
   Duty error, sharp burst (ps)             +14.4 / -1.5    +26.9 / +2.3    +22.7 / +6.9    -0.3 / -9.5
   Current, ``out`` low (uA)                881.8 / 885.6   721.3 / 724.6   685.4 / 688.6   1093.9 / 1098.6
   Undriven strobe, idle high (uV)          0.14 / 0.25     1.5 / 2.9       0.009 / 0.002   0.019 / 0.027
   Idle offset, no mismatch (mV)            62.7 / 62.7     66.3 / 66.3     46.6 / 46.8     59.1 / 59.1
   Offset, idle low, no mismatch (mV)       0.12 / 0.35     0.37 / 0.37     0.12 / 0.37     0.11 / 0.11
   Offset sigma, 100 samples (mV)           3.78 / 3.46     4.03 / 3.67     3.44 / 3.12     3.59 / 3.31
   Worst offset, 100 samples (mV)           9.0 / 9.7       9.8 / 10.4      7.9 / 8.3       8.2 / 9.4
   Duty mean, 100 samples (ps)              -1.9 / -2.2     +1.2 / -4.1     +15.7 / +15.1   -11.2 / -6.4
   Duty sigma, 100 samples (ps)             11.0 / 9.4      13.7 / 11.3     12.6 / 10.2     9.9 / 8.5
   Worst duty, 100 samples (ps)             31.3 / 26.6     44.7 / 29.4     56.8 / 41.0     -32.1 / -25.9
   =======================================  ==============  ==============  ==============  ==============

   The current with ``out`` low rose by 3.2 to 4.7 uA (0.4 to 0.5 %),
   because the shorter converter pair sits ``tail2`` about 170 mV lower and
   its source carries a little more. The worst offset sample rose by 0.4 to
   1.2 mV while the sigma fell. The offset searches resolve about 0.23 mV at
   the pads, so the rows with no mismatch differ by one step at most. The
   sharp burst's duty error at ff
   grew from -0.3 to -9.5 ps while its spread over the corners fell from
   27.2 to 16.4 ps. The input pair's least source-drain voltage on the
   scratch deck is unchanged, 114.0 mV at tt against 114.2 mV. The idle
   offset search with 150 mV of common mode reads 46.6 mV at ss_cold before
   and after, under the 48 mV that an earlier scratch DC sweep gave, which
   was not rerun.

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
  receiver draws 0.89 mA with ``out`` low at tt (``frontend`` bench on the
  mended converter). The current with ``out`` high was not measured after
  the gain stage changed.
