* Slicer and phase detector testbench
.include $ROOT/spice/phase_detector.sp

* Supplies, slicer and detector apart
Vsupply vdd 0 {vdd}
Vsupply_detector vdd_detector 0 {vdd}

* Clock through 50 ohm with 50 ps edges
Vclock clock_source 0 pulse(0 {vdd} 300p 50p 50p 575p 1.25n)
Rclock clock_source clk 50
Cwire_clk clk 0 10f

* Inputs around 0.5 V through 300 ohm
Vinp_dc inp_dc 0 dc 0.5
Vinn_dc inn_dc 0 dc 0.5
Vinp_step inp_source inp_dc pulse(0 0 1n 20p 20p 10n 20n)
Vinn_step inn_source inn_dc pulse(0 0 1n 20p 20p 10n 20n)
Rinp inp_source inp 300
Rinn inn_source inn 300
Cwire_inp inp 0 8f
Cwire_inn inn 0 8f

* Trim code
Vtrim5 trim5 0 dc 0
Vtrim4 trim4 0 dc 0
Vtrim3 trim3 0 dc 0
Vtrim2 trim2 0 dc 0
Vtrim1 trim1 0 dc 0
Vtrim0 trim0 0 dc 0

* Slicer with one demux4 input on each output
Xslicer inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd 0 slicer
Cload_q q 0 5f
Cload_qb qb 0 5f

* Lane stimulus on its own supply, so that slicer_ua counts the slicer alone
Vsupply_lane vdd_lane 0 {vdd}

* Drive the pad as the lane does, a 40 ohm DRAM driver from vddq behind the channel's 9 ohm of DC resistance
* The channel's step response at the pad crosses its middle at 0.57 mV/ps (scratch run at tt), which a
* linear 480 ps ramp of the full swing matches. The search places the step.
Vpad_step pad_step 0 pulse(0 0 1n 480p 480p 10n 20n)
Vpad_hold pad_source pad_step dc 0
Vvddq_level vddq_level 0 {vddq}
Rpad_source pad_source pad 49
Xpad pad padin vdd_lane 0 pad_rx

* Vref ladder, code set by the bench to the middle of the pad swing
Vvref5 vref5 0 dc 0
Vvref4 vref4 0 dc 0
Vvref3 vref3 0 dc 0
Vvref2 vref2 0 dc 0
Vvref1 vref1 0 dc 0
Vvref0 vref0 0 dc 0
Xvref vref5 vref4 vref3 vref2 vref1 vref0 lane_vref vdd_lane 0 vref_ladder

* Preamp, joined to the slicer's inputs only for the lane search
* The joins stand open until then, and the lane search opens Rinp and Rinn instead, so the slicer
* under the lane stimulus is the slicer of every other figure and no second slicer slows the bench.
* The 8 fF wires on inp and inn stand for the preamp's wires to the slicer pair.
Xpreamp padin lane_vref 0 lane_p lane_n vdd_lane 0 preamp
Rjoin_p lane_p inp 1e12
Rjoin_n lane_n inn 1e12

* Detector clocks through 50 ohm with 50 ps edges
Vfb fb_source 0 pulse(0 {vdd} 500p 50p 50p 575p 1.25n)
Vref ref_source 0 pulse(0 {vdd} 500p 50p 50p 575p 1.25n)
Rfb fb_source fb 50
Rref ref_source ref 50
Cwire_fb fb 0 10f
Cwire_ref ref 0 10f

* Phase detector with a synchroniser input on early
Xdetector ref fb early decided vdd_detector 0 phase_detector
Cload_early early 0 5f

.control
set num_threads=1

* Read the supply
op
setplot const
let vdd_value = op1.v(vdd)
let vddq_value = op1.v(vddq_level)
let half = vdd_value/2
destroy op1

* Create every value kept across runs while const is the current plot
* A value first set after a tran lives in that run's plot and goes when the plot is destroyed.
let thresholds = 0*vector(65)
let window_hit = 0
let index = 0
let code = 0
let rest = 0
let bit = 0
let weight = 0
let level = 0
let pin = 0
let centre = 0
let low = 0
let high = 0
let middle = 0
let inp_value = 0
let inn_value = 0
let k = 0
let decision = 0
let missing = 0
let clock_first = 0
let clock_second = 0
let clock_third = 0
let arrival = 0
let fb_edge = 0
let ref_edge = 0
let resolve_fall = 0
let resolve_rise = 0
let q_fall = 0
let q_rise = 0
let current_ua = 0
let early_step = 0
let late_step = 0
let step_time = 0
let aperture_hit = 0
let ref_early = 0
let ref_late = 0
let ref_time = 0
let detector_hit = 0
let steps_mv = vector(4)
let reference = 0
let window_low = 0
let window_high = 0
let step_largest = 0
let step_smallest = 0
let reach_up = 0
let reach_down = 0
let reach_least = 0
let offset_mv = 0
let pad_high = 0
let vref_target = 0
let vref_code = 0
let trial = 0
let vref_level = 0
let vref_next = 0
let clock_lane = 0
let lane_early = 0
let lane_late = 0
let lane_hit = 0
let lane_missing = 0
let clock_lane_first = 0
let arrival_lane = 0

