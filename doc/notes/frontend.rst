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
   first edge's smaller overdrive still shows. A faster gain stage needs
   more current. Peaking in the input stage came after this revision (next
   entry).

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

First strobe edges late behind the channel
   A read's first strobe edge after 2T of static low leaves the channel from
   a fully settled level, so the pads' first rising crossing comes about
   +31 ps late and the first falling one about -10 ps early against the
   steady edges (model design notes). Timed from the DRAM driver's edge,
   the receiver's output then carried +31.8 to +42.8 ps on its first rising
   edge and -14.1 to -16.0 ps on its first falling edge. The channel's
   share is several times the receiver's, so the receiver's input stage now
   peaks against the channel's loss.

   The input pair's tail is split in two halves, one on each source, with
   a degeneration resistor and a MIM capacitor between the sources. The
   resistor takes the stage's DC gain from 2.76 to 1.65 at tt, and the
   capacitor puts the zero at about 270 MHz, so that the gain at 800 MHz
   is 2.21 (scratch AC deck, pads driven at 150 mV of common mode, idle
   low, schematic).

   ::

              vdd                        vdd
               |                          |
         pb --| XMTN 24 um         pb --| XMTP 24 um
               |                          |
             tailn --+-- XRS 610 ohm --+-- tailp
                     +-- XCS 0.98 pF --+
               |                          |
        inp --| XMP1 88 um lvt     inn --| XMP2 88 um lvt
               |                          |
              sn -> converter            sp -> converter
               |                          |
             XRLN                       XRLP, idle leg XROP
               |                          |
              vss                        vss

   The figures come from the scratch deck of the entry above (``dqs_gate``
   on the output, idle leg released at 2.3 ns, ngspice with the ``signoff
   sim`` corner headers, default solver, 5 ps step limit, schematic), but
   each edge is timed from the driver's differential crossing, the ideal
   source behind the 40 ohm drivers, rather than from the pads'. Each
   figure is an output edge less the mean of the eighth to seventeenth,
   rising edge then falling edge, in ps.

   ===========================  ===============  ===============  ===============  ===============
   Edge, from the driver        tt               ss               ss_cold          ff
   ===========================  ===============  ===============  ===============  ===============
   First, before                +35.9, -14.8     +42.8, -16.0     +38.0, -14.1     +31.8, -14.8
   Second, before               +8.5, -6.9       +9.0, -6.8       +7.5, -6.3       +8.8, -7.2
   Third, before                +4.4, -4.1       +4.7, -4.1       +3.9, -3.7       +4.6, -4.3
   Fourth, before               +2.5, -2.6       +2.7, -2.6       +2.2, -2.4       +2.6, -2.7
   First, after                 +3.7, -2.7       +2.5, +2.6       -11.7, +5.8      +8.7, -6.7
   Second, after                +3.9, -4.1       +0.5, -2.7       -0.2, -2.2       +5.8, -4.7
   Third, after                 +3.0, -2.7       +2.6, -2.5       +1.5, -2.0       +3.4, -2.8
   Fourth, after                +1.8, -1.8       +1.9, -1.7       +1.0, -1.4       +2.0, -1.8
   Worst, before                35.9             42.8             38.0             31.8
   Worst, after                 4.1              2.7              11.7             8.7
   Pads' first edge, after      +30.8, -9.9      +33.1, -9.4      +32.2, -9.6      +28.5, -10.4
   Steady delay before (ps)     1002.2           1121.0           1041.8           911.2
   Steady delay after (ps)      978.5            1101.1           1012.8           884.6
   ===========================  ===============  ===============  ===============  ===============

   The worst first-edge error over the first four edges fell by 23.1 to
   40.1 ps at every corner. The pads' row is the first edge timed from the
   driver to the pads, which the receiver's input moves by under 0.5 ps.
   The steady delay is the rising edge from the driver, and behind the pads
   it is now 398.8, 520.9, 433.7 and 305.4 ps against 422.2, 540.5, 462.5
   and 331.5 ps. The spread over the corners follows the zero. The
   resistor reads 606, 708, 670 and 512 ohm and the capacitor 0.98, 1.10,
   1.10 and 0.87 pF at tt, ss, ss_cold and ff, and the colder pair's higher
   transconductance peaks ss_cold the most, 1.94 at DC against 2.88 at
   800 MHz.

   The receiver's other figures, before and after. The ``frontend`` rows
   come from a scratch copy of the bench's strobe section under ``signoff
   sim``, and the offset rows from a scratch copy of the ``offset`` bench's
   strobe section with an idle-high search at 150 mV of common mode up to
   360 mV at the pads, 100 mismatch samples a corner under ``signoff sim``
   (schematic throughout).

   =======================================  ==============  ==============  ==============  ==============
   Figure                                   tt              ss              ss_cold         ff
   =======================================  ==============  ==============  ==============  ==============
   Duty error, slow burst (ps)              -1.4 / +0.7     -2.4 / -0.9     +11.1 / +13.0   -5.3 / -3.1
   Duty error, sharp burst (ps)             -1.5 / -1.2     +2.3 / +3.2     +6.9 / +7.5     -9.5 / -9.8
   Current, ``out`` low (uA)                885.6 / 885.6   724.6 / 724.4   688.6 / 688.5   1098.6 / 1098.7
   Undriven strobe, idle high (uV)          0.25 / 0.28     2.9 / 3.2       0.002 / 0.066   0.027 / 0.030
   Idle offset, no mismatch (mV)            62.7 / 126.3    66.3 / 127.3    46.7 / 100.9    59.1 / 125.8
   Least idle offset, 100 samples (mV)      52.4 / 112.3    55.1 / 113.2    37.6 / 87.0     49.2 / 111.4
   Offset sigma, 100 samples (mV)           3.46 / 4.65     3.67 / 4.83     3.12 / 4.19     3.31 / 4.52
   Worst offset, 100 samples (mV)           9.7 / 16.3      10.4 / 16.8     8.3 / 14.2      9.4 / 15.8
   Duty mean, 100 samples (ps)              -2.2 / +1.2     -4.1 / +2.9     +15.1 / +20.8   -6.4 / -4.5
   Duty sigma, 100 samples (ps)             9.4 / 9.4       11.3 / 11.0     10.2 / 9.8      8.5 / 9.0
   Worst duty, 100 samples (ps)             26.6 / -29.8    29.4 / -31.6    41.0 / 43.6     -25.9 / -34.7
   =======================================  ==============  ==============  ==============  ==============

   The steady duty error on the ``frontend`` strobe stays within 13.0 ps
   at every corner, and the current moves by under 0.1 %. The idle leg now
   gives 100.9 to 127.3 mV with no mismatch and 87.0 mV in the least
   sample, where it gave 46.7 mV at ss_cold before and 37.6 mV in the
   least sample. The cost is offset. The offset sigma rose by about 1.2 mV
   and the worst sample by 5.9 to 6.6 mV, the offset bench's duty mean at
   ss_cold by 5.8 ps, and its worst duty sample at ff from -25.9 to -34.7
   ps. The duty sigma grew by 0.5 ps at most. In 20-sample runs at
   tt the offset sigma was 3.0, 4.3, 4.9 and 5.8 mV for DC gains of 2.76,
   1.65, 1.43 and 1.21, and the halves of a 1.43 stage with 48 x 1 um tail
   sources or 4 x 16.8 um loads moved it by under 0.3 mV at every corner,
   so the converter and the stages behind it, seen through the lower gain, set the growth.
   The input pair stays in saturation where the mirror balances, 351 mV of
   source-drain voltage against a saturation voltage of 187 mV at tt, as
   before, and its least source-drain voltage on the scratch deck rose
   from 114.0 to 137.8 mV at tt (108 to 169 mV before, 133 to 241 mV after,
   over the corners). The kit's MIM model carries no bottom-plate
   capacitance, which adds to one tail node only, and no run estimated it.

   On the ``frontend`` bench at tt (``signoff sim bench/blocks.toml
   frontend --corner tt``, schematic), the strobe's duty error is +0.75 ps
   on the slow burst against -1.41 ps, and -1.20 ps on the sharp burst
   against -1.48 ps. The current with ``out`` low is 885.55 uA against
   885.59 uA, and an undriven strobe reads 0.30 uV against 0.25 uV. The
   bench's other rows, which do not measure ``dqs_rx``, did not move.

   Attempts, on the scratch deck above with the resistor as ``res_high_po``
   at 2 um width. Worst first-edge errors from the driver are given at tt,
   ss, ss_cold and ff where all four ran.

   #. 1.17 kohm and 14 x 14 um (DC gain 1.21): 5.0, 3.2, 12.6 and 10.7 ps.
      Dropped, because the ``frontend`` slow burst's duty error came to
      +15.1 ps at ss_cold and the offset sigma to 5.2 to 6.0 mV (20
      samples).
   #. 1.17 kohm and 20 x 20 um: the first rising edge 23.5 ps early at tt.
      About 2.3 kohm and 14 x 14 um (DC gain 0.79): 34.3 ps early at tt.
   #. About 860 ohm and 16 x 16 um (DC gain 1.43): 9.0, 5.8, 7.8 and 14.8
      ps, with +14.4 ps on the slow burst at ss_cold and 4.5 to 5.1 mV of
      offset sigma (20 samples). Its tail sources at 48 x 1 um each cut the
      current by 7 % and moved the sharp burst to -17.3 ps at ff.
   #. 610 ohm and 20 x 20 um (DC gain 1.65): 9.7, 8.5, 6.7 and 14.2 ps.
      With 23 x 23 um: 3.8, 4.4, 13.9 and 6.1 ps. With 22 x 22 um: 4.1,
      2.7, 11.7 and 8.7 ps, which was kept.
   #. About 470 ohm at 4 um width and 23 x 23 um (DC gain 1.82): 12.8 ps
      at tt and 16.3 ps at ff.

