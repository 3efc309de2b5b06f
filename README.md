# LEVAR

LEVAR is the read path of an LPDDR-style DRAM interface for an SoC, on SKY130 at 1.8 V. It receives one byte (eight DQ and a differential DQS) at 1.6 Gb/s per DQ. One DQ with the strobe path is built in transistors, and the whole byte in synthesisable training logic around a SystemVerilog real-number model. The strobe is shifted onto the data eye by a master-slave DLL whose phase detector is a dummy StrongARM slicer behind two identical clock buffers, so the detector's setup time and the buffers' drift cancel. The training logic finds every code on the model, and the transistor lane then runs at those codes.

```
 DRAM bench (40 ohm, VDDQ 0.5 V, 80 ps edges)            800 MHz reference
  DQ0 DQ1 DQ2    DQS_t DQS_c                                     |
   |   |   |       |     |     coupled RLGC channel          master_line (8 delay_stage)
 pad_rx (ESD, 60 ohm to ground, 0 to 300 mV)                 |           \
   |DQ1              |DQS                            clock_buffer   clock_buffer
 preamp <- vref_ladder  dqs_rx                                \      /
   |                    dqs_gate                          phase_detector (dummy slicer)
 slicer_r  slicer_f     slave_line (8 taps)                   early, decided
   |         |          spine (4 inverters)                     |
 demux4    demux4       deskew_line -> clock_driver       dll_loop <- vbn, vbp <- control_dac
   |         |            (phase trim per slicer)
   8 bits at 200 MHz -> levar_logic: deser16, prbs_check, training, registers
```

You need these tools on the path: `ngspice` (45), `iverilog` and `vvp` (Icarus 13), `signoff`, `make` and Python 3.11 with numpy, scipy, matplotlib and pytest. `make rtl` also needs Verilator and Yosys. `signoff` is the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every failure listed in `signoff/pending`.

## Use

Run the transistor lane at the typical corner with

    make lane

and the unit tests of the project's own measurement, channel and model code with

    make test

`make lane CORNER=ss` runs another corner (`tt`, `ss`, `ss_cold`, `ff`). The lane first measures the blocks at the corner, trains the logic on the model with those measurements, and then runs the transistor lane at the codes that the logic found, with the DLL loop in `d_cosim`.

| Target | What it runs |
|---|---|
| `make training` | the blocks measured at the corner and the logic trained on the model |
| `make logic` | the self-checking logic bench around the model (no corner) |
| `make reset` | the logic from reset in Icarus, counting unknown outputs |
| `make rtl` | Verilator lint, Icarus compile and Yosys synthesis of the logic on sky130_fd_sc_hd |
| `make dll` | the master DLL with its loop from a supply ramp and reset |
| `make offset` | the slicer pair, preamp and strobe receiver with mismatch, 20 samples |
| `make deskew` | the deskew line on the locked master's bias |
| `make budget` | the lane, then its strobe-path stage delays and energy per bit |
| `make sweeps` | the block benches at the crossed corners, outside the sign-off |
| `make frontend`, `slicer`, `demux`, `master`, `driver`, `droop` | block benches that no row reads, `droop` the sampling point's shift for 20 mV on a DQ's supply |
| `make model-params` | the logic bench's parameter files, measured at every corner |
| `make signoff` | the whole sign-off, which `.ci/run` also runs |

## Results

Every transistor figure here is from schematic simulation with estimated wire loads, because the slicer pair is not drawn yet. Model figures say so. The figures come from one `.ci/run` of commit fccfe71 on a clean clone, on this project's machine of 8 cores (`signoff run signoff/levar.toml`). That run ended in `SIGNOFF FAIL` on the two items described below the table, which were then mended in the `offset` bench and the `dll` bench's time limit, and no full run has been made since. ngspice's devices are noiseless in transient, so the lane's bit counts prove no low error rate, and the 1e-12 margin is a model estimate with 3 ps rms random jitter and the crosstalk of the model's aggressors.

