* Deskew line bench
.include $ROOT/spice/master_line.sp
.include $ROOT/spice/phase_detector.sp
.include $ROOT/spice/master_dll.sp
.include $ROOT/spice/slave_bias.sp
.include $ROOT/spice/deskew_line.sp
* The deck finds the code at which the master's detector flips to early at this corner, which is where the loop
* locks, then sweeps the deskew line over its 32 codes on a slave bias at that code, one short run a code.
* A code is usable when it and every lower code pass every pulse, and the first strobe pulse after static low
* leaves the line within 10 ps of the steady delay on both edges. The figures cover the usable codes.

* Set the supply and the master code
.param master5=0 master4=0 master3=0 master2=0 master1=0 master0=0
Vdd vdd 0 {vdd}
Vmaster5 master_code5 0 {master5*vdd}
Vmaster4 master_code4 0 {master4*vdd}
Vmaster3 master_code3 0 {master3*vdd}
Vmaster2 master_code2 0 {master2*vdd}
Vmaster1 master_code1 0 {master1*vdd}
Vmaster0 master_code0 0 {master0*vdd}

* Lock the master to an 800 MHz reference through 50 ohm, as in the lane
* The reference stops while the deskew line is swept, where the master plays no part.
.param reference_on=1
Vref ref_source 0 pulse(0 {vdd*reference_on} 0.2n 50p 50p 575p 1.25n)
Rref ref_source ref 50
Xdll ref master_code5 master_code4 master_code3 master_code2 master_code1 master_code0 early decided
+ master_vbn master_vbp vdd 0 master_dll
Cearly early 0 5f
Cdecided decided 0 5f

* Set the deskew code
.param deskew4=0 deskew3=0 deskew2=0 deskew1=0 deskew0=0
Vdeskew4 deskew_code4 0 {deskew4*vdd}
Vdeskew3 deskew_code3 0 {deskew3*vdd}
Vdeskew2 deskew_code2 0 {deskew2*vdd}
Vdeskew1 deskew_code1 0 {deskew1*vdd}
Vdeskew0 deskew_code0 0 {deskew0*vdd}

* Bias the deskew line from the slave bias, at the master's code
* The slave line and the other seven deskew lines load the bias as in the byte, held static:
* 8 unit stages of the slave and 7 lines of eight scale-4 stages, 232 units in eight parts within the models' width.
Xbias master_code5 master_code4 master_code3 master_code2 master_code1 master_code0 vbn vbp vdd 0 slave_bias
Xbias_load 0 bias_load vbn vbp vdd 0 delay_stage scale=29 m=8

* Drive one deskew line with a 50 % clock, 625 ps high at half supply
Vin in_source 0 pulse(0 {vdd} 0.2n 50p 50p 575p 1.25n)
Rin in_source in 50
Xdeskew in deskew_code4 deskew_code3 deskew_code2 deskew_code1 deskew_code0 out vbn vbp vdd 0 deskew_line

* Drive a second line with a 45/55 strobe, 562.5 ps high at half supply, after 2T of static low
* Bias it from a slave bias of its own at the same code and load, so that its stages stop toggling without moving
* the first line's bias.
Xbias_narrow master_code5 master_code4 master_code3 master_code2 master_code1 master_code0 vbn_narrow vbp_narrow
+ vdd 0 slave_bias
Xbias_narrow_load 0 bias_narrow_load vbn_narrow vbp_narrow vdd 0 delay_stage scale=29 m=8
Vnarrow narrow_source 0 pulse(0 {vdd} 2.7n 50p 50p 512.5p 1.25n)
Rnarrow narrow_source narrow_in 50
Xnarrow narrow_in deskew_code4 deskew_code3 deskew_code2 deskew_code1 deskew_code0 narrow_out vbn_narrow vbp_narrow
+ vdd 0 deskew_line

* Load each output with a clock_driver input and its wire, about 10 fF
Cload out 0 10f
Cnarrow narrow_out 0 10f

* Use the KLU solver, because the default one stops at the first time point with master_dll's detector side
.option klu

.control
set num_threads=1
let period = 1.25e-9
let edge_limit = 10e-12

* Keep the results in the const plot, which every run can see
let bias_code = 0
let searched = 0
let delays = vector(32)
let duty_errors = vector(32)
let narrow_highs = vector(32)
let narrow_first_highs = vector(32)
let rise_errors = vector(32)
let fall_errors = vector(32)
let dead = vector(32)*0

