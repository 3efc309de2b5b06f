* Deskew line delay at each code for the model
.include $ROOT/spice/deskew_line.sp
.include model_codes.inc

* Supply
Vdd vdd 0 {vdd}

* Bias at the master's lock code, then at the codes either side of it
Vcode5 code5 0 {lock5*vdd}
Vcode4 code4 0 {lock4*vdd}
Vcode3 code3 0 {lock3*vdd}
Vcode2 code2 0 {lock2*vdd}
Vcode1 code1 0 {lock1*vdd}
Vcode0 code0 0 {lock0*vdd}
Xdac code5 code4 code3 code2 code1 code0 vbn vbp vdd 0 control_dac

* Spine clock, 800 MHz through 50 ohm with 50 ps edges
Vspine spine_source 0 pulse(0 {vdd} 100p 50p 50p 575p 1.25n)
Rspine spine_source in 50

* Deskew code pins, set by the sweep
Vdeskew4 deskew4 0 0
Vdeskew3 deskew3 0 0
Vdeskew2 deskew2 0 0
Vdeskew1 deskew1 0 0
Vdeskew0 deskew0 0 0
Xdeskew in deskew4 deskew3 deskew2 deskew1 deskew0 out vbn vbp vdd 0 deskew_line

* Load the output with a clock_driver input and its wire
Cload out 0 10f

* Carry the side codes into the control section
Vbelow below 0 {below}
Vabove above 0 {above}
Rbelow below 0 1k
Rabove above 0 1k

* Use the KLU solver, which runs these decks many times faster than the default one
.option klu

.control
set num_threads=1

* Read the supply and the side codes
op
let supply = v(vdd)
let below = v(below)
let above = v(above)
set supply_value = "$&supply"
set below_value = "$&below"
set above_value = "$&above"
setplot const
let supply = $supply_value
compose side_codes values $below_value $above_value
let half = supply/2
destroy all
let code = 0

* Sweep every code, pairing the second rising edges of the input and the output
* Pair the first falling edges too, which fit the same run.
while code < 32
  setplot const
  let level4 = supply*(floor(code/16) - 2*floor(code/32))
  let level3 = supply*(floor(code/8) - 2*floor(code/16))
  let level2 = supply*(floor(code/4) - 2*floor(code/8))
  let level1 = supply*(floor(code/2) - 2*floor(code/4))
  let level0 = supply*(code - 2*floor(code/2))
  alter vdeskew4 dc = $&level4
  alter vdeskew3 dc = $&level3
  alter vdeskew2 dc = $&level2
  alter vdeskew1 dc = $&level1
  alter vdeskew0 dc = $&level0
  tran 5p 3.4n 0 20p
  let edge_in = -1
  let edge_out = -1
  let delay_ps = -1
  let fall_in = -1
  let fall_out = -1
  let fall_ps = -1
  meas tran edge_in when v(in)=$&const.half rise=2
  meas tran edge_out when v(out)=$&const.half rise=2
  meas tran fall_in when v(in)=$&const.half fall=1
  meas tran fall_out when v(out)=$&const.half fall=1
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
  echo "deskew_delay_ps_$code_value = $delay_value"
  echo "deskew_fall_ps_$code_value = $fall_value"
  let code = code + 1
end

* Repeat three codes on the bias of each side code, to fit how the table scales with the master's delay
* Each is printed under side x 32 + code.
compose sampled values 0 16 31
let side = 0
while side < 2
  setplot const
  let side_code = side_codes[side]
  let bias5 = supply*(floor(side_code/32) - 2*floor(side_code/64))
  let bias4 = supply*(floor(side_code/16) - 2*floor(side_code/32))
  let bias3 = supply*(floor(side_code/8) - 2*floor(side_code/16))
  let bias2 = supply*(floor(side_code/4) - 2*floor(side_code/8))
  let bias1 = supply*(floor(side_code/2) - 2*floor(side_code/4))
  let bias0 = supply*(side_code - 2*floor(side_code/2))
  alter vcode5 dc = $&bias5
  alter vcode4 dc = $&bias4
  alter vcode3 dc = $&bias3
  alter vcode2 dc = $&bias2
  alter vcode1 dc = $&bias1
  alter vcode0 dc = $&bias0
  let index = 0
  while index < 3
    setplot const
    let code = sampled[index]
    let level4 = supply*(floor(code/16) - 2*floor(code/32))
    let level3 = supply*(floor(code/8) - 2*floor(code/16))
    let level2 = supply*(floor(code/4) - 2*floor(code/8))
    let level1 = supply*(floor(code/2) - 2*floor(code/4))
    let level0 = supply*(code - 2*floor(code/2))
    alter vdeskew4 dc = $&level4
    alter vdeskew3 dc = $&level3
    alter vdeskew2 dc = $&level2
    alter vdeskew1 dc = $&level1
    alter vdeskew0 dc = $&level0
    tran 5p 3.4n 0 20p
    let edge_in = -1
    let edge_out = -1
    let delay_ps = -1
    let fall_in = -1
    let fall_out = -1
    let fall_ps = -1
    meas tran edge_in when v(in)=$&const.half rise=2
    meas tran edge_out when v(out)=$&const.half rise=2
    meas tran fall_in when v(in)=$&const.half fall=1
    meas tran fall_out when v(out)=$&const.half fall=1
    if edge_out > edge_in
      let delay_ps = 1e12*(edge_out - edge_in)
    end
    if fall_out > fall_in
      let fall_ps = 1e12*(fall_out - fall_in)
    end
    set delay_value = "$&delay_ps"
    set fall_value = "$&fall_ps"
    let key = const.side*32 + const.code
    set key_value = "$&key"
    setplot const
    destroy all
    echo "deskew_side_delay_ps_$key_value = $delay_value"
    echo "deskew_side_fall_ps_$key_value = $fall_value"
    let index = index + 1
  end
  let side = side + 1
end
.endc
.end
