* Deskew line bench
.include $ROOT/spice/slave_bias.sp
.include $ROOT/spice/deskew_line.sp
* The deck sweeps the deskew line over its 32 codes on a slave bias at the code where the master's detector flips,
* which the lock search finds first and gives as bias_code, one short run a code. Each run alters the code sources
* and keeps the parsed circuit, because a reset parses the whole deck again. A code is usable when it and every
* lower code pass every pulse, and the first strobe pulse after static low leaves the line within 10 ps of the
* steady delay on both edges. The figures cover the usable codes.

* Set the supply and the master code at the flip
Vdd vdd 0 {vdd}
Vmaster5 master_code5 0 {vdd*floor(bias_code/32)}
Vmaster4 master_code4 0 {vdd*(floor(bias_code/16) - 2*floor(bias_code/32))}
Vmaster3 master_code3 0 {vdd*(floor(bias_code/8) - 2*floor(bias_code/16))}
Vmaster2 master_code2 0 {vdd*(floor(bias_code/4) - 2*floor(bias_code/8))}
Vmaster1 master_code1 0 {vdd*(floor(bias_code/2) - 2*floor(bias_code/4))}
Vmaster0 master_code0 0 {vdd*(bias_code - 2*floor(bias_code/2))}

* Set the deskew code, which each run alters
Vdeskew4 deskew_code4 0 dc 0
Vdeskew3 deskew_code3 0 dc 0
Vdeskew2 deskew_code2 0 dc 0
Vdeskew1 deskew_code1 0 dc 0
Vdeskew0 deskew_code0 0 dc 0

* Bias the deskew line from the slave bias, at the master's code
* The slave line and the other seven deskew lines load the bias as in the byte, held static:
* 8 unit stages of the slave and 7 lines of eight scale-4 stages, 232 units in eight parts within the models' width.
Xbias master_code5 master_code4 master_code3 master_code2 master_code1 master_code0 vbn vbp vdd 0 slave_bias
Xbias_load 0 bias_load vbn vbp vdd 0 delay_stage scale=29 m=8

* Drive one deskew line with a 50 % clock, 625 ps high at half supply
Vin in_source 0 pulse(0 {vdd} 0.2n 50p 50p 575p 1.25n)
Rin in_source in 50
Xdeskew in deskew_code4 deskew_code3 deskew_code2 deskew_code1 deskew_code0 out vbn vbp vdd 0 deskew_line

* Drive a second line with a 45/55 strobe, 562.5 ps high at half supply, from static low
* Bias it from a slave bias of its own at the same code and load, so that its stages stop toggling without moving
* the first line's bias. Each run starts from the operating point, the line at rest with the strobe low, which is
* where 2T of static low leaves every node, so the first pulse comes 0.2 ns after the start, with the clock's.
Xbias_narrow master_code5 master_code4 master_code3 master_code2 master_code1 master_code0 vbn_narrow vbp_narrow
+ vdd 0 slave_bias
Xbias_narrow_load 0 bias_narrow_load vbn_narrow vbp_narrow vdd 0 delay_stage scale=29 m=8
Vnarrow narrow_source 0 pulse(0 {vdd} 0.2n 50p 50p 512.5p 1.25n)
Rnarrow narrow_source narrow_in 50
Xnarrow narrow_in deskew_code4 deskew_code3 deskew_code2 deskew_code1 deskew_code0 narrow_out vbn_narrow vbp_narrow
+ vdd 0 deskew_line

* Load each output with a clock_driver input and its wire, about 10 fF
Cload out 0 10f
Cnarrow narrow_out 0 10f

* Keep only the vectors that the figures read
.save v(vdd) v(in) v(out) v(narrow_in) v(narrow_out)

* Use the KLU solver
.option klu

.control
set num_threads=1
let period = 1.25e-9
let edge_limit = 10e-12
let no_crossing = 1
let supply = @vdd[dc]
let threshold = supply/2
set thresholdv = "$&threshold"
let stop_time = 6.2e-9

* Keep the results in the const plot
let delays = vector(32)
let duty_errors = vector(32)
let narrow_highs = vector(32)
let narrow_first_highs = vector(32)
let rise_errors = vector(32)
let fall_errors = vector(32)
let dead = vector(32)*0

