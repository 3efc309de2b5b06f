* Channel pulse responses and strobe receiver for the model
.include $ROOT/channel/channel.sp

* Supplies
Vdd vdd 0 {vdd}
Vdram vddq_bench 0 {vddq}

* DRAM bench: 40 ohm drivers with 80 ps edges and 200 fF of pad at the DRAM end
* Three copies of the channel each carry one DQ's one-UI pulse from 1 ns, so every response starts from rest.
Vvictim victim_source 0 pulse(0 {vddq} 1n 80p 80p 545p 100n)
Vlower lower_source 0 pulse(0 {vddq} 1n 80p 80p 545p 100n)
Vupper upper_source 0 pulse(0 {vddq} 1n 80p 80p 545p 100n)
Rvictim_dq1 victim_source victim_dq1_near 40
Rvictim_dq0 victim_dq0_near 0 40
Rvictim_dq2 victim_dq2_near 0 40
Rlower_dq0 lower_source lower_dq0_near 40
Rlower_dq1 lower_dq1_near 0 40
Rlower_dq2 lower_dq2_near 0 40
Rupper_dq2 upper_source upper_dq2_near 40
Rupper_dq0 upper_dq0_near 0 40
Rupper_dq1 upper_dq1_near 0 40
Cvictim_dram0 victim_dq0_near 0 200f
Cvictim_dram1 victim_dq1_near 0 200f
Cvictim_dram2 victim_dq2_near 0 200f
Clower_dram0 lower_dq0_near 0 200f
Clower_dram1 lower_dq1_near 0 200f
Clower_dram2 lower_dq2_near 0 200f
Cupper_dram0 upper_dq0_near 0 200f
Cupper_dram1 upper_dq1_near 0 200f
Cupper_dram2 upper_dq2_near 0 200f

* DQS toggling from 2 ns, 800 MHz, four pulses on the victim's copy
* Both legs start at half the swing, so the pads' mean is settled from the first pulse and the later pulses
* time the receiver and the gate as a burst's steady edges do. After a static low the pads' mean was still
* settling at the fourth pulse, and the receiver's duty error came out 24 ps short at tt.
Vdqs_t dqs_t_source 0 pwl(0 {vddq/2} 2n {vddq/2} 2.080n {vddq} 2.625n {vddq} 2.705n 0 3.250n 0 3.330n {vddq} 3.875n {vddq} 3.955n 0 4.500n 0 4.580n {vddq} 5.125n {vddq} 5.205n 0 5.750n 0 5.830n {vddq} 6.375n {vddq} 6.455n 0)
Vdqs_c dqs_c_source 0 pwl(0 {vddq/2} 2n {vddq/2} 2.080n 0 2.625n 0 2.705n {vddq} 3.250n {vddq} 3.330n 0 3.875n 0 3.955n {vddq} 4.500n {vddq} 4.580n 0 5.125n 0 5.205n {vddq} 5.750n {vddq} 5.830n 0 6.375n 0 6.455n {vddq})
Rdqs_t dqs_t_source dqs_t_near 40
Rdqs_c dqs_c_source dqs_c_near 40
Cdram_t dqs_t_near 0 200f
Cdram_c dqs_c_near 0 200f

* Channels, the idle DQS pairs of the aggressors' copies held low through their drivers
Xvictim victim_dq0_near victim_dq1_near victim_dq2_near dqs_t_near dqs_c_near
+ victim_dq0_far dq1_far victim_dq2_far dqs_t_far dqs_c_far 0 channel
Xlower lower_dq0_near lower_dq1_near lower_dq2_near lower_t_near lower_c_near
+ lower_dq0_far lower_dq1_far lower_dq2_far lower_t_far lower_c_far 0 channel
Xupper upper_dq0_near upper_dq1_near upper_dq2_near upper_t_near upper_c_near
+ upper_dq0_far upper_dq1_far upper_dq2_far upper_t_far upper_c_far 0 channel
Rlower_t lower_t_near 0 40
Rlower_c lower_c_near 0 40
Rupper_t upper_t_near 0 40
Rupper_c upper_c_near 0 40
Rlower_t_far lower_t_far 0 60
Rlower_c_far lower_c_far 0 60
Rupper_t_far upper_t_far 0 60
Rupper_c_far upper_c_far 0 60