Input pairs out of saturation at ff, 1.71 V, 105 C
   Cause. The preamp's and the strobe receiver's input pairs were
   ``pfet_01v8_lvt`` at 88 x 0.35 um. Their source sits one lvt gate-source
   voltage above the pads' common mode, and at ff, 1.71 V and 105 C that
   voltage is so low that the source came within the saturation voltage of the
   outputs, which the loads hold near 0.46 V. The preamp's gain fell to 1.20
   at DC and 1.17 at 1 GHz, and at fs to 2.00 and 1.91 (``make sweeps`` of
   commit 3cc2ff4, schematic). A scratch DC deck of the preamp alone, both
   inputs at 80 mV, gave the pair's source-drain voltage less the model's
   saturation voltage as -122 mV at ff, 1.71 V, 105 C and -30 mV at fs.

   Fix. Both pairs are now ``pfet_01v8`` at 88 x 0.18 um, with their wells
   still on vdd. The standard threshold lifts the source by 0.32 to 0.36 V
   at tt, ss_cold and ff, 1.71 V, 105 C (scratch DC deck, inputs at 130 mV),
   so the outputs, the loads and the slicer's trim reference stay where they
   were. A 0.35 um standard pair lifted it by 0.53 V at tt and left the tail
   out of saturation at ss_cold, so the pair is short, and the tail keeps
   94 mV of margin at ss_cold with the inputs at Vref code 32. The
   receiver's output inverter pfet went from 1.15 to 1.3 um, which gave back
   the 8 to 10 ps of high phase that the new pair took from the slow burst
   (runs at tt, fs, ff, 1.71 V, 105 C and ss, 1.89 V, -40 C). Standard
   pairs with their wells on their sources, and twice or three times the
   tail, were tried on the scratch DC deck and not taken, since the pair
   with its well on vdd held both margins.

   The ``frontend`` bench now prints the pair's and the tail's margins to
   saturation at Vref code 32 (``preamp_pair_margin_mv``,
   ``preamp_tail_margin_mv``), and the block benches' configuration judges
   the pair's margin against 100 mV (``preamp_pair_saturation``), which
   ``make sweeps`` also runs at every crossed corner. The table gives the
   bench's figures before (commit 3cc2ff4) and after (commit 363f3eb), with
   ``signoff sim bench/sweeps.toml frontend --corner CORNER`` (schematic).

   ====================  ==========  ==========  ===========  ============  ==============  ==============  ==========
   Corner                Gain 1 GHz  Gain DC     Pad (fF)     Margin (mV)   Duty slow (ps)  Duty sharp      Preamp uA
   ====================  ==========  ==========  ===========  ============  ==============  ==============  ==========
   tt                    2.56, 3.78  2.75, 4.22  212, 199     579, 210      +0.7, -2.9      -1.2, -12.6     676, 655
   ss                    2.21, 3.31  2.47, 3.99  223, 207     488, 201      -0.9, -2.7      +3.2, -8.8      553, 539
   ss_cold               3.18, 4.18  3.55, 4.90  202, 209     786, 94       +13.0, +14.5    +7.5, +13.6     526, 505
   ff                    2.84, 3.84  2.98, 4.03  202, 188     631, 257      -3.1, -3.4      -9.8, -19.1     838, 811
   sf                    2.85, 3.83  3.10, 4.30  198, 191     625, 139      +10.6, +17.5    +12.3, +17.1    698, 677
   fs                    1.91, 3.72  2.00, 4.11  230, 207     535, 282      -29.1, -28.8    -29.7, -47.2    652, 631
   ff, 1.71 V, 105 C     1.17, 2.92  1.20, 3.14  225, 188     404, 244      -47.3, -29.4    -48.4, -35.9    721, 700
   ss, 1.89 V, -40 C     3.47, 4.72  3.82, 5.47  205, 209     731, 194      +33.6, +36.1    +31.9, +33.9    641, 622
   ff, 1.89 V, -40 C     2.97, 4.03  3.18, 4.34  199, 190     612, 319      +8.4, -2.2      +2.7, -14.2     649, 628
   ss, 1.71 V, 105 C     2.15, 3.22  2.32, 3.63  224, 206     515, 129      -23.6, -12.5    -17.4, -16.3    706, 685
   ====================  ==========  ==========  ===========  ============  ==============  ==============  ==========

   Each cell is before, after. The margin is the pair's and then the tail's,
   after the change only. The pair's output impedance rose with the standard
   threshold, so the DC gain rose by about half, and the preamp's fitted
   pole fell from 3.24 to 2.59 GHz at tt (``make model-params``). The
   sharp burst's duty error grew in size by 5.6 to 11.4 ps at the locked
   corners, and the receiver's spread over the ten corners on the slow burst
   fell from 80.9 to 65.5 ps, which the falling slicers' phase trims take
   up. The receiver at fs, at ff, 1.71 V, 105 C and at ss, 1.89 V, -40 C
   stays beyond the plan's 20 ps (listed).

   The lane in reads, run once at each locked corner on commit 77e31d9
   (``signoff sim signoff/levar.toml lane --corner CORNER``, schematic, the
   channel deck's record then 7.1 ns), read 0 errors in 128 bits with worst
   edges of -29.0 ps (tt), -23.2 ps (ss), +13.7 ps (ss_cold) and -18.7 ps
   (ff) and eyes of 504.1, 483.2, 563.3 and 492.1 mV, against -22.7, -25.2,
   +15.4 and -33.0 ps and 294.1, 263.8, 425.9 and 305.3 mV in the
   ``.ci/run`` of 5154e9f. At ff, 1.71 V, 105 C see the sweeps note.

   At ff, 1.71 V, 105 C the receiver's output with the pads balanced and
   ``idle`` low now rests at 0.905 V, above half the supply, where it rested
   at 0.764 V before. The training bench's channel deck took the receiver's
   high time on the last three whole pulses of a 7.1 ns record, and the
   first pulse's rise from that rest was no longer seen, so only two whole
   pulses were left and the lane stopped (lane bench at that corner, commit
   77e31d9). The deck now runs to 8 ns, so the high time is taken on the
   three pulses after the first.

Strobe duty error at the crossed corners
   Cause. On the slow burst the receiver's high phase came out 28.8 ps
   short at fs, 29.4 ps short at ff, 1.71 V, 105 C and 36.1 ps long at ss,
   1.89 V, -40 C, and 47.2 ps short on the sharp burst at fs (sweeps design
   notes). The single converter, the gain stage and the output inverter make
   the output's rising edge through the gain stage's NMOS and the
   inverter's PMOS, and its falling edge through the gain stage's current
   source and the inverter's NMOS. The two delays move apart with the
   NMOS to PMOS skew and with the supply.

   Candidate. A converter that feeds two mirrors of opposite sense, so that
   ``o1a`` rises on the strobe's rising edge and ``o1b`` on its falling
   edge, was tried on commit 1d82881. Each output has its own gain stage
   and inverter, and the two inverters' outputs ``ia`` and ``ib`` meet in a
   cross-coupled pair of the same size. A node of the pair switches only once both sides agree,
   so each output edge is set by one side's fast edge meeting the other
   side's slow edge, and both output edges are made the same way. ``out``
   is driven from ``ib``, with a dummy inverter on ``ia``.

   * The pair's four halves are 13.5 x 0.35 um lvt, so that each side keeps
     9.5 um2 of gate and ``sn`` and ``sp`` see the load they saw.
   * Each mirror is 4 x 0.35 um, one finger of the old mirror, with its
     own 20 kohm clamp.
   * The converter tail is 24 um, 300 uA, so that each branch carries
     75 uA. Each gain stage is one 4 x 0.35 um mirror finger against a
     6 um copy of a quarter of the tail, which trips where its mirror
     balances, as before.
   * The inverters and the cross-coupled pair are 1 um nfet to 2 um pfet.

   The input stage, the bias reference and the idle leg are unchanged.

   The table gives the receiver's figures on a scratch copy of the
   ``frontend`` bench's strobe section under ``signoff sim bench/sweeps.toml``
   (schematic), which gave the bench's duty errors within 0.1 ps at fs and
   tt before the change. The current is the receiver's with ``out`` low, the
   delay is the steady rising edge from the pads' crossing on the slow
   burst, and the first pulse is the slow burst's first rising and falling
   edge after 2T of static low less the fourth, each timed from the pads'
   crossing. The offset is the ``offset`` bench's strobe search on a
   scratch copy of its strobe section, no mismatch, at the locked corners
   only. Each cell is before (commit f188c7d), after (commit 1d82881).

   =================  ==============  ===============  ============  ==========  ===============  ===============  ============
   Corner             Duty slow (ps)  Duty sharp (ps)  Current (uA)  Delay (ps)  First rise (ps)  First fall (ps)  Offset (mV)
   =================  ==============  ===============  ============  ==========  ===============  ===============  ============
   tt                 -2.9, -2.8      -12.6, -2.9      868, 1034     380, 435    -23.2, -25.5     +4.5, +4.5       +0.23, +0.23
   ss                 -2.7, -1.4      -8.8, -1.6       712, 849      503, 565    -32.1, -35.7     +9.9, +10.5      +0.25, +2.24
   ss_cold            +14.5, -7.8     +13.6, -7.6      673, 802      433, 522    -32.8, -32.8     +7.5, +8.7       +0.24, -0.73
   ff                 -3.4, -3.4      -19.1, -3.4      1076, 1280    280, 329    -12.8, -14.3     +1.4, +1.4       +0.22, -1.09
   sf                 +17.5, -5.4     +17.1, -5.3      897, 1069     343, 423    -22.0, -24.4     +3.8, +4.1       not run
   fs                 -28.8, +0.7     -47.2, +0.2      837, 1010     443, 469    -23.2, -27.2     +5.7, +5.1       not run
   ff, 1.71 V, 105 C  -29.4, +3.4     -35.9, +1.5      940, 1135     401, 433    -17.2, -18.1     +2.7, +2.6       not run
   ss, 1.89 V, -40 C  +36.1, -5.9     +33.9, -5.8      824, 983      362, 461    -31.9, -33.2     +7.1, +7.8       not run
   ff, 1.89 V, -40 C  -2.2, -4.9      -14.2, -4.8      833, 989      345, 407    -27.4, -29.4     +7.1, +7.0       not run
   ss, 1.71 V, 105 C  -12.5, +2.2     -16.3, +1.2      906, 1085     422, 475    -18.1, -19.4     +2.4, +2.4       not run
   =================  ==============  ===============  ============  ==========  ===============  ===============  ============

   Every duty error is now within 8 ps at the ten corners, against the
   plan's 20 ps. The current with ``out`` low grew by 18.8 to 20.7 %,
   because the tail grew by 100 uA and one gain stage now always draws
   about 75 uA, where the old one drew 100 uA only while ``out`` was high.
   Over a burst the old gain stage drew about half of that, so the current
   while the strobe toggles grew by an estimated 13 % at tt, which no run
   measured. The steady
   rising delay grew by 26 to 100 ps and the falling delay by 49 to 68 ps,
   which the latch's wait for the slower side
   and the junction capacitance of its six inverters make. The undriven
   strobe still reads 107 uV or less, at ff, 1.71 V, 105 C against 103 uV,
   and under 4 uV at the other corners.

   On the ``frontend`` bench at tt (``signoff sim bench/sweeps.toml
   frontend --corner tt``, commit 1d82881, schematic) the duty error is
   -2.82 ps on the slow burst and -2.89 ps on the sharp one, against -2.91
   and -12.60 ps, the current with ``out`` low is 1034.5 against 868.1 uA,
   and an undriven strobe reads 0.35 uV against 0.30 uV. The bench's other
   rows did not move.

   The ``bias_kick`` bench (``signoff sim bench/blocks.toml bias_kick
   --corner CORNER``, schematic) gives the path's first rising and falling
   edges after 2T of static low against the tenth, in ps.

   ==================  ==============  ==============  ==============  ==============
   First edges         tt              ss              ss_cold         ff
   ==================  ==============  ==============  ==============  ==============
   Before, f188c7d     +14.0, +4.8     +26.4, +8.6     -6.2, +7.1      +16.6, -2.3
   After, 1d82881      +12.5, +4.8     +26.9, +11.1    -7.4, +10.1     +17.7, 0.0
   ==================  ==============  ==============  ==============  ==============

   The first falling edge moved by up to 3.1 ps (ss_cold) and the first
   rising edge by up to 1.5 ps. The bench was not run at the crossed corners.

   Under mismatch the results disagree. The ``offset`` bench at tt
   (``signoff sim signoff/levar.toml offset --corner tt``, 20 samples,
   schematic) gives a duty sigma of 8.86 ps against 5.32 ps, a range of
   -15.8 to +13.3 ps against -10.8 to +11.3 ps, and an offset sigma of
   4.46 mV against 2.95 mV. The scratch copy of its strobe section at tt
   gives 7.33 ps against 7.76 ps of duty sigma and 3.73 mV against 4.02 mV
   of offset sigma on 100 samples, and 6.88 against 9.34 ps on 20. The
   draws follow the netlist's devices, so each receiver meets different
   samples, and 20 of them spread the sigma by several ps. The bench's
   figure grew by 3.5 ps, more than the 1 ps this change allowed itself,
   and the 100 samples show no growth. Which holds was not settled, and
   ss_cold was not run (listed). With no mismatch the offset is +0.23,
   +2.24, -0.73 and -1.09 mV at tt, ss, ss_cold and ff, against +0.22 to
   +0.25 mV, and the search closes to about 0.5 mV at the pads.

   With the pads balanced and ``idle`` low the latch rests at its balance
   point, ``ia`` and ``ib`` at 0.74 V, and ``out`` at 1.75 V, where it
   rested at 0.07 V before (scratch operating point, tt). The lane and the
   training bench's channel deck, whose strobe starts from balanced pads,
   were not run on the new receiver (listed).

   One attempt ran at all ten corners, the candidate in the table.
   The trials before it ran on the same scratch deck at the corners named.

   #. The converter tail at 16 um, 50 uA a branch, 40 kohm clamps, two
      gain-stage copies a side and a cross-coupled pair of 0.42 x 0.84 um:
      -21.5 ps at tt, -25.0 ps at sf and -36.9 ps at ss, 1.89 V, -40 C on
      the slow burst. A pair of 1 x 2 um gave -1.7 to -7.7 ps on both bursts
      at tt, fs, sf and ss, 1.89 V, -40 C. A pair of 1.2 x 2.4 um delayed
      the falling edge at fs past the sharp burst's window, which expects it
      within 625 ps of the pads' crossing, and the bench read -1249 ps.
   #. The same with 20 kohm clamps and the 1 x 2 um pair. The rising edge at
      ss came 635 ps from the pads, 132 ps later than before, and the window
      missed the falling edge (-1253 ps). One gain-stage copy a side was 2.5 ps
      quicker.
   #. The inverters on ``o1a`` and ``o1b`` directly, without the gain
      stages: 355 ps from the pads at tt, but -30 to -45 ps of duty error at
      tt, ss and fs with a 0.5 x 1 um pair, and with a 1 x 2 um pair ``out``
      read 1.8 V on an undriven strobe at tt.
   #. The tail at 24 um with one 6 um gain-stage copy a side, as committed,
      and at 20 um with 5 um copies, both without drain areas on the new
      devices. At 20 um the current grew by 12.7 % at tt, but the falling
      edge at ss came 559 ps from the pads against 527 ps at 24 um.

   The design keeps the single converter (commit 96f6498 reverts the
   candidate). The candidate meets the plan's 20 ps at every corner, but it
   lengthens the strobe path by up to 100 ps at ss, where the path's budget
   is already short (``review_strobe_budget``), draws about a fifth more
   current, rests with ``out`` high on balanced pads while ``idle`` is low,
   and its duty sigma under mismatch is not settled. The lane and the
   training bench were not run on it. On the single converter the lane met
   every lane row at all six crossed corners, the falling slicers' phase
   trims taking up the duty error (sweeps design notes), and the miss stays
   listed (``sweep_strobe_duty_crossings``).

Open points
-----------

* The preamp's pair keeps at least 286 mV of margin to saturation with both
  inputs at 0 V at every one of the ten corners, and its tail keeps 112 mV
  at 150 mV at ss_cold (scratch DC deck of the preamp alone). With both inputs
  at 300 mV, the top of the Vref ladder, the tail reaches the edge of
  saturation at ss_cold (-10 mV) and ss, 1.71 V, 105 C (17 mV). The bench
  measures the gain at code 32.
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
* Each of the two gain stages of ``dqs_rx`` draws a quarter of the
  converter tail, about 75 uA, while its input is high, so one of them
  always draws it. The receiver draws 1.03 mA with ``out`` low at tt
  (strobe duty entry above). The current with ``out`` high was not
  measured.
