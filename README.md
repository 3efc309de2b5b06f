# LEVAR

LEVAR is the read path of an LPDDR-style DRAM interface for an SoC, on SKY130 at 1.8 V. It receives one byte (eight DQ and a differential DQS) at 1.6 Gb/s per DQ and trains itself. One DQ with the strobe path is built in transistors. The strobe is shifted by a quarter period by a master-slave DLL whose phase detector is a dummy StrongARM slicer behind two identical clock buffers, so the detector's setup time and the buffers' drift cancel.

```
 DRAM bench (40 ohm, VDDQ 0.5 V, 80 ps edges)            800 MHz reference
  DQ0 DQ1 DQ2    DQS_t DQS_c                                     |
   |   |   |       |     |     coupled RLGC channel          master_line (8 delay_stage)
 pad_rx (ESD, 60 ohm to ground, 0 to 300 mV)                 |           \
   |DQ1              |DQS                            clock_buffer   clock_buffer
 preamp <- vref_ladder  dqs_rx                                \      /
   |                    dqs_gate                          phase_detector (dummy slicer)
 slicer_r  slicer_f     slave_line (tap 2)  <- vbn, vbp <- control_dac
   |         |          spine (4 delay_stage)
 demux4    demux4       deskew_line -> clock_driver -> both slicers and demux4
   8 bits at 200 MHz
```

You need these tools on the path: `ngspice` (45), `signoff`, `make` and Python 3.11 with numpy, scipy, matplotlib and pytest. `signoff` is the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every failure listed in `signoff/pending`.

## Use

Run the transistor lane at the typical corner with

    make lane

and the unit tests of the project's own measurement and channel code with

    make test

`make lane CORNER=ss` runs another corner (`tt`, `ss`, `ss_cold`, `ff`). `make strobe`, `make frontend`, `make slicer`, `make demux`, `make master` and `make deskew` run the block benches. `make signoff` runs the whole sign-off, which `.ci/run` also runs.

## Results

RESULTS

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the levels above them (`dq_slice`, `strobe_path`, `master_dll`) |
| `bench/` | ngspice block benches |
| `lane/` | the lane bench and the measurements it makes |
| `channel/` | the channel generator and the subcircuit it writes |
| `signoff/` | the sign-off configuration, the specification's limits and the list of open items |
| `tests/` | unit tests and their inputs |
| `doc/` | datasheet, design review, strobe budget, design notes and plots |