* Receiver pads at the far end of every DQ and of the victim's DQS
Xpad_victim0 victim_dq0_far victim_in0 vdd 0 pad_rx
Xpad_victim1 dq1_far victim_in1 vdd 0 pad_rx
Xpad_victim2 victim_dq2_far victim_in2 vdd 0 pad_rx
Xpad_lower0 lower_dq0_far lower_in0 vdd 0 pad_rx
Xpad_lower1 lower_dq1_far lower_in1 vdd 0 pad_rx
Xpad_lower2 lower_dq2_far lower_in2 vdd 0 pad_rx
Xpad_upper0 upper_dq0_far upper_in0 vdd 0 pad_rx
Xpad_upper1 upper_dq1_far upper_in1 vdd 0 pad_rx
Xpad_upper2 upper_dq2_far upper_in2 vdd 0 pad_rx
Xpad_t dqs_t_far dqs_t_in vdd 0 pad_rx
Xpad_c dqs_c_far dqs_c_in vdd 0 pad_rx

* Front end behind the victim's pad, whose output times the preamp's delay beyond its pole
* Vref at code 28, near the middle of a long run's levels, and the slicers' trims at code 32
Vvref_code5 vref_code5 0 0
Vvref_code4 vref_code4 0 {vdd}
Vvref_code3 vref_code3 0 {vdd}
Vvref_code2 vref_code2 0 {vdd}
Vvref_code1 vref_code1 0 0
Vvref_code0 vref_code0 0 0
Xvictim_vref vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0 victim_vref vdd 0 vref_ladder
Xvictim_preamp victim_in1 victim_vref 0 victim_outp victim_outn vdd 0 preamp
Cwire_outp victim_outp 0 8f
Cwire_outn victim_outn 0 8f
Vtrim trim_high 0 {vdd}
* Clock the slicers at 800 MHz, each rising edge half a unit interval from the pulse's crossings as in a trained lane.
* Clocked slicers load the preamp's output harder than idle ones, which adds about 15 ps to its delay at tt.
Vvictim_clkr victim_clkr 0 pulse(0 {vdd} 0.69n 50p 50p 575p 1.25n)
Vvictim_clkf victim_clkf 0 pulse(0 {vdd} 1.315n 50p 50p 575p 1.25n)
Xvictim_slicer_r victim_outp victim_outn victim_clkr trim_high 0 0 0 0 0 victim_qr victim_qrb vdd 0 slicer
Xvictim_slicer_f victim_outp victim_outn victim_clkf trim_high 0 0 0 0 0 victim_qf victim_qfb vdd 0 slicer

* Strobe receiver and gate, the gate held open, the receiver's idle offset released
Vidle idle 0 0
Venable enable 0 {vdd}
Xreceiver dqs_t_in dqs_c_in idle strobe_rx vdd 0 dqs_rx
Xgate strobe_rx enable strobe_gated vdd 0 dqs_gate

* Load the gate with the slave line's first stage at the bias of a mid code
Vcode5 code5 0 {vdd}
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Xdac code5 code4 code3 code2 code1 code0 vbn vbp vdd 0 control_dac
Xslave_first strobe_gated slave_first vbn vbp vdd 0 delay_stage
Cwire_gated strobe_gated 0 5f

* Use the KLU solver, which runs these decks many times faster than the default one
.option klu

.control
set num_threads=1

* Run to 8 ns, so that the fourth strobe pulse leaves the receiver inside the record at the slowest corner
* The high time is then taken on the three pulses after the first, which starts from half the swing and, with
* the idle leg released, from a receiver output that rests at its trip point.
tran 10p 8.0n 0 10p
set wr_singlescale
set wr_vecnames
wrdata model_channel.dat v(dq1_far) v(lower_dq1_far) v(upper_dq1_far) v(dqs_t_far) v(dqs_c_far) v(strobe_rx) v(strobe_gated)
+ v(victim_outp) v(victim_outn) v(victim_vref)
.endc
.end
