* Strobe path stage delays and their drift for the model
.include $ROOT/spice/slave_line.sp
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

* Load the spine with the first stages of eight deskew lines
Xdeskew_first spine deskew_first vbn vbp vdd 0 delay_stage scale=32
Cwire_first deskew_first 0 20f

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
tran 10p 6.5n 0 10p
set wr_singlescale
set wr_vecnames
wrdata model_strobe.dat v(dqs_t) v(dqs_c) v(xstrobe.strobe_rx) v(xstrobe.strobe_gated) v(xstrobe.strobe_shifted) v(spine)
destroy all
option temp = $other_value
tran 10p 6.5n 0 10p
wrdata model_strobe_drift.dat v(dqs_t) v(dqs_c) v(xstrobe.strobe_rx) v(xstrobe.strobe_gated) v(xstrobe.strobe_shifted) v(spine)
.endc
.end
