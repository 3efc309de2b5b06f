Crossed-corner sweeps
=====================

The four locked corners hold the specification's supply and temperature
range at its usual ends (tt, ss hot and cold at 1.71 V, ff cold at 1.89 V).
The sweeps run each block's shortest bench once more at the crossings that
the specification's ranges also allow, outside CI. No row is judged against
these corners in CI. ``bench/sweeps.toml`` includes ``bench/blocks.toml`` and
adds the six corners below, so every block bench runs at them.

================  =======  ======  =====  ===============  =======
Corner            Process  vdd     Temp   Resistors, caps  vddq
================  =======  ======  =====  ===============  =======
``sf``            sf       1.8 V   27 C   typical          0.5 V
``fs``            fs       1.8 V   27 C   typical          0.5 V
``ff_hot_low``    ff       1.71 V  105 C  low              0.475 V
``ss_cold_high``  ss       1.89 V  -40 C  high             0.525 V
``ff_rc_high``    ff       1.89 V  -40 C  high             0.525 V
``ss_rc_low``     ss       1.71 V  105 C  low              0.475 V
================  =======  ======  =====  ===============  =======

Running the sweeps
------------------

``make sweeps`` runs every bench of ``SWEEP_BENCHES`` at every corner of
``SWEEP_CORNERS``, one ``signoff sim`` at a time. A run that misses a row or
is voided is reported as failed, and the sweep goes on to the next pair and
exits non-zero at the end with the list of failed pairs. Each run's output
and its CPU time (from ``/usr/bin/time``) go to
``build/sweeps/BENCH.CORNER.log``. To run one pair, you write for example::

    make sweeps SWEEP_BENCHES=deskew SWEEP_CORNERS=ff_hot_low

which runs ``signoff sim bench/sweeps.toml deskew --corner ff_hot_low``.
The header of each run (kit corner files, ``.temp``, ``vdd`` and ``vddq``)
is at the top of ``run.sp`` in the run's folder under ``build/signoff/``.
It was read for the first ``sf`` and ``ff_hot_low`` runs and matched the
table above.

Each block has one bench, so the shortest bench of a block is its own bench.
The ``slicer`` and ``master`` benches take 400 to 600 CPU seconds a corner,
and the whole sweep of seven benches at six corners costs about four CPU
hours on this machine, by the run times below and those of the slicer and
deskew design notes.

Results
-------

All figures are from schematic simulation. The CPU seconds are user plus
system time of the ``signoff sim`` command, on a machine shared with other
runs. Each run was made with ``make sweeps SWEEP_BENCHES=BENCH
SWEEP_CORNERS=CORNER``, except the first frontend run at ``sf``, which was
``signoff sim bench/sweeps.toml frontend --corner sf`` under
``/usr/bin/time``.

The DLL bench's own rows are ``dll_lock_time`` (1500 ns) and its design
targets are a dither of two codes and the reference's headroom.

=========  ================  =======================================  ==============  =======
Bench      Corner            Figures                                  Target          CPU s
=========  ================  =======================================  ==============  =======
dll        ``ff_hot_low``    lock 463.9 ns at code 12                 1500 ns (row)   539.5
                             dither codes 11 to 12 (span 2)
                             follower headroom 669 mV
                             code 0 toggles, 1514 ps
dll        ``ss_cold_high``  lock 383.9 ns at code 26                 1500 ns (row)   757.5
                             dither codes 26 to 27 (span 2)
                             follower headroom 409 mV
                             code 0 does not toggle
=========  ================  =======================================  ==============  =======

The deskew bench's rows are ``deskew_range`` (at least 200 ps) and
``deskew_step`` (at most 25 ps) from the specification, and the project's
``deskew_narrow_high`` (at least 450 ps) and ``deskew_duty_error`` (at most
30 ps).

=========  ================  =======================================  ==============  =======
Bench      Corner            Figures                                  Target          CPU s
=========  ================  =======================================  ==============  =======
deskew     ``ff_hot_low``    master lock code 6 (1262.2 ps)                           383.1
                             usable codes 31 of 32
                             range 346.9 ps                           200 ps (row)
                             largest step 18.6 ps                     25 ps (row)
                             narrow high phase 46.0 ps, **missed**    450 ps (row)
                             duty error 33.4 ps, **missed**           30 ps (row)
