* Master and slave delay lines against the DAC code
.include $ROOT/spice/master_line.sp
.include $ROOT/spice/slave_line.sp
.include $ROOT/spice/phase_detector.sp
.include $ROOT/spice/master_dll.sp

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

* Master line behind its replica stage, with the dummy next stage, both buffers and the detector, as in master_dll
Xreplica ref line_in vbn vbp vdd 0 replica_stage
Xmaster line_in out vbn vbp vdd 0 master_line
Xline_next out line_next vbn vbp vdd 0 delay_stage
Xside line_in out early decided vdd 0 detector_side
Cearly early 0 5f
Cdecided decided 0 5f

* Slave line on its tap code, loaded by the spine's first inverter
Vtap2 tap2 0 0
Vtap1 tap1 0 0
Vtap0 tap0 0 {vdd}
Xslave ref tap2 tap1 tap0 shifted vbn vbp vdd 0 slave_line
XLP spine_first shifted vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN spine_first shifted 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bias load of eight deskew lines, eight stages of scale 4 each, held static
Xbias1 0 biasout1 vbn vbp vdd 0 delay_stage scale=32
Xbias2 0 biasout2 vbn vbp vdd 0 delay_stage scale=32
Xbias3 0 biasout3 vbn vbp vdd 0 delay_stage scale=32
Xbias4 0 biasout4 vbn vbp vdd 0 delay_stage scale=32
Xbias5 0 biasout5 vbn vbp vdd 0 delay_stage scale=32
Xbias6 0 biasout6 vbn vbp vdd 0 delay_stage scale=32
Xbias7 0 biasout7 vbn vbp vdd 0 delay_stage scale=32
Xbias8 0 biasout8 vbn vbp vdd 0 delay_stage scale=32

* Use the KLU solver
* With the detector side in the deck, the default solver stopped every transient at its first time step.
.option klu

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
let early_at = vector(64)*0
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
  * Start from the replica's third rising edge, which the reference's third falling edge makes
  * The line's longest delays then end inside the 7 ns run.
  meas tran tstart when v(line_in)=$&const.half rise=3

  * Stop if the detector's divider left the supply, a false solution that decides nothing
  * Both bounds start outside the supply, so that a measure that fails, which keeps its value, also stops the run.
  let sample_top = 1e9
  let sample_bottom = -1e9
  meas tran sample_top max v(xside.xdetector.sample) from=1n to=7n
  meas tran sample_bottom min v(xside.xdetector.sample) from=1n to=7n
  if (sample_top gt const.supply) or (sample_bottom lt -0.1*const.supply)
    echo "error: the detector's divider left the supply, or its node was not measured, at code $&const.code"
    quit 1
  end
  let decision = v(early)[length(v(early)) - 1]
  set decisionv = "$&decision"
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
  end
  setplot const
  let dacamps[code] = -$idacv
  let early_at[code] = $togglingv and ($decisionv gt half)
  if $togglingv
    let delay[code] = $endline - $startv
  else
    let stalled = stalled + 1
  end
  destroy all
  let code = code + 1
end

* Find the code nearest one period among the toggling codes
setplot const
let nearest = 63
let longest = 63
let nonmonotonic = 0
let code = 62
while code >= 0
  if delay[code] > 0
    if abs(delay[code] - period) < abs(delay[nearest] - period)
      let nearest = code
    end
    if delay[code] <= delay[code + 1]
      let nonmonotonic = nonmonotonic + 1
    end
    let longest = code
  end
  let code = code - 1
end

* Find the lock, the code where the detector flips
* The loop steps down from code 63 until the detector calls the line late, then dithers across that step,
* so the lock is the lowest early code above the highest late one, as in the training's detector deck.
* A code that does not toggle gives no decision and counts as late, as the loop reads a silent detector.
* Skip the late codes above the first early one, as the loop's search does. At ff the line at code 63 is
* only 12 ps longer than T/2, so the detector's clock lands in the reference's own high phase and reads late.
let lock = -1
let seen_early = 0
let code = 63
while code >= 0
  if early_at[code] > 0.5
    let seen_early = 1
  end
  if (early_at[code] < 0.5) and seen_early
    let lock = code + 1
    let code = -1
  end
  let code = code - 1
end
let lock_found = (lock ge 1) and (lock le 63)
if seen_early eq 0
  echo "master: the detector calls every code late, so the loop has no lock"
  let lock = 63
end
if (lock eq -1) and seen_early
  echo "master: the detector calls every code below its first early one early, so the loop has no lock"
  let lock = 0
end

