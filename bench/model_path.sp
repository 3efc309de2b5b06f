* Strobe path from the DRAM's driver to slicer clock for the model
.include $ROOT/channel/channel.sp
.include $ROOT/spice/slave_line.sp
.include $ROOT/spice/deskew_line.sp
.include $ROOT/spice/strobe_path.sp
.include $ROOT/spice/dq_slice.sp
.include $ROOT/spice/slave_bias.sp
.include model_codes.inc

* Supply
Vdd vdd 0 {vdd}

* DQS through the 40 ohm drivers with 80 ps edges and the lane's channel, as a read starts in the lane
* Both legs rest released at 0 V, the static low starts at 0.5 ns, and eight pulses follow from 3 ns, so that
* each edge after static low carries the pads' settling and the receiver's history of a read from rest.
Vdqs_t dqs_t_source 0 pulse(0 {vddq} 3n 80p 80p 545p 1.25n 8)
Vdqs_c dqs_c_source 0 pwl(0 0 0.5n 0 0.58n {vddq} 3n {vddq} 3.08n 0 3.625n 0 3.705n {vddq} 4.25n {vddq} 4.33n 0
+ 4.875n 0 4.955n {vddq} 5.5n {vddq} 5.58n 0 6.125n 0 6.205n {vddq} 6.75n {vddq} 6.83n 0 7.375n 0 7.455n {vddq}
+ 8n {vddq} 8.08n 0 8.625n 0 8.705n {vddq} 9.25n {vddq} 9.33n 0 9.875n 0 9.955n {vddq} 10.5n {vddq} 10.58n 0
+ 11.125n 0 11.205n {vddq} 11.75n {vddq} 11.83n 0 12.375n 0 12.455n {vddq})
Rdqs_t dqs_t_source dqs_t_near 40
Rdqs_c dqs_c_source dqs_c_near 40
Cdram_t dqs_t_near 0 200f
Cdram_c dqs_c_near 0 200f

* Channel, its DQ held low through their drivers and ending in receiver pads
Rdq0 dq0_near 0 40
Rdq1 dq1_near 0 40
Rdq2 dq2_near 0 40
Xchannel dq0_near dq1_near dq2_near dqs_t_near dqs_c_near dq0_far dq1_far dq2_far dqs_t dqs_c 0 channel
Xpad_dq0 dq0_far dq0_in vdd 0 pad_rx
Xpad_dq1 dq1_far dq1_in vdd 0 pad_rx
Xpad_dq2 dq2_far dq2_in vdd 0 pad_rx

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

* Strobe path, the gate opening and the receiver's idle leg released 1.8 ns after the static low starts, where
* the lane's trained gate opens
Vidle idle 0 pwl(0 {vdd} 2.3n {vdd} 2.35n 0)
Venable enable 0 pwl(0 0 2.3n 0 2.35n {vdd})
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

* Run 4.6 ns past the last falling driver edge, which reaches outn about 3.6 ns later at ss
tran 10p 17n 0 10p
set wr_singlescale
set wr_vecnames
wrdata model_path.dat v(dqs_t_source) v(dqs_c_source) v(dqs_t) v(dqs_c) v(xstrobe.strobe_rx) v(xstrobe.strobe_gated) v(xstrobe.strobe_shifted) v(spine) v(xdq.strobe_late) v(xdq.clkr) v(xdq.clkf)
.endc
.end
