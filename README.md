# LEVAR

LEVAR is the read path of an LPDDR-style DRAM interface for an SoC, on SKY130 at 1.8 V. It receives one byte (eight DQ and a differential DQS) at 1.6 Gb/s per DQ. One DQ with the strobe path is built in transistors. The training logic and the real-number model of the byte are not built yet. The strobe is shifted by a quarter period by a master-slave DLL whose phase detector is a dummy StrongARM slicer behind two identical clock buffers, so the detector's setup time and the buffers' drift cancel.

```
 DRAM bench (40 ohm, VDDQ 0.5 V, 80 ps edges)            800 MHz reference
  DQ0 DQ1 DQ2    DQS_t DQS_c                                     |
   |   |   |       |     |     coupled RLGC channel          master_line (8 delay_stage)
 pad_rx (ESD, 60 ohm to ground, 0 to 300 mV)                 |           \
   |DQ1              |DQS                            clock_buffer   clock_buffer
 preamp <- vref_ladder  dqs_rx                                \      /
   |                    dqs_gate                          phase_detector (dummy slicer)
 slicer_r  slicer_f     slave_line (tap 2)  <- vbn, vbp <- control_dac
   |         |          spine (4 inverters)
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

Every figure here is from schematic simulation with estimated wire loads. None comes from the model or an extracted layout, which are not built yet. The lane bench sends 484 PRBS7 bits (302.5 ns). The tt column comes from `signoff sim signoff/levar.toml lane --corner tt` with the bench as it stands, its bit comparison made by the current measurement code on that run's recorded waveforms. The ss and ss_cold columns come from earlier runs of the same bench with 524 bits sent, before the bench compared only the bits inside the sent pattern and took the circular mean at calibration, and have not been remade. ff has no lane figures from this machine, where its run has not finished within the bench's limit. ngspice's devices are noiseless in transient, so these counts prove no low error rate.

| Row of the specification | Limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| PRBS7 bit errors (`prbs7_errors`) | 0 | 0 | 2 | 72 | no value |
| PRBS7 bits compared (`prbs7_bits`) | at least 127 | 471 | 520 | 513 | no value |
| Sampling point from eye centre (`sampling_error`) | within 45 ps | 34.8 ps | -121.5 ps | -303.1 ps | no value |
| Eye height at the slicer input (`eye_height`) | at least 60 mV at ss and ss_cold | 244 mV | 256 mV | 424 mV | no value |
| Eye width at the slicer input (`eye_width`) | at least 0.55 UI at ss and ss_cold | 0.748 UI | 0.758 UI | 0.768 UI | no value |
| Energy, one DQ and an eighth of the strobe path (`energy_per_bit`) | at most 6 pJ/bit at tt | 2.64 pJ/bit | 2.35 | 2.17 | no value |
| Deskew range (`deskew_range`), `deskew` bench | at least 200 ps | 515 ps | 518 ps | 444 ps | 508 ps |
| Largest deskew step (`deskew_step`), `deskew` bench | at most 25 ps | 19.8 ps | 21.8 ps | 22.2 ps | 19.4 ps |

The eye is the preamp's differential output folded on the sent UI grid, the worse of the two half-rate eyes. The lane's codes come from block runs that the same bench makes at the corner (Vref from the `frontend` bench, the master's code from the `master` bench, the aperture from the `slicer` bench, and the deskew code from a calibration run at mid code), not yet from the logic on the model. At ss the falling slicer samples on the deskew line's falling edge, which the starved line moves with its duty error at the upper codes, so the two slicers sample too far apart. At ss_cold the earlier calibration averaged two slicers that sat on the two edges of one bit, which the circular mean now avoids (`doc/notes/lane.rst`). The earlier ss count of 2 errors matches what the old comparison would give if five samples of the level held after a 524-bit pattern were compared (worked out from the pattern, not rerun), and the bench now compares only the bits inside the pattern. `prbs7_errors` is therefore no longer listed as open. A `signoff run` of the bench as it stands on a clean clone counted 0 errors at ss (475 bits, sampling error -111.7 ps) and at ss_cold (471 bits, 79.0 ps), and its ff run had not finished when these figures were written. The rows of the model, the logic, the DLL loop, the offset bench, training and the flow are not built yet. Every open item is listed, with its reason, in `signoff/pending`. The block figures are in `doc/datasheet.rst`, and the strobe path's stage delays in `doc/strobe_budget.rst`.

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