* Sweep the slave's tap codes at the lock code
* Each tap's edge is followed stage by stage, then to the output, so the selector's own delay is
* the output's edge less the tapped stage's. The duty figure is the output's high time less the reference's.
let taps = vector(8)*0
let selectors = vector(8)*0
let duties = vector(8)*0
let code = lock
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
let tap = 0
while tap < 8
  setplot const
  let t2 = supply*floor(tap/4)
  let t1 = supply*(floor(tap/2) - 2*floor(tap/4))
  let t0 = supply*(tap - 2*floor(tap/2))
  alter vtap2 dc = $&t2
  alter vtap1 dc = $&t1
  alter vtap0 dc = $&t0
  tran 2p 7n 0 10p
  meas tran tstart when v(ref)=$&const.half rise=4
  set tprev = "$&tstart"
  set startv = "$&tstart"

  * Follow the edge to the tapped stage
  meas tran tnext when v(xslave.s1)=$&const.half fall=1 td=$tprev
  set tprev = "$&tnext"
  if tap > 0
    meas tran tnext when v(xslave.s2)=$&const.half rise=1 td=$tprev
    set tprev = "$&tnext"
  end
  if tap > 1
    meas tran tnext when v(xslave.s3)=$&const.half fall=1 td=$tprev
    set tprev = "$&tnext"
  end
  if tap > 2
    meas tran tnext when v(xslave.s4)=$&const.half rise=1 td=$tprev
    set tprev = "$&tnext"
  end
  if tap > 3
    meas tran tnext when v(xslave.s5)=$&const.half fall=1 td=$tprev
    set tprev = "$&tnext"
  end
  if tap > 4
    meas tran tnext when v(xslave.s6)=$&const.half rise=1 td=$tprev
    set tprev = "$&tnext"
  end
  if tap > 5
    meas tran tnext when v(xslave.s7)=$&const.half fall=1 td=$tprev
    set tprev = "$&tnext"
  end
  if tap > 6
    meas tran tnext when v(xslave.s8)=$&const.half rise=1 td=$tprev
    set tprev = "$&tnext"
  end
  set endstage = "$tprev"

  * Follow it through the selector
  meas tran tout when v(shifted)=$&const.half rise=1 td=$tprev
  set endtap = "$&tout"

  * Compare the output's high time with the reference's
  meas tran toutfall when v(shifted)=$&const.half fall=1 td=$&tout
  meas tran treffall when v(ref)=$&const.half fall=1 td=$&tstart
  let duty = (toutfall - tout) - (treffall - tstart)
  set dutyv = "$&duty"
  setplot const
  let taps[tap] = $endtap - $startv
  let selectors[tap] = $endtap - $endstage
  let duties[tap] = $dutyv
  destroy all
  let tap = tap + 1
end

* Print in ps and uA
let delay_min_ps = delay[63]*1e12
let delay_max_ps = delay[longest]*1e12
let lock_delay_ps = delay[lock]*1e12
let lock_minus_period_ps = (delay[lock] - period)*1e12
let nearest_delay_ps = delay[nearest]*1e12
let slave_tap1_ps = taps[0]*1e12
let slave_tap2_ps = taps[1]*1e12
let slave_tap3_ps = taps[2]*1e12
let slave_tap4_ps = taps[3]*1e12
let slave_tap5_ps = taps[4]*1e12
let slave_tap6_ps = taps[5]*1e12
let slave_tap7_ps = taps[6]*1e12
let slave_tap8_ps = taps[7]*1e12
let slave_tap_length_ps = (taps[7] - taps[0])/7*1e12
let slave_selector_min_ps = vecmin(selectors)*1e12
let slave_selector_max_ps = vecmax(selectors)*1e12
let slave_selector_spread_ps = slave_selector_max_ps - slave_selector_min_ps
let slave_duty_min_ps = vecmin(duties)*1e12
let slave_duty_max_ps = vecmax(duties)*1e12
let dac_ua = dacamps[lock]*1e6
echo "delay_min_ps = $&delay_min_ps"
echo "delay_max_ps = $&delay_max_ps"
echo "delay_max_code = $&longest"
echo "stalled_codes = $&stalled"
echo "nonmonotonic_steps = $&nonmonotonic"
echo "lock_found = $&lock_found"
echo "lock_code = $&lock"
echo "lock_delay_ps = $&lock_delay_ps"
echo "lock_minus_period_ps = $&lock_minus_period_ps"
echo "nearest_period_code = $&nearest"
echo "nearest_period_delay_ps = $&nearest_delay_ps"
echo "slave_tap1_ps = $&slave_tap1_ps"
echo "slave_tap2_ps = $&slave_tap2_ps"
echo "slave_tap3_ps = $&slave_tap3_ps"
echo "slave_tap4_ps = $&slave_tap4_ps"
echo "slave_tap5_ps = $&slave_tap5_ps"
echo "slave_tap6_ps = $&slave_tap6_ps"
echo "slave_tap7_ps = $&slave_tap7_ps"
echo "slave_tap8_ps = $&slave_tap8_ps"
echo "slave_tap_length_ps = $&slave_tap_length_ps"
echo "slave_selector_min_ps = $&slave_selector_min_ps"
echo "slave_selector_max_ps = $&slave_selector_max_ps"
echo "slave_selector_spread_ps = $&slave_selector_spread_ps"
echo "slave_duty_min_ps = $&slave_duty_min_ps"
echo "slave_duty_max_ps = $&slave_duty_max_ps"
echo "dac_ua = $&dac_ua"
.endc

.end