* Search the threshold of each code on the first clock edge, 0.325 ns, from the settled reset state
* Each window lies between two offsets, in volts, from a code already found (64 holds zero for code 32).
* Code 32 resolves to 0.25 mV, the end codes to 0.75 mV and their neighbours to 0.19 mV.
* A search that ends on its window edge voids the trim figures, which also catches a step of the wrong sign.
echo searching the trim thresholds
compose codes values 32 0 63 1 31 33 62
compose references values 64 32 32 0 32 32 63
let lows = vector(7)
let highs = vector(7)
let lows[0] = -0.016
let highs[0] = 0.016
let lows[1] = -0.208
let highs[1] = -0.112
let lows[2] = 0.112
let highs[2] = 0.208
let lows[3] = 0
let highs[3] = 0.012
let lows[4] = -0.012
let highs[4] = 0
let lows[5] = 0
let highs[5] = 0.012
let lows[6] = -0.012
let highs[6] = 0
compose halvings values 7 7 7 6 6 6 6
let index = 0
while index < 7
  let code = codes[index]

  * Apply the code, most significant bit first
  let rest = code
  let bit = 0
  while bit < 6
    let weight = 2^(5 - bit)
    let level = 0
    if rest >= weight
      let level = vdd_value
      let rest = rest - weight
    end
    let pin = 5 - bit
    alter vtrim$&pin dc = $&level
    let bit = bit + 1
  end

  * Place the window
  let reference = references[index]
  let centre = thresholds[reference]
  let window_low = centre + lows[index]
  let window_high = centre + highs[index]
  let low = window_low
  let high = window_high

  * Halve the window
  let k = 0
  while k < halvings[index]
    let middle = (low + high)/2
    let inp_value = 0.5 + middle/2
    let inn_value = 0.5 - middle/2
    alter vinp_dc dc = $&inp_value
    alter vinn_dc dc = $&inn_value
    tran 5p 0.95n
    let decision = v(q)[length(v(q))-1]
    if decision > half
      let high = middle
    else
      let low = middle
    end
    destroy $curplot
    let k = k + 1
  end
  if low = window_low
    let window_hit = 1
  end
  if high = window_high
    let window_hit = 1
  end
  let thresholds[code] = (low + high)/2
  let threshold_mv = 1000*thresholds[code]
  echo trim code $&code threshold $&threshold_mv mV
  let index = index + 1
end

* Summarise the trim curve, steps at both ends and on both sides of code 32
let steps_mv[0] = 1000*(thresholds[1] - thresholds[0])
let steps_mv[1] = 1000*(thresholds[32] - thresholds[31])
let steps_mv[2] = 1000*(thresholds[33] - thresholds[32])
let steps_mv[3] = 1000*(thresholds[63] - thresholds[62])
let step_largest = vecmax(steps_mv)
let step_smallest = vecmin(steps_mv)
let reach_up = 1000*(thresholds[63] - thresholds[32])
let reach_down = 1000*(thresholds[32] - thresholds[0])
let reach_least = reach_up
if reach_down < reach_up
  let reach_least = reach_down
end
let offset_mv = 1000*thresholds[32]
echo trim step smallest $&step_smallest mV, reach up $&reach_up mV, down $&reach_down mV
if window_hit = 0
  echo trim_step_max_mv = $&step_largest
  echo trim_range_mv = $&reach_least
  echo offset_code32_mv = $&offset_mv
else
  echo a threshold search ended on its window edge, no trim figures
end

* Set trim code 32 for the timing runs
alter vtrim5 dc = $&vdd_value
alter vtrim4 dc = 0
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
alter vinp_dc dc = 0.5
alter vinn_dc dc = 0.5

* Resolve 6 mV alternating, clk 50 % to q 50 %, and the supply charge of two decisions
echo measuring resolve time and supply current
alter @vinp_step[pulse] = [ 0.003 -0.003 0.9n 20p 20p 1.23n 2.5n ]
alter @vinn_step[pulse] = [ -0.003 0.003 0.9n 20p 20p 1.23n 2.5n ]
tran 2p 4.2n
let count = length(time)
let positions = vector(count)
let clock_high = v(clk) gt half
let q_high = v(q) gt half

