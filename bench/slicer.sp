* Slicer and phase detector testbench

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

* Detector clocks through 50 ohm with 50 ps edges
Vfb fb_source 0 pulse(0 {vdd} 500p 50p 50p 575p 1.25n)
Vref ref_source 0 pulse(0 {vdd} 500p 50p 50p 575p 1.25n)
Rfb fb_source fb 50
Rref ref_source ref 50
Cwire_fb fb 0 10f
Cwire_ref ref 0 10f

* Phase detector with a synchroniser input on early
Xdetector ref fb early vdd_detector 0 phase_detector
Cload_early early 0 5f

.control
set num_threads=1

* Read the supply
op
setplot const
let vdd_value = op1.v(vdd)
let half = vdd_value/2
let quarter_low = 0.25*vdd_value
destroy op1

* Find the threshold at the end codes and on both sides of each major carry
compose codes values 0 1 15 16 17 31 32 33 47 48 62 63
let thresholds = vector(12)
let index = 0
while index < 12
  let code = codes[index]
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

  * Bisect a DC input over +-300 mV, two decisions a run
  let low = -0.3
  let high = 0.3
  let k = 0
  while k < 13
    let middle = (low + high)/2
    let inp_value = 0.5 + middle/2
    let inn_value = 0.5 - middle/2
    alter vinp_dc dc = $&inp_value
    alter vinn_dc dc = $&inn_value
    tran 5p 2.4n
    let decision = v(q)[length(v(q))-1]
    if decision > half
      let high = middle
    else
      let low = middle
    end
    destroy $curplot
    let k = k + 1
  end
  let thresholds[index] = (low + high)/2
  let threshold_mv = 1000*thresholds[index]
  echo trim code $&code threshold $&threshold_mv mV
  let index = index + 1
end

* Summarise the trim curve
let steps_mv = vector(6)
let steps_mv[0] = 1000*(thresholds[1] - thresholds[0])
let steps_mv[1] = 1000*(thresholds[3] - thresholds[2])
let steps_mv[2] = 1000*(thresholds[4] - thresholds[3])
let steps_mv[3] = 1000*(thresholds[6] - thresholds[5])
let steps_mv[4] = 1000*(thresholds[7] - thresholds[6])
let steps_mv[5] = 1000*(thresholds[9] - thresholds[8])
let trim_step_max_mv = vecmax(steps_mv)
let trim_step_min_mv = vecmin(steps_mv)
let last_step = 1000*(thresholds[11] - thresholds[10])
if last_step > trim_step_max_mv
  let trim_step_max_mv = last_step
end
if last_step < trim_step_min_mv
  let trim_step_min_mv = last_step
end
let trim_up_mv = 1000*(thresholds[11] - thresholds[6])
let trim_down_mv = 1000*(thresholds[6] - thresholds[0])
let trim_range_mv = trim_up_mv
if trim_down_mv < trim_up_mv
  let trim_range_mv = trim_down_mv
end
let offset_code32_mv = 1000*thresholds[6]
echo trim_step_max_mv = $&trim_step_max_mv
echo trim_step_min_mv = $&trim_step_min_mv
echo trim_range_mv = $&trim_range_mv
echo trim_up_mv = $&trim_up_mv
echo trim_down_mv = $&trim_down_mv
echo offset_code32_mv = $&offset_code32_mv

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
echo measuring resolve time and supply charge
alter @vinp_step[pulse] = [ 0.003 -0.003 0.9n 20p 20p 1.23n 2.5n ]
alter @vinn_step[pulse] = [ -0.003 0.003 0.9n 20p 20p 1.23n 2.5n ]
tran 2p 4.2n
meas tran resolve_fall_s trig v(clk) val=$&half rise=2 targ v(q) val=$&half fall=1 td=1.5n
meas tran resolve_rise_s trig v(clk) val=$&half rise=3 targ v(q) val=$&half rise=1 td=2.75n
meas tran charge_c integ i(vsupply) from=1.5n to=4.0n
let resolve_ps = 1e12*resolve_fall_s
if resolve_rise_s > resolve_fall_s
  let resolve_ps = 1e12*resolve_rise_s
end
let slicer_ua = -1e6*charge_c/2.5e-9
let slicer_fj_per_decision = -1e15*charge_c*vdd_value/2
echo resolve_ps = $&resolve_ps
echo slicer_ua = $&slicer_ua
echo slicer_fj_per_decision = $&slicer_fj_per_decision
destroy $curplot

* Bisect the arrival of a -20 to +20 mV step against the second clock edge
echo searching the aperture
let clock_edge = 0
let arrival = 0
tran 2p 1.9n
meas tran clock_edge_s when v(clk)=$&half rise=2
let clock_edge = clock_edge_s
destroy $curplot
let early_step = clock_edge - 300p
let late_step = clock_edge + 300p
let k = 0
while k < 10
  let step_time = (early_step + late_step)/2
  alter @vinp_step[pulse] = [ -0.01 0.01 $&step_time 20p 20p 10n 20n ]
  alter @vinn_step[pulse] = [ 0.01 -0.01 $&step_time 20p 20p 10n 20n ]
  tran 2p 2.4n
  let decision = v(q)[length(v(q))-1]
  if decision > half
    let early_step = step_time
  else
    let late_step = step_time
  end
  destroy $curplot
  let k = k + 1
end

* Take the step's arrival at the slicer pins
let step_time = (early_step + late_step)/2
alter @vinp_step[pulse] = [ -0.01 0.01 $&step_time 20p 20p 10n 20n ]
alter @vinn_step[pulse] = [ 0.01 -0.01 $&step_time 20p 20p 10n 20n ]
tran 2p 2.4n
meas tran arrival_s when v(inp)=v(inn) cross=1 td=1n
let arrival = arrival_s
let aperture_ps = 1e12*(arrival - clock_edge)
echo aperture_ps = $&aperture_ps
destroy $curplot
alter @vinp_step[pulse] = [ 0 0 1n 20p 20p 10n 20n ]
alter @vinn_step[pulse] = [ 0 0 1n 20p 20p 10n 20n ]

* Bisect the ref delay against fb at the detector, two fb edges a run
echo searching the detector aperture
let ref_early = 200p
let ref_late = 800p
let k = 0
while k < 10
  let ref_time = (ref_early + ref_late)/2
  alter @vref[pulse] = [ 0 $&vdd_value $&ref_time 50p 50p 575p 1.25n ]
  tran 2p 2.4n
  let decision = v(early)[length(v(early))-1]
  if decision > half
    let ref_late = ref_time
  else
    let ref_early = ref_time
  end
  destroy $curplot
  let k = k + 1
end

* Take both edges at the detector pins
let ref_time = (ref_early + ref_late)/2
alter @vref[pulse] = [ 0 $&vdd_value $&ref_time 50p 50p 575p 1.25n ]
tran 2p 2.4n
meas tran fb_edge_s when v(fb)=$&half rise=2
meas tran ref_edge_s when v(ref)=$&half rise=2
let pd_aperture_ps = 1e12*(fb_edge_s - ref_edge_s)
echo pd_aperture_ps = $&pd_aperture_ps
.endc
.end
