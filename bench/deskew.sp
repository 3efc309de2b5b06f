* Deskew line bench
.include $ROOT/spice/master_line.sp
.include $ROOT/spice/deskew_line.sp
* The deck finds the code at which the master line locks to one period at this corner,
* then sweeps the deskew line over its 32 codes on that bias, one short run a code.
* A code is usable when it and every lower code pass every pulse, and the figures cover the usable codes.

* Set the supply and the master code
.param master5=0 master4=0 master3=0 master2=0 master1=0 master0=0
Vdd vdd 0 {vdd}
Vmaster5 master_code5 0 {master5*vdd}
Vmaster4 master_code4 0 {master4*vdd}
Vmaster3 master_code3 0 {master3*vdd}
Vmaster2 master_code2 0 {master2*vdd}
Vmaster1 master_code1 0 {master1*vdd}
Vmaster0 master_code0 0 {master0*vdd}

* Bias the master and the deskew lines from one DAC
Xdac master_code5 master_code4 master_code3 master_code2 master_code1 master_code0 vbn vbp vdd 0 control_dac

* Drive the master line from an 800 MHz reference
Vref ref_source 0 pulse(0 {vdd} 0.2n 50p 50p 575p 1.25n)
Rref ref_source ref 50
Xmaster ref master_out vbn vbp vdd 0 master_line

* Load the master's output with the detector's clock buffer, as in the DLL
Xmaster_load master_out master_load vdd 0 clock_buffer

* Set the deskew code
.param deskew4=0 deskew3=0 deskew2=0 deskew1=0 deskew0=0
Vdeskew4 deskew_code4 0 {deskew4*vdd}
Vdeskew3 deskew_code3 0 {deskew3*vdd}
Vdeskew2 deskew_code2 0 {deskew2*vdd}
Vdeskew1 deskew_code1 0 {deskew1*vdd}
Vdeskew0 deskew_code0 0 {deskew0*vdd}

* Drive one deskew line with a 50 % clock, 625 ps high at half supply
Vin in_source 0 pulse(0 {vdd} 0.2n 50p 50p 575p 1.25n)
Rin in_source in 50
Xdeskew in deskew_code4 deskew_code3 deskew_code2 deskew_code1 deskew_code0 out vbn vbp vdd 0 deskew_line

* Drive a second line with a 45/55 strobe, 562.5 ps high at half supply, after 2T of static low
* Bias it from its own DAC at the same code, so that its stages stop toggling without moving the first line's bias.
Xdac_narrow master_code5 master_code4 master_code3 master_code2 master_code1 master_code0 vbn_narrow vbp_narrow vdd 0 control_dac
Vnarrow narrow_source 0 pulse(0 {vdd} 2.7n 50p 50p 512.5p 1.25n)
Rnarrow narrow_source narrow_in 50
Xnarrow narrow_in deskew_code4 deskew_code3 deskew_code2 deskew_code1 deskew_code0 narrow_out vbn_narrow vbp_narrow vdd 0 deskew_line

* Load each output with a clock_driver input and its wire, about 10 fF
Cload out 0 10f
Cnarrow narrow_out 0 10f

.control
set num_threads=1
let period = 1.25e-9

* Keep the results in the const plot, which every run can see
let lock_code = 0
let lock_delay = 0
let delays = vector(32)
let duty_errors = vector(32)
let narrow_highs = vector(32)
let narrow_first_highs = vector(32)
let dead = vector(32)*0

* Search the DAC code whose master delay is nearest one period
* The delay falls with the code, so hi is the lowest code known at or below one period.
* The line starts from its operating point, so its fourth rising edge answers the reference's fourth.
let lo = -1
let hi = 64
let delay_lo = 1
let delay_hi = 0
while hi - lo gt 1
  let code = floor((lo + hi)/2)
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
  tran 2p 6.5n 0 10p
  let threshold = v(vdd)[0]/2

  * Count the line's rising edges, since a starved line may drop pulses at low codes
  let line = v(master_out)
  let points = length(line)
  let high = line gt threshold
  let rises = mean(high[1,points-1] * (1 - high[0,points-2])) * (points - 1)
  if rises ge 4
    meas tran master_delay trig v(ref) val=$&threshold rise=4 targ v(master_out) val=$&threshold rise=4
    let delay = master_delay
  else
    let delay = 1
  end
  echo searching: code $&code delay $&delay
  if delay gt period
    let lo = code
    let delay_lo = delay
  else
    let hi = code
    let delay_hi = delay
  end