* Sweep the line over its codes at that bias
* Each run takes the 50 % clock to its fourth pulse and the strobe to its third.
let code = 0
while code lt 32
  let bit4 = floor(code/16)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  let level4 = bit4*supply
  let level3 = bit3*supply
  let level2 = bit2*supply
  let level1 = bit1*supply
  let level0 = bit0*supply
  alter vdeskew4 dc = $&level4
  alter vdeskew3 dc = $&level3
  alter vdeskew2 dc = $&level2
  alter vdeskew1 dc = $&level1
  alter vdeskew0 dc = $&level0
  tran 2p 6.2n 0 10p

  * Check that both outputs swing across half supply in the last two periods
  * A failed measure keeps the value it had before, so each measure starts from a value that fails its check,
  * a time that no crossing can have or a level that no swing reaches.
  let out_top = 0
  let out_bottom = supply
  let narrow_top = 0
  let narrow_bottom = supply
  meas tran out_top max v(out) from=3.7n to=6.2n
  meas tran out_bottom min v(out) from=3.7n to=6.2n
  meas tran narrow_top max v(narrow_out) from=0.2n to=6.2n
  meas tran narrow_bottom min v(narrow_out) from=0.2n to=6.2n
  let out_alive = (out_top gt threshold) and (out_bottom lt threshold)
  let narrow_alive = (narrow_top gt threshold) and (narrow_bottom lt threshold)

  * Measure the delay and the high time of the 50 % clock's fourth pulse
  let in_rise = no_crossing
  let in_fall = no_crossing
  let out_rise = no_crossing
  let out_fall = no_crossing
  if out_alive
    meas tran in_rise when v(in)=$thresholdv rise=4
    meas tran in_fall when v(in)=$thresholdv fall=4
    meas tran out_rise when v(out)=$thresholdv rise=4
    meas tran out_fall when v(out)=$thresholdv fall=1 td=$&out_rise
  end
  if out_alive and (out_fall lt stop_time)
    let delays[code] = out_rise - in_rise
    let duty_errors[code] = (out_fall - out_rise) - (in_fall - in_rise)
  else
    let out_alive = 0
    let dead[code] = 1
  end

  * Measure the strobe's first pulse after static low against its third, on both edges
  * A pulse counts only if its output rises within a quarter period of the 50 % clock's delay,
  * so that a later pulse is never taken for a lost one.
  let first_high = 0
  let third_high = 0
  let rise_error = 1
  let fall_error = 1
  if out_alive and narrow_alive
    meas tran narrow_in_first when v(narrow_in)=$thresholdv rise=1
    meas tran narrow_in_first_fall when v(narrow_in)=$thresholdv fall=1
    meas tran narrow_in_third when v(narrow_in)=$thresholdv rise=3
    meas tran narrow_in_third_fall when v(narrow_in)=$thresholdv fall=3
    let window_first = narrow_in_first + delays[code] - period/4
    let window_third = narrow_in_third + delays[code] - period/4
    let narrow_first_rise = no_crossing
    let narrow_first_fall = no_crossing
    let narrow_third_rise = no_crossing
    let narrow_third_fall = no_crossing
    meas tran narrow_first_rise when v(narrow_out)=$thresholdv rise=1 td=$&window_first
    meas tran narrow_first_fall when v(narrow_out)=$thresholdv fall=1 td=$&narrow_first_rise
    meas tran narrow_third_rise when v(narrow_out)=$thresholdv rise=1 td=$&window_third
    meas tran narrow_third_fall when v(narrow_out)=$thresholdv fall=1 td=$&narrow_third_rise
    let first_found = (narrow_first_rise lt (window_first + period/2)) and (narrow_first_fall lt stop_time)
    let third_found = (narrow_third_rise lt (window_third + period/2)) and (narrow_third_fall lt stop_time)
    if first_found
      let first_high = narrow_first_fall - narrow_first_rise
    end
    if third_found
      let third_high = narrow_third_fall - narrow_third_rise
    end
    if first_found and third_found
      let rise_error = (narrow_first_rise - narrow_in_first) - (narrow_third_rise - narrow_in_third)
      let fall_error = (narrow_first_fall - narrow_in_first_fall) - (narrow_third_fall - narrow_in_third_fall)
    end
  end
  let narrow_first_highs[code] = first_high
  let narrow_highs[code] = third_high
  let rise_errors[code] = rise_error
  let fall_errors[code] = fall_error
  let delay_ps = delays[code]*1e12
  let duty_ps = duty_errors[code]*1e12
  let first_ps = first_high*1e12
  let third_ps = third_high*1e12
  let rise_error_ps = rise_error*1e12
  let fall_error_ps = fall_error*1e12
  echo sweeping: code $&code delay_ps $&delay_ps duty_error_ps $&duty_ps first_high_ps $&first_ps third_high_ps $&third_ps first_rise_error_ps $&rise_error_ps first_fall_error_ps $&fall_error_ps
  let code = code + 1
end

* Count the usable codes, from code 0 up to the first code that drops a pulse or moves a first edge too far
let usable = 0
let counting = 1
let code = 0
while code lt 32
  let passes = (dead[code] eq 0) and (narrow_first_highs[code] gt 0) and (narrow_highs[code] gt 0)
  let on_time = (abs(rise_errors[code]) le edge_limit) and (abs(fall_errors[code]) le edge_limit)
  if counting and passes and on_time
    let usable = usable + 1
  else
    let counting = 0
  end
  let code = code + 1
end

* Report the figures over the usable codes, or none if fewer than two
if usable lt 2
  echo "error: the deskew line passes every pulse on time at only $&usable codes"
else
  let top = usable - 1
  let steps = delays[1,top] - delays[0,top-1]
  let usable_codes = usable
  let range_ps = (delays[top] - delays[0])*1e12
  let max_step_ps = vecmax(steps)*1e12
  let min_step_ps = vecmin(steps)*1e12
  let delay0_ps = delays[0]*1e12
  let duty_error_max_ps = vecmax(abs(duty_errors[0,top]))*1e12
  let first_rise_error_max_ps = vecmax(abs(rise_errors[0,top]))*1e12
  let first_fall_error_max_ps = vecmax(abs(fall_errors[0,top]))*1e12
  let narrow_first_min_ps = vecmin(narrow_first_highs[0,top])*1e12
  let narrow_third_min_ps = vecmin(narrow_highs[0,top])*1e12
  let narrow_high_min_ps = narrow_first_min_ps
  if narrow_third_min_ps lt narrow_first_min_ps
    let narrow_high_min_ps = narrow_third_min_ps
  end
  echo "usable_codes = $&usable_codes"
  echo "range_ps = $&range_ps"
  echo "max_step_ps = $&max_step_ps"
  echo "min_step_ps = $&min_step_ps"
  echo "delay0_ps = $&delay0_ps"
  echo "duty_error_max_ps = $&duty_error_max_ps"
  echo "first_rise_error_max_ps = $&first_rise_error_max_ps"
  echo "first_fall_error_max_ps = $&first_fall_error_max_ps"
  echo "narrow_first_min_ps = $&narrow_first_min_ps"
  echo "narrow_third_min_ps = $&narrow_third_min_ps"
  echo "narrow_high_min_ps = $&narrow_high_min_ps"
end
.endc

.end
