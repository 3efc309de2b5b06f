* Slicer aperture behind the preamp for the model
.include model_codes.inc

* Supply
Vdd vdd 0 {vdd}

* Clock through 50 ohm with 50 ps edges, first rising edge at 0.525 ns
Vclock clock_source 0 pulse(0 {vdd} 500p 50p 50p 575p 1.25n)
Rclock clock_source clk 50
Cwire_clk clk 0 10f

* DQ step at the pad through the 40 ohm driver, from 100 mV below Vref to 100 mV above, with 150 ps edges
* The step time is set by the search.
Vdq dq_source 0 pulse({source_low} {source_high} 0.5n 150p 150p 10n 20n)
Rdq dq_source pad 40
Xpad pad pad_in vdd 0 pad_rx

* Vref held at the middle of the pad swing, as the ladder's static output
Vref vref 0 dc {pad_middle}

* Carry the source levels into the control section
Vlow_level low_level 0 {source_low}
Vhigh_level high_level 0 {source_high}
Rlow_level low_level 0 1k
Rhigh_level high_level 0 1k

* Preamp into both slicers, the falling slicer's clock low, trims at code 32
Xpreamp pad_in vref 0 outp outn vdd 0 preamp
Cwire_outp outp 0 8f
Cwire_outn outn 0 8f
Vtrim trim_high 0 {vdd}
Xslicer_r outp outn clk trim_high 0 0 0 0 0 q qb vdd 0 slicer
Xslicer_f outp outn 0 trim_high 0 0 0 0 0 qf qfb vdd 0 slicer
Cload_q q 0 5f
Cload_qb qb 0 5f

* Use the KLU solver, which runs these decks many times faster than the default one
.option klu

.control
set num_threads=1

* Read the supply and the source levels
op
let supply = v(vdd)
let source_low = v(low_level)
let source_high = v(high_level)
set supply_value = "$&supply"
set source_low_value = "$&source_low"
set source_high_value = "$&source_high"
setplot const
let supply = $supply_value
let half = supply/2
let source_low = $source_low_value
let source_high = $source_high_value
destroy all
let clock_edge = 0.525n
let step_time = 0

* Bisect the step time against the clock edge, 2.5 ps after eight halvings
let early_step = clock_edge - 0.45n
let late_step = clock_edge + 0.2n
let halving = 0
while halving < 8
  setplot const
  let step_time = (early_step + late_step)/2
  alter @vdq[pulse] = [ $&source_low $&source_high $&step_time 150p 150p 10n 20n ]
  tran 5p 1.1n
  let decision = v(q)[length(v(q)) - 1]
  set decision_value = "$&decision"
  setplot const
  destroy all
  if $decision_value > half
    let early_step = step_time
  else
    let late_step = step_time
  end
  let halving = halving + 1
end

* Take the step's zero crossing at the slicer inputs
let step_time = (early_step + late_step)/2
alter @vdq[pulse] = [ $&source_low $&source_high $&step_time 150p 150p 10n 20n ]
tran 2p 1.1n
let arrival = -1
let clock_crossing = -1
meas tran arrival when v(outp)=v(outn) cross=1
meas tran clock_crossing when v(clk)=$&const.half rise=1
let aperture_ps = 1e12*(arrival - clock_crossing)
let ends = (const.early_step gt const.clock_edge - 0.449n) and (const.late_step lt const.clock_edge + 0.199n)
if ends
  echo "aperture_ps = $&aperture_ps"
else
  echo "the aperture search ended on its window edge"
end
.endc
.end