deskew     ``ss_cold_high``  master lock code 20 (1241.4 ps)                          394.9
                             usable codes 32 of 32
                             range 325.4 ps                           200 ps (row)
                             largest step 15.0 ps                     25 ps (row)
                             narrow high phase 480.9 ps               450 ps (row)
                             duty error 5.0 ps                        30 ps (row)
=========  ================  =======================================  ==============  =======

The frontend's targets are the receiver's 20 ps strobe duty error, a Vref
step of at most 5 mV, the 60 ohm termination and 200 fF of pad.

=========  ================  =======================================  ==============  =======
Bench      Corner            Figures                                  Target          CPU s
=========  ================  =======================================  ==============  =======
frontend   ``sf``            termination 60.0 ohm, pad 195.8 fF       60 ohm, 200 fF  159.8
                             Vref code 63 289.8 mV, step 4.60 mV      5 mV step
                             Vref settling 11.7 ns
                             preamp gain 2.85 at 1 GHz, 3.10 at DC
                             preamp common mode 497 mV, 698 uA
                             strobe duty, slow burst +14.7 ps         20 ps
                             strobe duty, sharp burst +27.4 ps        20 ps
frontend   ``fs``            termination 60.0 ohm, pad 227.1 fF       60 ohm, 200 fF  491.4
                             Vref code 63 289.8 mV, step 4.60 mV      5 mV step
                             Vref settling 13.3 ns
                             preamp gain 1.91 at 1 GHz, 2.00 at DC
                             preamp common mode 463 mV, 652 uA
                             strobe duty, slow burst -34.9 ps         20 ps
                             strobe duty, sharp burst -11.6 ps        20 ps
frontend   ``ff_hot_low``    termination 53.4 ohm, pad 222.4 fF       60 ohm, 200 fF  184.3
                             Vref code 63 270.5 mV, step 4.29 mV      5 mV step
                             Vref settling 11.0 ns
                             preamp gain 1.17 at 1 GHz, 1.20 at DC
                             preamp common mode 460 mV, 721 uA
                             strobe duty, slow burst -84.0 ps         20 ps
                             strobe duty, sharp burst -51.2 ps        20 ps
frontend   ``ss_cold_high``  termination 66.4 ohm, pad 203.7 fF       60 ohm, 200 fF  141.0
                             Vref code 63 309.2 mV, step 4.91 mV      5 mV step
                             Vref settling 14.1 ns
                             preamp gain 3.47 at 1 GHz, 3.82 at DC
                             preamp common mode 503 mV, 641 uA
                             strobe duty, slow burst +30.0 ps         20 ps
                             strobe duty, sharp burst +41.4 ps        20 ps
=========  ================  =======================================  ==============  =======

The demux bench's targets are no order error over 32 bits and 10 words, and
a positive shift margin.

=========  ================  =======================================  ==============  =======
Bench      Corner            Figures                                  Target          CPU s
=========  ================  =======================================  ==============  =======
demux      ``sf``            order errors 0, 32 bits, 10 words        0 errors        116.6
                             shift margin 194.9 ps, skew 4.5 ps
                             last shift 813.2 ps
demux      ``fs``            order errors 0, 32 bits, 10 words        0 errors        107.6
                             shift margin 181.3 ps, skew -5.5 ps
                             last shift 782.3 ps
=========  ================  =======================================  ==============  =======

The clock driver's targets are a monotonic trim (every step positive) and
625 ps between the outputs' rising edges at code 4. Its range less one
deskew step (25 ps) is what is left for the strobe's duty error at the
driver's input.

=========  ================  =======================================  ==============  =======
Bench      Corner            Figures                                  Target          CPU s
=========  ================  =======================================  ==============  =======
driver     ``sf``            delay code 0 to 7, 211.4 to 312.9 ps                     61.1
                             range 97.4 ps, steps 13.2 to 14.7 ps     steps above 0
                             spacing at code 4 628.7 ps               625 ps
                             slowest edge 47.5 ps
driver     ``fs``            delay code 0 to 7, 205.9 to 297.0 ps                     38.8
                             range 88.8 ps, steps 12.1 to 13.3 ps     steps above 0
                             spacing at code 4 622.8 ps               625 ps
                             slowest edge 44.2 ps
driver     ``ff_hot_low``    delay code 0 to 7, 194.8 to 292.5 ps                     37.7
                             range 94.0 ps, steps 12.9 to 14.2 ps     steps above 0
                             spacing at code 4 621.4 ps               625 ps
                             slowest edge 50.1 ps