* Take the clock edges at 0.325, 1.575 and 2.825 ns
let edge = clock_high[1,count-1] * (1 - clock_high[0,count-2]) * (time[1,count-1] gt 0.2n)
let index = vecmin(edge*positions[1,count-1] + (1 - edge)*count)
let missing = missing + (index ge count)
let index = index - (index ge count)
let clock_first = time[index-1] + (half - v(clk)[index-1])*(time[index] - time[index-1])/(v(clk)[index] - v(clk)[index-1])
let edge = clock_high[1,count-1] * (1 - clock_high[0,count-2]) * (time[1,count-1] gt 1.5n)
let index = vecmin(edge*positions[1,count-1] + (1 - edge)*count)
let missing = missing + (index ge count)
let index = index - (index ge count)
let clock_second = time[index-1] + (half - v(clk)[index-1])*(time[index] - time[index-1])/(v(clk)[index] - v(clk)[index-1])
let edge = clock_high[1,count-1] * (1 - clock_high[0,count-2]) * (time[1,count-1] gt 2.75n)
let index = vecmin(edge*positions[1,count-1] + (1 - edge)*count)
let missing = missing + (index ge count)
let index = index - (index ge count)
let clock_third = time[index-1] + (half - v(clk)[index-1])*(time[index] - time[index-1])/(v(clk)[index] - v(clk)[index-1])

* Take q falling after the second edge and rising after the third
let edge = (1 - q_high[1,count-1]) * q_high[0,count-2] * (time[1,count-1] gt 1.5n)
let index = vecmin(edge*positions[1,count-1] + (1 - edge)*count)
let missing = missing + (index ge count)
let index = index - (index ge count)
let q_fall = time[index-1] + (half - v(q)[index-1])*(time[index] - time[index-1])/(v(q)[index] - v(q)[index-1])
let edge = q_high[1,count-1] * (1 - q_high[0,count-2]) * (time[1,count-1] gt 2.75n)
let index = vecmin(edge*positions[1,count-1] + (1 - edge)*count)
let missing = missing + (index ge count)
let index = index - (index ge count)
let q_rise = time[index-1] + (half - v(q)[index-1])*(time[index] - time[index-1])/(v(q)[index] - v(q)[index-1])
let resolve_fall = q_fall - clock_second
let resolve_rise = q_rise - clock_third
echo q falls $&resolve_fall s and rises $&resolve_rise s after the clock

* Average the supply current over two clock periods from 1.5 ns
let charge = integ(i(vsupply))
let start = vecmin((time ge 1.5n)*positions + (time lt 1.5n)*count)
let stop = vecmin((time ge 4.0n)*positions + (time lt 4.0n)*count)
let current_ua = -1e6*(charge[stop] - charge[start])/(time[stop] - time[start])
let resolve_worst = resolve_fall
if resolve_rise > resolve_fall
  let resolve_worst = resolve_rise
end
let resolve_worst_ps = 1e12*resolve_worst
if missing = 0
  echo resolve_ps = $&resolve_worst_ps
else
  echo q missed a decision, no resolve figure
end
echo slicer_ua = $&current_ua
destroy $curplot

* Bisect the arrival of a -20 to +20 mV step against the first clock edge
* The window runs from 100 ps before to 300 ps after the edge, 1.6 ps after eight halvings.
echo searching the aperture
let early_step = clock_first - 100p
let late_step = clock_first + 300p
let k = 0
while k < 8
  let step_time = (early_step + late_step)/2
  alter @vinp_step[pulse] = [ -0.01 0.01 $&step_time 20p 20p 10n 20n ]
  alter @vinn_step[pulse] = [ 0.01 -0.01 $&step_time 20p 20p 10n 20n ]
  tran 2p 1.0n
  let decision = v(q)[length(v(q))-1]
  if decision > half
    let early_step = step_time
  else
    let late_step = step_time
  end
  destroy $curplot
  let k = k + 1
end
let aperture_hit = 0
if early_step = clock_first - 100p
  let aperture_hit = 1
end
if late_step = clock_first + 300p
  let aperture_hit = 1
end