end

* Take the nearer of the two codes around one period
if lo lt 0
  let lock_code = hi
  let lock_delay = delay_hi
else
  if hi gt 63
    let lock_code = lo
    let lock_delay = delay_lo
  else
    if (delay_lo - period) lt (period - delay_hi)
      let lock_code = lo
      let lock_delay = delay_lo
    else
      let lock_code = hi
      let lock_delay = delay_hi
    end
  end
end
let code = lock_code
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

* Sweep the deskew line over its codes at the lock bias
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

  * Measure the strobe's first pulse after static low, and its third pulse
  * A pulse counts only if its output rises within a quarter period of the 50 % clock's delay,
  * so that a later pulse is never taken for a lost one.
  let first_high = 0
  let third_high = 0
  if out_alive and narrow_alive
    meas tran narrow_in_first when v(narrow_in)=$thresholdv rise=1
    meas tran narrow_in_third when v(narrow_in)=$thresholdv rise=3
    let window_first = narrow_in_first + delays[code] - period/4
    let window_third = narrow_in_third + delays[code] - period/4
    meas tran narrow_first_rise when v(narrow_out)=$thresholdv rise=1 td=$&window_first
    meas tran narrow_first_fall when v(narrow_out)=$thresholdv fall=1 td=$&narrow_first_rise
    meas tran narrow_third_rise when v(narrow_out)=$thresholdv rise=1 td=$&window_third
    meas tran narrow_third_fall when v(narrow_out)=$thresholdv fall=1 td=$&narrow_third_rise
    if narrow_first_rise lt (window_first + period/2)
      let first_high = narrow_first_fall - narrow_first_rise
    end
    if narrow_third_rise lt (window_third + period/2)
      let third_high = narrow_third_fall - narrow_third_rise
    end
  end
  let narrow_first_highs[code] = first_high
  let narrow_highs[code] = third_high
  let delay_ps = delays[code]*1e12
  let duty_ps = duty_errors[code]*1e12
  let first_ps = first_high*1e12
  let third_ps = third_high*1e12
  echo sweeping: code $&code delay_ps $&delay_ps duty_error_ps $&duty_ps first_high_ps $&first_ps third_high_ps $&third_ps
  let code = code + 1
end

* Count the usable codes, from code 0 up to the first code that drops a pulse
let usable = 0
let counting = 1
let code = 0
while code lt 32
  if counting and (dead[code] eq 0) and (narrow_first_highs[code] gt 0) and (narrow_highs[code] gt 0)
    let usable = usable + 1
  else
    let counting = 0
  end
  let code = code + 1
end

* Report the figures over the usable codes, or none if fewer than two
if usable lt 2
  echo "error: the deskew line passes every pulse at only $&usable codes"
else
  let top = usable - 1
  let steps = delays[1,top] - delays[0,top-1]
  let lock_delay_ps = lock_delay*1e12
  let usable_codes = usable
  let range_ps = (delays[top] - delays[0])*1e12
  let max_step_ps = vecmax(steps)*1e12
  let min_step_ps = vecmin(steps)*1e12
  let delay0_ps = delays[0]*1e12
  let duty_error_max_ps = vecmax(abs(duty_errors[0,top]))*1e12
  let narrow_first_min_ps = vecmin(narrow_first_highs[0,top])*1e12
  let narrow_third_min_ps = vecmin(narrow_highs[0,top])*1e12
  let narrow_high_min_ps = narrow_first_min_ps
  if narrow_third_min_ps lt narrow_first_min_ps
    let narrow_high_min_ps = narrow_third_min_ps
  end
  echo "lock_code = $&lock_code"
  echo "lock_delay_ps = $&lock_delay_ps"
  echo "usable_codes = $&usable_codes"
  echo "range_ps = $&range_ps"
  echo "max_step_ps = $&max_step_ps"
  echo "min_step_ps = $&min_step_ps"
  echo "delay0_ps = $&delay0_ps"
  echo "duty_error_max_ps = $&duty_error_max_ps"
  echo "narrow_first_min_ps = $&narrow_first_min_ps"
  echo "narrow_third_min_ps = $&narrow_third_min_ps"
  echo "narrow_high_min_ps = $&narrow_high_min_ps"
end
.endc

.end