driver     ``ss_cold_high``  delay code 0 to 7, 223.6 to 326.1 ps                     40.1
                             range 98.8 ps, steps 13.5 to 14.8 ps     steps above 0
                             spacing at code 4 628.6 ps               625 ps
                             slowest edge 42.4 ps
driver     ``ff_rc_high``    delay code 0 to 7, 167.5 to 249.1 ps                     37.9
                             range 78.0 ps, steps 10.6 to 11.9 ps     steps above 0
                             spacing at code 4 628.3 ps               625 ps
                             slowest edge 39.5 ps
driver     ``ss_rc_low``     delay code 0 to 7, 262.6 to 377.5 ps                     30.0
                             range 112.6 ps, steps 15.0 to 17.1 ps    steps above 0
                             spacing at code 4 622.9 ps               625 ps
                             slowest edge 55.3 ps
=========  ================  =======================================  ==============  =======

Of the 42 pairs, 18 were run and 24 were not, for lack of time. No run was
stopped or voided. These pairs were not run:

==============  =====================================================
Bench           Corners not run
==============  =====================================================
dll             ``sf``, ``fs``, ``ff_rc_high``, ``ss_rc_low``
deskew          ``sf``, ``fs``, ``ff_rc_high``, ``ss_rc_low``
frontend        ``ff_rc_high``, ``ss_rc_low``
demux           ``ff_hot_low``, ``ss_cold_high``, ``ff_rc_high``, ``ss_rc_low``
master          all six
slicer          all six
==============  =====================================================

The slicer bench was not run even at ``ff_hot_low`` and ``ss_cold_high``,
the crossings that stress it most, since one run takes 400 to 600 CPU
seconds.

Findings
--------

Deskew line fails at ``ff_hot_low``
   The master locks at code 6 (1262.2 ps), one code above the stall (codes 3
   and 5 stall in the bench's search), so the deskew line runs on the
   starved end of the bias. The first high phase of the 45/55 strobe after
   2T of static low shrinks from 519.6 ps at code 0 to 451.1 ps at code 15,
   423.8 ps at code 16, 111.5 ps at code 28 and 46.0 ps at code 30, and is
   lost at code 31, which leaves 31 usable codes. The steady high phase
   falls below 450 ps from code 24 (419.8 ps) to 352.6 ps at code 31. The
   50 % clock's duty error goes above 30 ps at codes 15, 19, 23 and 27
   (30.3, 30.9, 31.9 and 33.4 ps), so both project rows on the strobe's duty
   are missed here. Range and step hold. The block was not changed. The
   locked corners were not rerun for this note.

Deskew line holds at ``ss_cold_high``
   Every row holds with margin. The master locks at code 20 and code 15
   stalls in the search.

DLL lock codes differ from the master search
   The DLL bench locks at code 12 (``ff_hot_low``) and code 26
   (``ss_cold_high``), six codes above the code at which the deskew bench's
   search finds the bare master line's delay at T (6 and 20). Both runs lock
   well inside the 1500 ns row and dither over two codes. The difference was
   not analysed, and the DLL bench was not run at the locked corners for
   this note.

Strobe receiver duty at ``fs`` and ``ss_cold_high``
   The slow-edged burst's high phase comes out 34.9 ps short at ``fs``,
   beyond the receiver's 20 ps target. At ``ss_cold_high`` both bursts come
   out long, by 30.0 ps (slow) and 41.4 ps (sharp). At ``sf`` the sharp burst's comes out
   27.4 ps long, as at ss in the frontend design note. The pad with the
   preamp is 227.1 fF at ``fs``, and the preamp's gain at 1 GHz falls to 1.91.
   The ``fs`` run took 491 CPU seconds against 160 at ``sf``, for a cause not
   looked into.

Front end at ``ff_hot_low``
   The preamp's gain falls to 1.20 at DC and 1.17 at 1 GHz, against 2.21 to
   3.19 at 1 GHz at the locked corners in the datasheet. The strobe
   receiver's high phase comes out 84.0 ps short on the slow-edged burst and
   51.2 ps short on the sharp one. The first is beyond the clock driver's
   94.0 ps range less one deskew step at the same corner (69 ps), so the
   trims could not take it up there. The receiver still reads low on an
   undriven strobe (33 uV). The cause was not looked into.

Demultiplexer
   Both skewed corners carry every bit in order with 181 ps or more of shift
   margin.