* Take the step's arrival at the slicer pins
let step_time = (early_step + late_step)/2
alter @vinp_step[pulse] = [ -0.01 0.01 $&step_time 20p 20p 10n 20n ]
alter @vinn_step[pulse] = [ 0.01 -0.01 $&step_time 20p 20p 10n 20n ]
tran 2p 1.0n
let count = length(time)
let positions = vector(count)
let difference = v(inp) - v(inn)
let positive = difference gt 0
let edge = positive[1,count-1] * (1 - positive[0,count-2]) * (time[1,count-1] gt 0.1n)
let index = vecmin(edge*positions[1,count-1] + (1 - edge)*count)
let missing = missing + (index ge count)
let index = index - (index ge count)
let arrival = time[index-1] - difference[index-1]*(time[index] - time[index-1])/(difference[index] - difference[index-1])
let aperture_value_ps = 1e12*(arrival - clock_first)
if missing > 0
  let aperture_hit = 1
end
if aperture_hit = 0
  echo aperture_ps = $&aperture_value_ps
else
  echo the aperture search ended on its window edge or missed an edge, no aperture figure
end
destroy $curplot
alter @vinp_step[pulse] = [ 0 0 1n 20p 20p 10n 20n ]
alter @vinn_step[pulse] = [ 0 0 1n 20p 20p 10n 20n ]

* Bisect the ref delay against the first fb edge at the detector
* The window runs 300 ps either side of fb, 2.3 ps after eight halvings.
echo searching the detector aperture
let ref_early = 200p
let ref_late = 800p
let k = 0
while k < 8
  let ref_time = (ref_early + ref_late)/2
  alter @vref[pulse] = [ 0 $&vdd_value $&ref_time 50p 50p 575p 1.25n ]
  tran 5p 1.3n
  let decision = v(early)[length(v(early))-1]
  if decision > half
    let ref_late = ref_time
  else
    let ref_early = ref_time
  end
  destroy $curplot
  let k = k + 1
end
let detector_hit = 0
if ref_early = 200p
  let detector_hit = 1
end
if ref_late = 800p
  let detector_hit = 1
end

* Take both edges at the detector pins
let ref_time = (ref_early + ref_late)/2
alter @vref[pulse] = [ 0 $&vdd_value $&ref_time 50p 50p 575p 1.25n ]
tran 2p 1.3n
let count = length(time)
let positions = vector(count)
let fb_high = v(fb) gt half
let ref_high = v(ref) gt half
let edge = fb_high[1,count-1] * (1 - fb_high[0,count-2]) * (time[1,count-1] gt 0.2n)
let index = vecmin(edge*positions[1,count-1] + (1 - edge)*count)
let missing = missing + (index ge count)
let index = index - (index ge count)
let fb_edge = time[index-1] + (half - v(fb)[index-1])*(time[index] - time[index-1])/(v(fb)[index] - v(fb)[index-1])
let edge = ref_high[1,count-1] * (1 - ref_high[0,count-2]) * (time[1,count-1] gt 0.2n)
let index = vecmin(edge*positions[1,count-1] + (1 - edge)*count)
let missing = missing + (index ge count)
let index = index - (index ge count)
let ref_edge = time[index-1] + (half - v(ref)[index-1])*(time[index] - time[index-1])/(v(ref)[index] - v(ref)[index-1])
let detector_value_ps = 1e12*(fb_edge - ref_edge)
if missing > 0
  let detector_hit = 1
end
if detector_hit = 0
  echo pd_aperture_ps = $&detector_value_ps
else
  echo the detector search ended on its window edge or missed an edge, no detector figure
end

* Read the pad's high level with the driver held high
echo choosing the vref code for the lane stimulus
alter vpad_hold dc = $&vddq_value
op
let pad_high = v(pad)
destroy $curplot
alter vpad_hold dc = 0
let vref_target = pad_high/2

* Find the largest Vref code at or below the middle of the swing, most significant bit first
let vref_code = 0
let bit = 0
while bit < 6
  let trial = vref_code + 2^(5 - bit)
  let rest = trial
  let k = 0
  while k < 6
    let weight = 2^(5 - k)
    let level = 0
    if rest >= weight
      let level = vdd_value
      let rest = rest - weight
    end
    let pin = 5 - k
    alter vvref$&pin dc = $&level
    let k = k + 1
  end
  op
  let vref_level = v(lane_vref)
  destroy $curplot
  if vref_level le vref_target
    let vref_code = trial
  end
  let bit = bit + 1
end

* Take the nearer of that code and the next, as the lane does
let vref_next = 0
if vref_code < 63
  let trial = vref_code + 1
else
  let trial = vref_code
end
let rest = trial
let k = 0
while k < 6
  let weight = 2^(5 - k)
  let level = 0
  if rest >= weight
    let level = vdd_value
    let rest = rest - weight
  end
  let pin = 5 - k
  alter vvref$&pin dc = $&level
  let k = k + 1
