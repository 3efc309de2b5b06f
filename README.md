# LEVAR

LEVAR is the read path of an LPDDR-style DRAM interface for an SoC, on SKY130 at 1.8 V. It receives one byte (eight DQ and a differential DQS) at 1.6 Gb/s per DQ. One DQ with the strobe path is built in transistors, and the whole byte in synthesisable training logic around a SystemVerilog real-number model. The strobe is shifted onto the data eye by a master-slave DLL whose phase detector is a dummy StrongARM slicer behind two identical clock buffers. A replica of a master stage drives both the master line and the reference buffer, so both buffers see a starved stage's edge and the same load. The slave and deskew lines run on a bias of their own, whose code follows the master's only between bursts, so the loop's dither never moves a slicer clock inside a burst. The strobe receiver peaks against the channel's loss and holds its bias on MIM, so a read's first strobe edges after the DRAM's static low reach the slicer clocks within 12.5 ps of the steady ones (the training bench's path deck at every corner, `make model-params` of commit e2233b2, clocking design notes). The training logic finds every code on the model, and the transistor lane then runs at those codes.

```
 DRAM bench (40 ohm, VDDQ 0.5 V, 80 ps edges)            800 MHz reference
  DQ0 DQ1 DQ2    DQS_t DQS_c                                     |
   |   |   |       |     |     coupled RLGC channel          replica stage
 pad_rx (ESD, 60 ohm to ground, 0 to 300 mV)                 |           \
   |DQ1              |DQS                            master_line       clock_buffer
 preamp <- vref_ladder  dqs_rx <- idle                  |  (8 stages)      |
   |                    dqs_gate <- gate flop <- tap  clock_buffer        |
 slicer_r  slicer_f     slave_line (8 taps)                   \          /
   |         |          spine (4 inverters)            phase_detector (dummy slicer)
 demux4    demux4       deskew_line -> clock_driver       early, decided
   |         |            (phase trim per slicer)               |
   |         |          slave_bias <- slave_code        dll_loop -> control_dac
   8 bits at 200 MHz -> levar_logic: deser16, prbs_check, training, registers
```

You need these tools on the path: `ngspice` (45), `iverilog` and `vvp` (Icarus 13), `signoff`, `make` and Python 3.11 with numpy, scipy, matplotlib and pytest. `make rtl` also needs Verilator and Yosys. `signoff` is the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every failure listed in `signoff/pending`.

## Use

Run the transistor lane at the typical corner with

    make lane

and the unit tests of the project's own measurement, channel and model code with

    make test

`make lane CORNER=ss` runs another corner (`tt`, `ss`, `ss_cold`, `ff`). The lane first measures the blocks at the corner, trains the logic on the model with those measurements, and then runs the transistor lane at the codes that the logic found, with the DLL loop and the gate retimer in `d_cosim`. The lane reads four times from rest, each read two seamless BL16 bursts, and judges every slicer clock edge from each burst's first bit to its last.

| Target | What it runs |
|---|---|
| `make training` | the blocks measured at the corner and the logic trained on the model |
| `make logic` | the self-checking logic bench around the model (no corner) |
| `make reset` | the logic from reset in Icarus, counting unknown outputs |
| `make rtl` | Verilator lint, Icarus compile and Yosys synthesis of the logic on sky130_fd_sc_hd |
| `make dll` | the master DLL with its loop from a supply ramp and reset |
| `make offset` | the slicer pair, preamp and strobe receiver with mismatch, 20 samples |
| `make deskew` | the deskew line on the slave bias at the code where the master's detector flips, with the first pulse after static low at every code |
| `make budget` | the lane, then its strobe-path stage delays and energy per bit |
| `make sweeps` | the block benches at the crossed corners, outside the sign-off |
| `make frontend`, `slicer`, `demux`, `master`, `driver`, `droop`, `bias_kick` | block benches that no row reads, `droop` the sampling point's shift for 20 mV on a DQ's supply and on the whole clock supply, `bias_kick` the slave bias's move over a burst from rest |
| `make model-params` | the logic bench's parameter files, measured at every corner |
| `make plots` | the training trace and bathtub of the model at tt, and the tt eye of a lane run made before |
| `make signoff` | the whole sign-off, which `.ci/run` also runs |

## Results

Every transistor figure here is from schematic simulation with estimated wire loads, because the slicer pair is not drawn yet. Model figures say so. ngspice's devices are noiseless in transient, so the lane's bit counts prove no low error rate, and the 1e-12 margin is a model estimate with 3 ps rms random jitter and the crosstalk of the model's aggressors.

Every figure in the table below comes from one `.ci/run` of commit f7d42db on a clean clone with an empty HOME (`signoff run signoff/levar.toml`), on this project's machine of 8 cores, which ended in `SIGNOFF OPEN` after 23.9 minutes, but for the lane's rows (the first twelve) and the DLL lock time. The lane's rows come from `signoff sim signoff/levar.toml lane --corner X` of commit f03f504, after the lane bench's clock of the gate flop changed (lane design notes), and the lock time from the `dll` bench of commit 983d8cc on its 10 ps time step, which gave the same lock times as that run (master DLL design notes). The lane judges every slicer clock edge from each burst's first bit to its last, in four reads from rest, on ngspice's default solver with a 10 ps step limit (lane design notes).

| Row of the specification | Limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| PRBS7 bit errors, transistor lane (`prbs7_errors`, `prbs7_errors_typical`) | 0 | 0 | 0 | 0 | 0 |
| PRBS7 bits compared in 8 bursts (`prbs7_bits`, `prbs7_bits_typical`) | at least 127 | 128 | 128 | 128 | 128 |
| Sampling point from eye centre, worst edge of either slicer (`sampling_error`) | within 45 ps | -29.5 ps | -24.1 ps | -13.5 ps | -18.7 ps |
| Sampling point, mean of every edge (reported) |  | -11.9 ps | -6.2 ps | 0.0 ps | -10.1 ps |
| Eye height at the slicer input (`eye_height`) | at least 60 mV at ss and ss_cold | 504.3 mV | 483.3 mV | 563.5 mV | 492.0 mV |
| Eye width at the slicer input (`eye_width`) | at least 0.55 UI at ss and ss_cold | 0.819 UI | 0.804 UI | 0.816 UI | 0.824 UI |
| Energy, one DQ and an eighth of the strobe path (`energy_per_bit`) | at most 6 pJ/bit at tt | 2.71 pJ/bit | 2.40 pJ/bit | 2.28 pJ/bit | 3.18 pJ/bit |
| Model against transistors on sampling margin (`model_agreement`) | within 20 % | 13.7 % | 4.3 % | 1.5 % | 10.7 % |
| Model against transistors on each slicer's earliest and latest edges (`sampling_model_error_ps`, reported) |  | -15.3 ps | -16.1 ps | -12.6 ps | -11.7 ps |
| DLL loop's code against the model's, in the lane (`dll_code_match`) | within 1 code | 1 | 1 | 1 | 1 |
| Early share of the detector's decisions in the lane (`dll_dither`) | 0.2 to 0.8 | 0.375 | 0.365 | 0.356 | 0.635 |
| Timing margin at 1e-12, model estimate (`timing_margin_1e12`, stretch) | at least 0.3 UI | 0.779 UI | 0.774 UI | 0.773 UI | 0.779 UI |
| Training time, DLL lock included, model (`training_time`) | at most 40 us | 28.85 us | 28.71 us | 28.73 us | 25.06 us |
| Master DLL lock from reset (`dll_lock_time`) | at most 1500 ns | 683.9 ns | 563.9 ns | 563.9 ns | 743.9 ns |
| Slicer offset after trim, 20 samples (`offset_trimmed`) | at most 12 mV | 1.25 mV | 1.25 mV | 1.25 mV | 1.75 mV |
| Slicer offset before trim, 20 samples (`offset_untrimmed`, reported) | | 9 mV | 11 mV | 9 mV | 9 mV |
| Deskew range (`deskew_range`) | at least 200 ps | 411.9 ps | 417.3 ps | 360.3 ps | 405.4 ps |
| Largest deskew step (`deskew_step`) | at most 25 ps | 15.3 ps | 14.8 ps | 15.1 ps | 16.0 ps |
| First strobe pulse through the deskew line (`deskew_narrow_high`, project row) | at least 450 ps | 542.7 ps | 539.8 ps | 561.6 ps | 540.0 ps |
| Duty change through the deskew line (`deskew_duty_error`, project row) | at most 30 ps | 4.5 ps | 12.4 ps | 15.8 ps | 7.3 ps |

| Row of the logic (no corner) | Limit | Result |
|---|---|---|
| Logic bench failures (`logic_failures`) | 0 | 5 of 27 cases fail (`.ci/run` of f7d42db) |
| Logic bench cases (`logic_cases`) | at least 5 | 27 |
| Outputs unknown after reset, Icarus (`reset_unknown_outputs`) | 0 | 0 of 498 output bits |
| Flow rows (`flow_*`) | | not built |

Every row that is not met is listed, with its reason, in `signoff/pending`. Each block's bench and the lane were also run outside CI at six crossed corners of process, supply, temperature and passives, and the lane met every lane row at each of them (`make sweeps`, `doc/notes/sweeps.rst`). The block figures are in `doc/datasheet.rst`, and the design review's findings with the test or run that covers each in `doc/design_review.rst`.

## Simulation cost

The CPU minutes below were sampled every 2 s from the simulator processes of the `.ci/run` of commit f7d42db (`python3 tools/cpu_sample.py`), so a process's last 2 s and processes shorter than that are missed. Nothing else ran on the machine's 8 cores. The whole run took 23.9 minutes of wall time and 139.5 CPU minutes of user time. The plan's budget is 200 CPU minutes for the whole sign-off on a quiet machine, 15 CPU minutes for the lane transient at tt and 20 at ff, 3 for the block runs inside a command bench, 5 for the `dll` bench a corner and 0.5 for an offset sample.

| Bench | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| `lane` (block runs, training on the model, transient of four reads) | 20.6 | 19.2 | 20.1 | 23.3 |
| lane transient of 133.8 ns, by the bench's own count | 17.4 | 16.3 | 17.0 | 19.1 |
| `training` | 3.0 | 2.8 | 3.0 | 3.8 |
| `offset` (20 samples) | 4.2 | 5.1 | 4.4 | 6.6 |
| `dll` | 2.7 | 2.1 | 2.3 | 4.5 |
| `deskew` | 2.0 | 1.5 | 1.4 | 1.6 |
| `logic` (no corner) | 2.0 | | | |
| `reset` (no corner) | under 0.1 | | | |

The sampled benches add up to 136 CPU minutes, inside the plan's 200. The `dll` bench's longest time step went from 50 to 10 ps after that run (commit 355c459), which cost 22 % more CPU per simulated nanosecond in a code-sequence deck (master DLL design notes), and its quiet-machine cost on the new step was not sampled (listed). The same benches took 163 sampled CPU minutes in the `.ci/run` of commit 5154e9f on this machine, and 303 in the `.ci/run` of commit b5fc435, on a machine of the same kind before it was replaced, where the lane transients took 2057 to 2216 CPU s against 976 to 1147 here, so a run's CPU time depends on the machine as much as on the circuits. Held to 2 cores (`taskset -c 0,1`), so that no more than two simulations ran at once, a `.ci/run` of commit 908ac8b took 1097 to 1149 CPU s for the tt, ss and ss_cold lane transients, and it was ended after its lanes, so its total on 2 cores is not measured. On 140 CPU minutes a machine of 2 cores would need about 72 minutes, an estimate from the CPU total, inside CI's 120. The lane's transient runs on ngspice's default solver at every corner, because KLU's operating point failed at ff and its transients stopped on the strobe pads' ESD diodes, and with a 10 ps step limit, because 25 ps steps put up to 16.6 ps of error on single slicer clock edges (lane design notes). Every budget that is missed is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the levels above them (`dq_slice`, `strobe_path`, `master_dll`) |
| `bench/` | ngspice benches, the lane deck and its DLL logic for `d_cosim`, the model's characterisation decks, and the configurations of the block benches and crossed corners that the sign-off does not run |
| `rtl/` | the training logic in synthesisable SystemVerilog, top `levar_logic` |
| `model/` | the real-number model of the byte, one module a block |
| `tb/` | the logic bench, the training top and the reset test |
| `lane/` | the lane and training benches and the measurements they make, and the deskew bench's two decks run one after the other (`lane/deskew.py`) |
| `channel/` | the channel generator and the subcircuit it writes |
| `signoff/` | the sign-off configuration, the specification's limits and the list of open items |
| `tests/` | unit tests and their inputs |
| `tools/` | the sampler of a sign-off run's CPU time by bench and corner, and the plots of `make plots` |
| `doc/` | datasheet, design review, strobe budget, design notes and plots |
