* Transistor lane
.include $ROOT/channel/channel.sp
.include $ROOT/spice/master_line.sp
.include $ROOT/spice/slave_line.sp
.include $ROOT/spice/deskew_line.sp
.include $ROOT/spice/phase_detector.sp
.include $ROOT/spice/dq_slice.sp
.include $ROOT/spice/strobe_path.sp
.include $ROOT/spice/master_dll.sp
.include $ROOT/spice/slave_bias.sp
* The script writes the sources, the register codes and the analysis into the run folder.
* stimulus.sp drives every node below that has no driver here.

* Supplies, one for each part whose energy is counted
* The DQ's deskew line and clock driver sit on the byte's clock supply, here a source of their own.
Vdq vdd_dq 0 {vdd}
Vdq_clock vdd_dq_clock 0 {vdd}
Vstrobe vdd_strobe 0 {vdd}
Vother vdd_other 0 {vdd}

* DRAM bench, 40 ohm drivers and 200 fF of pad at the DRAM end
Rdq0 dq0_source dq0_near 40
Rdq1 dq1_source dq1_near 40
Rdq2 dq2_source dq2_near 40
Rdqs_t dqs_t_source dqs_t_near 40
Rdqs_c dqs_c_source dqs_c_near 40
Cdram0 dq0_near 0 200f
Cdram1 dq1_near 0 200f
Cdram2 dq2_near 0 200f
Cdram_t dqs_t_near 0 200f
Cdram_c dqs_c_near 0 200f

* Channel
Xchannel dq0_near dq1_near dq2_near dqs_t_near dqs_c_near dq0_far dq1_far dq2_far dqs_t_far dqs_c_far 0 channel

* Aggressors end in their own receivers' pads
Xpad_dq0 dq0_far dq0_in vdd_other 0 pad_rx
Xpad_dq2 dq2_far dq2_in vdd_other 0 pad_rx

* 800 MHz reference through 50 ohm
Vreference reference_source 0 pulse(0 {vdd} 0.2n 50p 50p 575p 1.25n)
Rreference reference_source reference 50

* Master DLL
Xdll reference dll5 dll4 dll3 dll2 dll1 dll0 early decided vbn vbp vdd_strobe 0 master_dll

* Wires from the detector to the loop logic
Cearly early 0 5f
Cdecided decided 0 5f

* DLL loop and gate logic in Icarus, preset to the codes that training found, built into the run folder as lane_dll
* The bridges' delays are set, because XSPICE's default is 1 ns. The loop's output delay is longer than the
* longest time step, so that d_cosim never cuts back an accepted step and replays inputs behind Icarus's time.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
Adll_in [reference early decided] [reference_logic early_logic decided_logic] to_logic
Adll_loop [reference_logic early_logic decided_logic] [dll5_logic dll4_logic dll3_logic dll2_logic dll1_logic dll0_logic word_logic gate_launch_logic reset_logic] dll_logic
.model dll_logic d_cosim simulation="ivlng" sim_args=["lane_dll"] delay=100p
Adll_out [dll5_logic dll4_logic dll3_logic dll2_logic dll1_logic dll0_logic word_logic gate_launch_logic reset_logic] [dll5_loop dll4_loop dll3_loop dll2_loop dll1_loop dll0_loop clk_word gate_launch reset] to_analog

* Hold the DAC at the preset code through the operating point and the first half nanosecond.
* XSPICE gives the loop's outputs as zero at the operating point, and the bias then takes over 50 ns to
* settle from code 0, which would move the sampling clock through the whole compared pattern.
Bdll5 dll5 0 V = time < 0.5n ? {dll_preset5} : v(dll5_loop)
Bdll4 dll4 0 V = time < 0.5n ? {dll_preset4} : v(dll4_loop)
Bdll3 dll3 0 V = time < 0.5n ? {dll_preset3} : v(dll3_loop)
Bdll2 dll2 0 V = time < 0.5n ? {dll_preset2} : v(dll2_loop)
Bdll1 dll1 0 V = time < 0.5n ? {dll_preset1} : v(dll1_loop)
Bdll0 dll0 0 V = time < 0.5n ? {dll_preset0} : v(dll0_loop)

* Slave bias for the slave line and the eight deskew lines, held at the slave code that training left
* The slave code steps only between reads, and a step takes about 200 ns to settle, longer than the record,
* so the lane holds it and the logic bench tests its steps.
Vslave5 slave5 0 {slave_preset5}
Vslave4 slave4 0 {slave_preset4}
Vslave3 slave3 0 {slave_preset3}
Vslave2 slave2 0 {slave_preset2}
Vslave1 slave1 0 {slave_preset1}
Vslave0 slave0 0 {slave_preset0}
Xslave_bias slave5 slave4 slave3 slave2 slave1 slave0 slave_vbn slave_vbp vdd_strobe 0 slave_bias

* Gate enable flop, clocked by the trained master-line tap
* A kit flop on the strobe supply takes the retimer's launch on the tap's rising edge, so that the gate enable
* has a transistor edge. Its inverted output is the strobe receiver's idle input. stimulus.sp drives gate_clock
* from the trained tap's buffer output inside the master line through a kit clock inverter or buffer, since the
* master DLL has no tap port.
Cgate_clock gate_clock 0 5f
Xgate_flop gate_clock gate_launch 0 0 vdd_strobe vdd_strobe gate_enable idle sky130_fd_sc_hd__dfxbp_1
Cgate_enable gate_enable 0 5f
Cidle idle 0 5f

* Strobe path and spine
Xstrobe dqs_t_far dqs_c_far gate_enable idle tap2 tap1 tap0 spine slave_vbn slave_vbp vdd_strobe 0 strobe_path

* DQ slice under test
Xdq dq1_far spine 0 reset startr1 startr0 startf1 startf0 vref5 vref4 vref3 vref2 vref1 vref0
+ trimr5 trimr4 trimr3 trimr2 trimr1 trimr0 trimf5 trimf4 trimf3 trimf2 trimf1 trimf0
+ deskew4 deskew3 deskew2 deskew1 deskew0 phaser2 phaser1 phaser0 phasef2 phasef1 phasef0
+ qr3 qr2 qr1 qr0 clkr200 qf3 qf2 qf1 qf0 clkf200 slave_vbn slave_vbp vdd_dq_clock vdd_dq 0 dq_slice

* The other seven deskew lines, one line seven times over at the victim's code, each into a clock driver's input
* They switch with the victim, so the slave bias sees the whole byte's kick at a burst's start.
Xother_lines spine deskew4 deskew3 deskew2 deskew1 deskew0 other_late slave_vbn slave_vbp vdd_other 0 deskew_line m=7
Cother_late other_late 0 70f

.include stimulus.sp
.include analysis.sp
.end
