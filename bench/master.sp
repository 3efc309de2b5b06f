* Master and slave delay lines against the DAC code
.include $ROOT/spice/master_line.sp
.include $ROOT/spice/slave_line.sp

* Supplies, the DAC on its own source for its current
Vdd vdd 0 {vdd}
Vdac vdac 0 {vdd}

* Reference clock, 800 MHz through 50 ohm with 50 ps edges
Vclk clk 0 pulse(0 {vdd} 100p 50p 50p 575p 1.25n)
Rclk clk ref 50

* DAC code pins, set by the sweep
Vc5 code5 0 0
Vc4 code4 0 0
Vc3 code3 0 0
Vc2 code2 0 0
Vc1 code1 0 0
Vc0 code0 0 0
Xdac code5 code4 code3 code2 code1 code0 vbn vbp vdac 0 control_dac

* Master line, one stage standing in for the clock buffer
Xmaster ref out vbn vbp vdd 0 master_line
Xmload out mload vbn vbp vdd 0 delay_stage

* Slave lines on both taps, each loaded by a spine stage of scale 2
Vsel4 sel4 0 {vdd}
Xslave2 ref 0 tap2 vbn vbp vdd 0 slave_line
Xslave4 ref sel4 tap4 vbn vbp vdd 0 slave_line
Xs2load tap2 s2load vbn vbp vdd 0 delay_stage scale=2
Xs4load tap4 s4load vbn vbp vdd 0 delay_stage scale=2

* Bias load of the spine and eight deskew lines, 96 stages held static
Xbias 0 biasout vbn vbp vdd 0 delay_stage scale=96

.control
set num_threads=1

* Read the corner's supply
op
let supply = v(vdd)
set supplyv = "$&supply"
setplot const
let supply = $supplyv
let half = supply/2
let period = 1.25e-9
let delay = vector(64)*0
let tap2delay = vector(64)*0
let tap4delay = vector(64)*0
let dacamps = vector(64)*0
let stalled = 0
let code = 0

* Sweep every code
while code < 64
  setplot const
  let v5 = supply*(floor(code/32) - 2*floor(code/64))
  let v4 = supply*(floor(code/16) - 2*floor(code/32))
  let v3 = supply*(floor(code/8) - 2*floor(code/16))
  let v2 = supply*(floor(code/4) - 2*floor(code/8))
  let v1 = supply*(floor(code/2) - 2*floor(code/4))
  let v0 = supply*(code - 2*floor(code/2))
  alter vc5 dc = $&v5
  alter vc4 dc = $&v4
  alter vc3 dc = $&v3
  alter vc2 dc = $&v2
  alter vc1 dc = $&v1
  alter vc0 dc = $&v0
  tran 2p 7n 0 10p

  * Check that the line output still toggles
  meas tran outhigh max v(out) from=4n to=7n
  meas tran outlow min v(out) from=4n to=7n
  meas tran idac avg i(vdac) from=5n to=6.25n
  meas tran tstart when v(ref)=$&const.half rise=4
  set highv = "$&outhigh"
  set lowv = "$&outlow"
  set idacv = "$&idac"
  set startv = "$&tstart"
  let toggling = ($highv gt 0.75*const.supply) and ($lowv lt 0.25*const.supply)
  set togglingv = "$&toggling"

  * Follow the edge stage by stage, each stage being shorter than T/2
  if $togglingv
    set tprev = "$startv"
    meas tran tnext when v(xmaster.t1)=$&const.half fall=1 td=$tprev
    set tprev = "$&tnext"
    meas tran tnext when v(xmaster.t2)=$&const.half rise=1 td=$tprev
    set tprev = "$&tnext"
    meas tran tnext when v(xmaster.t3)=$&const.half fall=1 td=$tprev
    set tprev = "$&tnext"
    meas tran tnext when v(xmaster.t4)=$&const.half rise=1 td=$tprev
    set tprev = "$&tnext"
    meas tran tnext when v(xmaster.t5)=$&const.half fall=1 td=$tprev
    set tprev = "$&tnext"
    meas tran tnext when v(xmaster.t6)=$&const.half rise=1 td=$tprev
    set tprev = "$&tnext"
    meas tran tnext when v(xmaster.t7)=$&const.half fall=1 td=$tprev
    set tprev = "$&tnext"
    meas tran tnext when v(out)=$&const.half rise=1 td=$tprev
    set tprev = "$&tnext"
    set endline = "$tprev"
    set tprev = "$startv"
    meas tran tnext when v(xslave2.s1)=$&const.half fall=1 td=$tprev
    set tprev = "$&tnext"
    meas tran tnext when v(xslave2.s2)=$&const.half rise=1 td=$tprev
    set tprev = "$&tnext"
    meas tran tnext when v(tap2)=$&const.half rise=1 td=$tprev
    set tprev = "$&tnext"
    set endtap2 = "$tprev"
    set tprev = "$startv"
    meas tran tnext when v(xslave4.s1)=$&const.half fall=1 td=$tprev
    set tprev = "$&tnext"
    meas tran tnext when v(xslave4.s2)=$&const.half rise=1 td=$tprev
    set tprev = "$&tnext"
    meas tran tnext when v(xslave4.s3)=$&const.half fall=1 td=$tprev
    set tprev = "$&tnext"
    meas tran tnext when v(xslave4.s4)=$&const.half rise=1 td=$tprev
    set tprev = "$&tnext"
    meas tran tnext when v(tap4)=$&const.half rise=1 td=$tprev
    set tprev = "$&tnext"
    set endtap4 = "$tprev"
  end
  setplot const
  let dacamps[code] = -$idacv
  if $togglingv
    let delay[code] = $endline - $startv
    let tap2delay[code] = $endtap2 - $startv
    let tap4delay[code] = $endtap4 - $startv
  else
    let stalled = stalled + 1
  end
  destroy all
  let code = code + 1
end

* Find the code nearest one period among the toggling codes
setplot const
let lock = 63
let longest = 63
let nonmonotonic = 0
let code = 62
while code >= 0
  if delay[code] > 0
    if abs(delay[code] - period) < abs(delay[lock] - period)
      let lock = code
    end
    if delay[code] <= delay[code + 1]
      let nonmonotonic = nonmonotonic + 1
    end
    let longest = code
  end
  let code = code - 1
end

* Print in ps and uA
let delay_min_ps = delay[63]*1e12
let delay_max_ps = delay[longest]*1e12
let lock_delay_ps = delay[lock]*1e12
let slave_tap2_ps = tap2delay[lock]*1e12
let slave_tap4_ps = tap4delay[lock]*1e12
let dac_ua = dacamps[lock]*1e6
echo "delay_min_ps = $&delay_min_ps"
echo "delay_max_ps = $&delay_max_ps"
echo "delay_max_code = $&longest"
echo "stalled_codes = $&stalled"
echo "nonmonotonic_steps = $&nonmonotonic"
echo "lock_code = $&lock"
echo "lock_delay_ps = $&lock_delay_ps"
echo "slave_tap2_ps = $&slave_tap2_ps"
echo "slave_tap4_ps = $&slave_tap4_ps"
echo "dac_ua = $&dac_ua"
.endc

.end