* Bisect the code where the detector flips, between code 0 (taken as late) and code 63 (taken as early)
* The decision read is the last before the run ends, 6.7 ns after the start, because with the replica stage
* the decisions of the first three periods can still read early on a slow code (code 7 at tt, which reads late
* from 5.4 ns on, against the flip at code 15). A code at which the buffered line output no longer swings
* across the rails in the last period gives no decision and counts as late, as the loop reads a silent detector.
let code_late = 0
let code_early = 63
while code_early - code_late gt 1
  let code = floor((code_late + code_early)/2)
  let bit5 = floor(code/32)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alterparam master5 = $&bit5
  alterparam master4 = $&bit4
  alterparam master3 = $&bit3
  alterparam master2 = $&bit2
  alterparam master1 = $&bit1
  alterparam master0 = $&bit0
  reset
  tran 5p 6.7n 0 20p
  let supply = v(vdd)[0]
  meas tran fb_top max v(xdll.xdetector_side.line_buffered) from=5.45n to=6.7n
  meas tran fb_bottom min v(xdll.xdetector_side.line_buffered) from=5.45n to=6.7n
  let decision = v(early)[length(v(early)) - 1]
  let toggling = (fb_top gt 0.75*supply) and (fb_bottom lt 0.25*supply)
  let found_early = toggling and (decision gt supply/2)
  echo searching: code $&code early $&found_early
  if found_early
    let code_early = code
  else
    let code_late = code
  end
end
let searched = (code_early lt 63) and (code_late gt 0)
if searched eq 0
  echo "error: the detector's code search ended on code 0 or code 63"
end

* Hold the flip code on the master and on both slave biases
let bias_code = code_early
let code = bias_code
let bit5 = floor(code/32)
let bit4 = floor(code/16) - 2*floor(code/32)
let bit3 = floor(code/8) - 2*floor(code/16)
let bit2 = floor(code/4) - 2*floor(code/8)
let bit1 = floor(code/2) - 2*floor(code/4)
let bit0 = code - 2*floor(code/2)
alterparam master5 = $&bit5
alterparam master4 = $&bit4
alterparam master3 = $&bit3
alterparam master2 = $&bit2
alterparam master1 = $&bit1
alterparam master0 = $&bit0
alterparam reference_on = 0

* Sweep the deskew line over its codes at that bias
* Each run measures the 50 % clock's fourth pulse, and the 45/55 strobe's first and third pulses.
let code = 0
while code lt 32
  let bit4 = floor(code/16)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alterparam deskew4 = $&bit4
  alterparam deskew3 = $&bit3
  alterparam deskew2 = $&bit2
  alterparam deskew1 = $&bit1
  alterparam deskew0 = $&bit0
  reset
  tran 2p 7.6n 0 10p
  let threshold = v(vdd)[0]/2
  set thresholdv = "$&threshold"

  * Check that both outputs swing across half supply
  meas tran out_top max v(out) from=5n to=7.6n
  meas tran out_bottom min v(out) from=5n to=7.6n
  meas tran narrow_top max v(narrow_out) from=2.7n to=7.6n
  meas tran narrow_bottom min v(narrow_out) from=2.7n to=7.6n
  let out_alive = (out_top gt threshold) and (out_bottom lt threshold)
  let narrow_alive = (narrow_top gt threshold) and (narrow_bottom lt threshold)

  * Measure the delay and the high time of the 50 % clock's fourth pulse
  if out_alive
    meas tran in_rise when v(in)=$thresholdv rise=4
    meas tran in_fall when v(in)=$thresholdv fall=4
    meas tran out_rise when v(out)=$thresholdv rise=4
    meas tran out_fall when v(out)=$thresholdv fall=1 td=$&out_rise
    let delays[code] = out_rise - in_rise
    let duty_errors[code] = (out_fall - out_rise) - (in_fall - in_rise)
  else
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
    meas tran narrow_first_rise when v(narrow_out)=$thresholdv rise=1 td=$&window_first
    meas tran narrow_first_fall when v(narrow_out)=$thresholdv fall=1 td=$&narrow_first_rise
    meas tran narrow_third_rise when v(narrow_out)=$thresholdv rise=1 td=$&window_third
    meas tran narrow_third_fall when v(narrow_out)=$thresholdv fall=1 td=$&narrow_third_rise
    let first_found = narrow_first_rise lt (window_first + period/2)
    let third_found = narrow_third_rise lt (window_third + period/2)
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
if searched
  echo "bias_code = $&bias_code"
end
if usable lt 2
  echo "error: the deskew line passes every pulse on time at only $&usable codes"
end
if searched and (usable ge 2)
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
