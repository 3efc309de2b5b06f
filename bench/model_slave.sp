* Slave line tap delays for the model
.include $ROOT/spice/slave_line.sp
.include model_codes.inc

* Supply
Vdd vdd 0 {vdd}

* Bias at the master's lock code
Vcode5 code5 0 {lock5*vdd}
Vcode4 code4 0 {lock4*vdd}
Vcode3 code3 0 {lock3*vdd}
Vcode2 code2 0 {lock2*vdd}
Vcode1 code1 0 {lock1*vdd}
Vcode0 code0 0 {lock0*vdd}
Xdac code5 code4 code3 code2 code1 code0 vbn vbp vdd 0 control_dac

* Gated strobe, 800 MHz through 50 ohm with 50 ps edges
Vstrobe strobe_source 0 pulse(0 {vdd} 100p 50p 50p 575p 1.25n)
Rstrobe strobe_source in 50

* Tap code pins, set by the sweep
Vtap2 tap2 0 0
Vtap1 tap1 0 0
Vtap0 tap0 0 0
Xslave in tap2 tap1 tap0 out vbn vbp vdd 0 slave_line

* Load the output with the spine's first inverter and its wire
XMspine_p spine_first out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMspine_n spine_first out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwire_out out 0 5f

* Use the KLU solver, which runs these decks many times faster than the default one
.option klu

.control
set num_threads=1

* Read the supply
op
let supply = v(vdd)
set supply_value = "$&supply"
setplot const
let supply = $supply_value
let half = supply/2
destroy all
let code = 0

* Sweep the eight taps, pairing the reference's second rising edge with the output's second matching edge
* An output that rests high inverts, so its second falling edge answers the input's second rising edge.
* Pair the input's first falling edge with the output's first matching edge, which fits the same run.
while code < 8
  setplot const
  let level2 = supply*(floor(code/4) - 2*floor(code/8))
  let level1 = supply*(floor(code/2) - 2*floor(code/4))
  let level0 = supply*(code - 2*floor(code/2))
  alter vtap2 dc = $&level2
  alter vtap1 dc = $&level1
  alter vtap0 dc = $&level0
  tran 5p 4.2n 0 20p
  let edge_in = -1
  let edge_out = -1
  let delay_ps = -1
  let fall_in = -1
  let fall_out = -1
  let fall_ps = -1
  meas tran edge_in when v(in)=$&const.half rise=2
  meas tran fall_in when v(in)=$&const.half fall=1
  if v(out)[0] < const.half
    meas tran edge_out when v(out)=$&const.half rise=2
    meas tran fall_out when v(out)=$&const.half fall=1
  else
    meas tran edge_out when v(out)=$&const.half fall=2
    meas tran fall_out when v(out)=$&const.half rise=1
  end
  if edge_out > edge_in
    let delay_ps = 1e12*(edge_out - edge_in)
  end
  if fall_out > fall_in
    let fall_ps = 1e12*(fall_out - fall_in)
  end
  set delay_value = "$&delay_ps"
  set fall_value = "$&fall_ps"
  set code_value = "$&const.code"
  setplot const
  destroy all
  echo "slave_tap_ps_$code_value = $delay_value"
  echo "slave_fall_ps_$code_value = $fall_value"
  let code = code + 1
end
.endc
.end
