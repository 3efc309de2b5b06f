* Strobe path stage delays and their drift for the model
.include $ROOT/spice/slave_line.sp
.include $ROOT/spice/deskew_line.sp
.include $ROOT/spice/strobe_path.sp
.include model_codes.inc

* Supplies
Vdd vdd 0 {vdd}
Vdram vddq_bench 0 {vddq}

* DQS through the 40 ohm drivers with 80 ps edges, driven low from the start and toggling from 1 ns
Vdqs_t dqs_t_source 0 pulse(0 {vddq} 1n 80p 80p 545p 1.25n 4)
Vdqs_c dqs_c_source 0 pulse({vddq} 0 1n 80p 80p 545p 1.25n 4)
Rdqs_t dqs_t_source dqs_t 40
Rdqs_c dqs_c_source dqs_c 40
Cdram_t dqs_t 0 200f
Cdram_c dqs_c 0 200f

* Bias at the master's lock code
Vcode5 code5 0 {lock5*vdd}
Vcode4 code4 0 {lock4*vdd}
Vcode3 code3 0 {lock3*vdd}
Vcode2 code2 0 {lock2*vdd}
Vcode1 code1 0 {lock1*vdd}
Vcode0 code0 0 {lock0*vdd}
Xdac code5 code4 code3 code2 code1 code0 vbn vbp vdd 0 control_dac

* Strobe path on slave tap code 1, gate open, receiver's idle offset released
Vidle idle 0 0
Venable enable 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}
Xstrobe dqs_t dqs_c enable idle low low high spine vbn vbp vdd 0 strobe_path

* One deskew line at code 16 into a clock driver at trim code 0
Xdeskew spine high low low low low strobe_late vbn vbp vdd 0 deskew_line
Xdriver strobe_late low low low low low low clkr clkf vdd 0 clock_driver
Xslicer_clock_r clkr 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 mult=1
Xslicer_clock_f clkf 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 mult=1
Cwire_clkr clkr 0 25f
Cwire_clkf clkf 0 25f

* Seven other deskew lines load the spine through their first two stages
Xother_first1 spine other_first1 vbn vbp vdd 0 delay_stage scale=4
Xother_second1 other_first1 other_second1 vbn vbp vdd 0 delay_stage scale=4
Xother_first2 spine other_first2 vbn vbp vdd 0 delay_stage scale=4
Xother_second2 other_first2 other_second2 vbn vbp vdd 0 delay_stage scale=4
Xother_first3 spine other_first3 vbn vbp vdd 0 delay_stage scale=4
Xother_second3 other_first3 other_second3 vbn vbp vdd 0 delay_stage scale=4
Xother_first4 spine other_first4 vbn vbp vdd 0 delay_stage scale=4
Xother_second4 other_first4 other_second4 vbn vbp vdd 0 delay_stage scale=4
Xother_first5 spine other_first5 vbn vbp vdd 0 delay_stage scale=4
Xother_second5 other_first5 other_second5 vbn vbp vdd 0 delay_stage scale=4
Xother_first6 spine other_first6 vbn vbp vdd 0 delay_stage scale=4
Xother_second6 other_first6 other_second6 vbn vbp vdd 0 delay_stage scale=4
Xother_first7 spine other_first7 vbn vbp vdd 0 delay_stage scale=4
Xother_second7 other_first7 other_second7 vbn vbp vdd 0 delay_stage scale=4

* Carry the drift temperature into the control section
Vdrift drift_node 0 {drift_temperature}
Rdrift drift_node 0 1k

* Use the KLU solver, which runs these decks many times faster than the default one
.option klu

.control
set num_threads=1

* Run at the corner's temperature, then at the drift temperature
op
let other = v(drift_node)
set other_value = "$&other"
destroy all
tran 10p 8n 0 10p
set wr_singlescale
set wr_vecnames
wrdata model_strobe.dat v(dqs_t) v(dqs_c) v(xstrobe.strobe_rx) v(xstrobe.strobe_gated) v(xstrobe.strobe_shifted) v(spine) v(strobe_late) v(clkr) v(clkf)
destroy all
option temp = $other_value
tran 10p 8n 0 10p
wrdata model_strobe_drift.dat v(dqs_t) v(dqs_c) v(xstrobe.strobe_rx) v(xstrobe.strobe_gated) v(xstrobe.strobe_shifted) v(spine) v(strobe_late) v(clkr) v(clkf)
.endc
.end