end
op
let vref_next = v(lane_vref)
destroy $curplot
let rest = vref_code
let k = 0
while k < 6
  let weight = 2^(5 - k)
  let level = 0
  if rest >= weight
    let level = vdd_value
    let rest = rest - weight
  end
  let pin = 5 - k
  alter vvref$&pin dc = $&level
  let k = k + 1
end
op
let vref_level = v(lane_vref)
destroy $curplot
if abs(vref_next - vref_target) < abs(vref_level - vref_target)
  let vref_code = trial
  let vref_level = vref_next
  let rest = vref_code
  let k = 0
  while k < 6
    let weight = 2^(5 - k)
    let level = 0
    if rest >= weight
      let level = vdd_value
      let rest = rest - weight
    end
    let pin = 5 - k
    alter vvref$&pin dc = $&level
    let k = k + 1
  end
end
let pad_high_mv = 1000*pad_high
let vref_mv = 1000*vref_level
echo pad swing $&pad_high_mv mV, vref code $&vref_code at $&vref_mv mV

* Join the preamp to the slicer and move the slicer clock's first edge 0.7 ns later
* The later edge leaves room for the pad step and the preamp's delay. The detector's clocks stop, so
* that its decisions add no time steps.
echo searching the aperture under the lane stimulus
alter rinp = 1e12
alter rinn = 1e12
alter rjoin_p = 1m
alter rjoin_n = 1m
alter @vclock[pulse] = [ 0 $&vdd_value 1.0n 50p 50p 575p 1.25n ]
alter @vfb[pulse] = [ 0 0 500p 50p 50p 575p 1.25n ]
alter @vref[pulse] = [ 0 0 500p 50p 50p 575p 1.25n ]

* Bisect the pad step's start against the slicer clock's first edge
* The window runs from 900 ps before to 100 ps after the edge, 2 ps after nine halvings, and covers
* the ramp and the preamp's delay.
let clock_lane = clock_first + 0.7n
let lane_early = clock_lane - 900p
let lane_late = clock_lane + 100p
let k = 0
while k < 9
  let step_time = (lane_early + lane_late)/2
  alter @vpad_step[pulse] = [ 0 $&vddq_value $&step_time 480p 480p 10n 20n ]
  tran 5p 1.7n
  let decision = v(q)[length(v(q))-1]
  if decision > half
    let lane_early = step_time
  else
    let lane_late = step_time
  end
  destroy $curplot
  let k = k + 1
end
let lane_hit = 0
if lane_early = clock_lane - 900p
  let lane_hit = 1
end
if lane_late = clock_lane + 100p
  let lane_hit = 1
end

* Take the clock's edge and the preamp output's crossing at the slicer pins
let step_time = (lane_early + lane_late)/2
alter @vpad_step[pulse] = [ 0 $&vddq_value $&step_time 480p 480p 10n 20n ]
tran 5p 1.7n
let count = length(time)
let positions = vector(count)
let clock_high = v(clk) gt half
let edge = clock_high[1,count-1] * (1 - clock_high[0,count-2]) * (time[1,count-1] gt 0.9n)
let index = vecmin(edge*positions[1,count-1] + (1 - edge)*count)
let lane_missing = lane_missing + (index ge count)
let index = index - (index ge count)
let clock_lane_first = time[index-1] + (half - v(clk)[index-1])*(time[index] - time[index-1])/(v(clk)[index] - v(clk)[index-1])
let difference = v(inp) - v(inn)
let positive = difference gt 0
let edge = positive[1,count-1] * (1 - positive[0,count-2]) * (time[1,count-1] gt 0.1n)
let index = vecmin(edge*positions[1,count-1] + (1 - edge)*count)
let lane_missing = lane_missing + (index ge count)
let index = index - (index ge count)
let arrival_lane = time[index-1] - difference[index-1]*(time[index] - time[index-1])/(difference[index] - difference[index-1])

* Report the stimulus the slicer saw, at rest, at the crossing and at the end of the run
let common_mv = 500*(v(inp)[index] + v(inn)[index])
let resting_mv = 500*(v(inp)[0] + v(inn)[0])
let before_mv = 1000*difference[0]
let after_mv = 1000*difference[count-1]
echo lane stimulus at the slicer, common mode $&resting_mv mV at rest and $&common_mv mV at the crossing
echo lane stimulus at the slicer, difference from $&before_mv to $&after_mv mV
let aperture_lane_value_ps = 1e12*(arrival_lane - clock_lane_first)
if lane_missing > 0
  let lane_hit = 1
end
if lane_hit = 0
  echo aperture_lane_ps = $&aperture_lane_value_ps
else
  echo the lane aperture search ended on its window edge or missed an edge, no lane aperture figure
end
.endc
.end
