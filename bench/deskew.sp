* Deskew line bench
* The deck finds the code at which the master line locks to one period at this corner,
* then sweeps the deskew line over its 32 codes on that bias.

* Set the supply and the code inputs
.param master5=0 master4=0 master3=0 master2=0 master1=0 master0=0
.param deskew4=0 deskew3=0 deskew2=0 deskew1=0 deskew0=0
Vdd vdd 0 {vdd}
Vmaster5 master_code5 0 {master5*vdd}
Vmaster4 master_code4 0 {master4*vdd}
Vmaster3 master_code3 0 {master3*vdd}
Vmaster2 master_code2 0 {master2*vdd}
Vmaster1 master_code1 0 {master1*vdd}
Vmaster0 master_code0 0 {master0*vdd}
Vdeskew4 deskew_code4 0 {deskew4*vdd}
Vdeskew3 deskew_code3 0 {deskew3*vdd}
Vdeskew2 deskew_code2 0 {deskew2*vdd}
Vdeskew1 deskew_code1 0 {deskew1*vdd}
Vdeskew0 deskew_code0 0 {deskew0*vdd}

* Bias the master and the deskew line from one DAC
Xdac master_code5 master_code4 master_code3 master_code2 master_code1 master_code0 vbn vbp vdd 0 control_dac

* Drive the master line from an 800 MHz reference
Vref ref_source 0 pulse(0 {vdd} 0.2n 50p 50p 575p 1.25n)
Rref ref_source ref 50
Xmaster ref master_out vbn vbp vdd 0 master_line

* Load the master's output with the detector's clock buffer, as in the DLL
Xmaster_load master_out master_load vdd 0 clock_buffer

* Drive the deskew line from the same kind of source
Vin in_source 0 pulse(0 {vdd} 0.2n 50p 50p 575p 1.25n)
Rin in_source in 50
Xdeskew in deskew_code4 deskew_code3 deskew_code2 deskew_code1 deskew_code0 out vbn vbp vdd 0 deskew_line

* Load the output with a clock_driver input and its wire, about 10 fF
Cload out 0 10f

.control
set num_threads=1
let period = 1.25e-9
let edge = 4

* Create the results before the first run, in the const plot that every run can see
let delays = vector(32)
let lock_code = 0
let lock_delay = 0

* Search the DAC code whose master delay is nearest one period
* The delay falls with the code, so hi is the lowest code known at or below one period.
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
  tran 2p 9n
  let threshold = v(vdd)[0]/2

  * Count the line's rising edges, since a starved line may drop pulses at low codes
  let line = v(master_out)
  let points = length(line)
  let high = line gt threshold
  let rises = mean(high[1,points-1] * (1 - high[0,points-2])) * (points - 1)
  if rises ge edge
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
  tran 2p 7n
  let threshold = v(vdd)[0]/2
  meas tran deskew_delay trig v(in) val=$&threshold rise=4 targ v(out) val=$&threshold rise=4
  let delays[code] = deskew_delay
  echo sweeping: code $&code delay $&deskew_delay
  let code = code + 1
end

* Report the figures
let steps = delays[1,31] - delays[0,30]
let lock_delay_ps = lock_delay*1e12
let range_ps = (delays[31] - delays[0])*1e12
let max_step_ps = vecmax(steps)*1e12
let min_step_ps = vecmin(steps)*1e12
let delay0_ps = delays[0]*1e12
print lock_code
print lock_delay_ps
print range_ps
print max_step_ps
print min_step_ps
print delay0_ps
.endc

.end
