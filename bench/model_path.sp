* Strobe path from pad to slicer clock for the model
.include $ROOT/spice/slave_line.sp
.include $ROOT/spice/deskew_line.sp
.include $ROOT/spice/strobe_path.sp
.include $ROOT/spice/dq_slice.sp
.include $ROOT/spice/slave_bias.sp
.include model_codes.inc

* Supply
Vdd vdd 0 {vdd}

* DQS through the 40 ohm drivers with 80 ps edges, driven low from the start and toggling from 1 ns
Vdqs_t dqs_t_source 0 pulse(0 {vddq} 1n 80p 80p 545p 1.25n 6)
Vdqs_c dqs_c_source 0 pulse({vddq} 0 1n 80p 80p 545p 1.25n 6)
Rdqs_t dqs_t_source dqs_t 40
Rdqs_c dqs_c_source dqs_c 40
Cdram_t dqs_t 0 200f
Cdram_c dqs_c 0 200f

* Slave bias at the master's lock code
Vcode5 code5 0 {lock5*vdd}
Vcode4 code4 0 {lock4*vdd}
Vcode3 code3 0 {lock3*vdd}
Vcode2 code2 0 {lock2*vdd}
Vcode1 code1 0 {lock1*vdd}
Vcode0 code0 0 {lock0*vdd}
Xbias code5 code4 code3 code2 code1 code0 vbn vbp vdd 0 slave_bias

* Reference codes from the script, each bit a static level
Vtap2 tap2 0 {tap2*vdd}
Vtap1 tap1 0 {tap1*vdd}
Vtap0 tap0 0 {tap0*vdd}
Vdeskew4 deskew4 0 {deskew4*vdd}
Vdeskew3 deskew3 0 {deskew3*vdd}
Vdeskew2 deskew2 0 {deskew2*vdd}
Vdeskew1 deskew1 0 {deskew1*vdd}
Vdeskew0 deskew0 0 {deskew0*vdd}
Vphase2 phase2 0 {phase2*vdd}
Vphase1 phase1 0 {phase1*vdd}
Vphase0 phase0 0 {phase0*vdd}

* Strobe path, gate open, receiver's idle offset released
Vidle idle 0 0
Venable enable 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}
Xstrobe dqs_t dqs_c enable idle tap2 tap1 tap0 spine vbn vbp vdd 0 strobe_path

* DQ slice as in the lane, both phase trims at one code, its pad held high so that both slicers resolve
* Vref and both slicer trims sit at code 32.
Vpad pad 0 {vddq}
Xdq pad spine low low low low low low
+ high low low low low low high low low low low low high low low low low low
+ deskew4 deskew3 deskew2 deskew1 deskew0 phase2 phase1 phase0 phase2 phase1 phase0
+ qr3 qr2 qr1 qr0 clkr200 qf3 qf2 qf1 qf0 clkf200 vbn vbp vdd vdd 0 dq_slice

* The other seven deskew lines, one line seven times over at the path's code, each into a clock driver's input
Xother_lines spine deskew4 deskew3 deskew2 deskew1 deskew0 other_late vbn vbp vdd 0 deskew_line m=7
Cother_late other_late 0 70f

* Use the KLU solver, which runs these decks many times faster than the default one
.option klu

.control
set num_threads=1
tran 10p 10n 0 10p
set wr_singlescale
set wr_vecnames
wrdata model_path.dat v(dqs_t) v(dqs_c) v(xstrobe.strobe_rx) v(xstrobe.strobe_gated) v(xstrobe.strobe_shifted) v(spine) v(xdq.strobe_late) v(xdq.clkr) v(xdq.clkf)
.endc
.end