| Row of the specification | Limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| PRBS7 bit errors, transistor lane (`prbs7_errors`, `prbs7_errors_typical`) | 0 | 0 | 0 | 0 | 0 |
| PRBS7 bits compared (`prbs7_bits`, `prbs7_bits_typical`) | at least 127 | 137 | 144 | 144 | 138 |
| Sampling point from eye centre, worse slicer (`sampling_error`) | within 45 ps | -105.3 ps | -123.7 ps | -141.7 ps | -82.3 ps |
| Eye height at the slicer input (`eye_height`) | at least 60 mV at ss and ss_cold | 275.5 mV | 240.9 mV | 449.9 mV | 284.4 mV |
| Eye width at the slicer input (`eye_width`) | at least 0.55 UI at ss and ss_cold | 0.769 UI | 0.771 UI | 0.780 UI | 0.727 UI |
| Energy, one DQ and an eighth of the strobe path (`energy_per_bit`) | at most 6 pJ/bit at tt | 2.84 pJ/bit | 2.43 | 2.32 | 3.30 |
| Model against transistors on sampling margin (`model_agreement`) | within 20 % | 112.6 % | 135.5 % | 151.5 % | 67.8 % |
| DLL loop's code against the model's, in the lane (`dll_code_match`) | within 1 code | 1 | 1 | 2 | 1 |
| Early share of the detector's decisions in the lane (`dll_dither`) | 0.2 to 0.8 | 0.575 | 0.713 | 0.908 | 0.621 |
| Timing margin at 1e-12, model estimate (`timing_margin_1e12`, stretch) | at least 0.3 UI | 0.792 UI | 0.788 UI | 0.785 UI | 0.792 UI |
| Training time, DLL lock included, model (`training_time`) | at most 40 us | 19.05 us | 18.90 us | 18.89 us | 19.03 us |
| Master DLL lock from reset (`dll_lock_time`) | at most 1500 ns | 423.9 ns | 343.9 ns | 343.9 ns | 463.9 ns |
| Slicer offset after trim, 20 samples (`offset_trimmed`) | at most 12 mV | 2.75 mV | 3.75 mV | 1.75 mV | 2.75 mV |
| Slicer offset before trim, 20 samples (`offset_untrimmed`, reported) | | 15 mV | 21 mV | 11 mV | 13 mV |
| Deskew range (`deskew_range`) | at least 200 ps | 343.9 ps | 343.4 ps | 300.3 ps | 336.6 ps |
| Largest deskew step (`deskew_step`) | at most 25 ps | 14.3 ps | 15.9 ps | 15.8 ps | 12.3 ps |
| First strobe pulse through the deskew line (`deskew_narrow_high`, project row) | at least 450 ps | 378.0 ps | 381.0 ps | 508.6 ps | 414.2 ps |
| Duty change through the deskew line (`deskew_duty_error`, project row) | at most 30 ps | 6.7 ps | 16.1 ps | 3.1 ps | 12.7 ps |

| Row of the logic (no corner) | Limit | Result |
|---|---|---|
| Logic bench failures (`logic_failures`) | 0 | 4 of 25 cases fail |
| Logic bench cases (`logic_cases`) | at least 5 | 25 |
| Outputs unknown after reset, Icarus (`reset_unknown_outputs`) | 0 | 0 of 492 output bits |
| Flow rows (`flow_*`) | | not built |

The ss and ss_cold `dll_lock_time` figures come from that run. At tt and ff its `dll` runs were stopped by the bench's 20-minute limit while all 8 cores were busy, and the figures there are those recorded in the DLL design notes (Results), from `signoff sim signoff/levar.toml dll --corner tt` and `--corner ff` on the same bench and blocks. The bench's limit is now 60 minutes. At ss, one offset sample's trimmed threshold lay 0.25 mV inside the edge of its +-4 mV search window, so that run printed no figure. The bench now repeats such a search in +-16 mV, and the ss column is from `signoff sim signoff/levar.toml offset --corner ss --samples 20` with that bench. Sample 10 of that rerun was stopped after 11 CPU minutes in the first step of its untrimmed search, which the unchanged part of the bench spends about 10 minutes on for that sample (11 minutes of wall time in the sign-off run, against about 1 minute for a whole sample), so its figure there is from the sign-off run.

Every row that is not met is listed, with its reason, in `signoff/pending`. The block figures are in `doc/datasheet.rst`, and the design review's findings with the test or run that covers each in `doc/design_review.rst`.

## Simulation cost

The CPU minutes below were sampled every 2 s from the simulator processes of the same sign-off run (`python3 tools/cpu_sample.py`), so a process's last 2 s and processes shorter than that are missed. The machine's 8 cores were all busy, which slows each process against a quiet machine. The plan's budget is 200 CPU minutes for the whole sign-off, 10 CPU minutes for the lane transient at tt and 20 at ff, 3 for the block runs inside a command bench, 5 for the `dll` bench a corner and 0.5 for an offset sample.

| Bench | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| `lane` (block runs, training on the model, 152-bit transient) | 38.7 | 36.6 | 36.6 | 43.2 |
| `training` | 3.4 | 3.6 | 4.5 | 5.1 |
| `offset` (20 samples) | 15.8 | about 30 | 48.7 | 28.0 |
| `dll` | 16.8 | 14.1 | 15.7 | 16.7 |
| `deskew` | 8.6 | 8.2 | 8.4 | 9.5 |
| `logic` (no corner) | 3.2 | | | |
| `reset` (no corner) | under 0.1 | | | |

The whole run took 59 minutes of wall time and about 395 CPU minutes, against the plan's 200, so it does not fit CI's 120 minutes on a machine of 2 cores. The sampler also counted a rerun of the `offset` bench at ss that ran beside it, so the ss offset figure is the sampled 60.8 CPU minutes less that rerun's share, estimated from its sample count. The lane's transient, about 32 to 38 CPU minutes a corner on the busy machine, is the largest item. Every budget that is missed is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the levels above them (`dq_slice`, `strobe_path`, `master_dll`) |
| `bench/` | ngspice benches, the lane deck and its DLL logic for `d_cosim`, the model's characterisation decks, and the configurations of the block benches and crossed corners that the sign-off does not run |
| `rtl/` | the training logic in synthesisable SystemVerilog, top `levar_logic` |
| `model/` | the real-number model of the byte, one module a block |
| `tb/` | the logic bench, the training top and the reset test |
| `lane/` | the lane and training benches and the measurements they make |
| `channel/` | the channel generator and the subcircuit it writes |
| `signoff/` | the sign-off configuration, the specification's limits and the list of open items |
| `tests/` | unit tests and their inputs |
| `tools/` | the sampler of a sign-off run's CPU time by bench and corner |
| `doc/` | datasheet, design review, strobe budget, design notes and plots |
