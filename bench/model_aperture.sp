* Slicer apertures behind the preamp and the clock driver for the model
.include model_codes.inc

* Supply
Vdd vdd 0 {vdd}

* Deskewed strobe, 800 MHz through 50 ohm with 100 ps edges, as the deskew line's last stage gives
* The rising slicer's search starts it low, so that outp rises first, and the falling slicer's starts it high.
Vstrobe strobe_source 0 pulse(0 {vdd} 150p 100p 100p 525p 1.25n)
Rstrobe strobe_source strobe 50

* Clock driver at the path deck's trim code, each output loaded by its slicer, a demux4 and its wire, as in the lane
Vphase2 phase2 0 {phase2*vdd}
Vphase1 phase1 0 {phase1*vdd}
Vphase0 phase0 0 {phase0*vdd}
Xdriver strobe phase2 phase1 phase0 phase2 phase1 phase0 clkr clkf vdd 0 clock_driver
Cdemux_clkr clkr 0 5f
Cdemux_clkf clkf 0 5f
Cwire_clkr clkr 0 10f
Cwire_clkf clkf 0 10f

* DQ step at the pad through the 40 ohm driver, from 100 mV below Vref to 100 mV above, with 150 ps edges
* The step time is set by the search.
Vdq dq_source 0 pulse({source_low} {source_high} 0.5n 150p 150p 10n 20n)
Rdq dq_source pad 40
Xpad pad pad_in vdd 0 pad_rx

* Vref held at the middle of the pad swing, as the ladder's static output
Vref vref 0 dc {pad_middle}

* Carry the source levels and the expected clock edges into the control section
Vlow_level low_level 0 {source_low}
Vhigh_level high_level 0 {source_high}
Vclock_rise clock_rise_level 0 {clock_rise*1e9}
Vclock_fall clock_fall_level 0 {clock_fall*1e9}
Rlow_level low_level 0 1k
Rhigh_level high_level 0 1k
Rclock_rise clock_rise_level 0 1k
Rclock_fall clock_fall_level 0 1k

* Preamp into both slicers, each clocked by its own driver output, trims at code 32
Xpreamp pad_in vref 0 outp outn vdd 0 preamp
Cwire_outp outp 0 8f
Cwire_outn outn 0 8f
Vtrim trim_high 0 {vdd}
Xslicer_r outp outn clkr trim_high 0 0 0 0 0 qr qrb vdd 0 slicer
Xslicer_f outp outn clkf trim_high 0 0 0 0 0 qf qfb vdd 0 slicer
Cload_qr qr 0 5f
Cload_qrb qrb 0 5f
Cload_qf qf 0 5f
Cload_qfb qfb 0 5f

* Use the KLU solver, which runs these decks many times faster than the default one
.option klu

.control
set num_threads=1

* Read the supply, the source levels and the expected clock edges
op
let supply = v(vdd)
let source_low = v(low_level)
let source_high = v(high_level)
let clock_rise = v(clock_rise_level)*1e-9
let clock_fall = v(clock_fall_level)*1e-9
set supply_value = "$&supply"
set source_low_value = "$&source_low"
set source_high_value = "$&source_high"
set clock_rise_value = "$&clock_rise"
set clock_fall_value = "$&clock_fall"
setplot const
let supply = $supply_value
let half = supply/2
let source_low = $source_low_value
let source_high = $source_high_value
compose clock_edges values $clock_rise_value $clock_fall_value
destroy all

* Search each slicer in turn, the rising one on outp's first edge and the falling one on outn's
* The rising search spans 320 ps in seven halvings. The falling slicer is the same cell, so its search spans
* 80 ps around the rising slicer's step in five halvings, both ending on 2.5 ps.
let slicer = 0
let window_start = -300p
let window_end = 20p
let halvings = 7
while slicer < 2
  setplot const
  let clock_edge = clock_edges[slicer]
  let stop_time = clock_edge + 0.5n
  if slicer < 1
    alter @vstrobe[pulse] = [ 0 $&supply 150p 100p 100p 525p 1.25n ]
  else
    alter @vstrobe[pulse] = [ $&supply 0 150p 100p 100p 525p 1.25n ]
  end

  * Bisect the step time against the clock edge
  * The search runs on a 10 ps step limit, which took every decision as 5 ps did at tt in 40 % less time. The
  * final run times the crossing on 2 ps.
  let early_step = clock_edge + window_start
  let late_step = clock_edge + window_end
  let halving = 0
  while halving < halvings
    setplot const
    let step_time = (early_step + late_step)/2
    alter @vdq[pulse] = [ $&source_low $&source_high $&step_time 150p 150p 10n 20n ]
    tran 10p $&stop_time
    if const.slicer < 1
      let decision = v(qr)[length(v(qr)) - 1]
    else
      let decision = v(qf)[length(v(qf)) - 1]
    end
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

  * Take the step's zero crossing at the slicer inputs against the slicer's own clock
  let step_time = (early_step + late_step)/2
  alter @vdq[pulse] = [ $&source_low $&source_high $&step_time 150p 150p 10n 20n ]
  tran 2p $&stop_time
  let arrival = -1
  let clock_crossing = -1
  meas tran arrival when v(outp)=v(outn) cross=1
  if const.slicer < 1
    meas tran clock_crossing when v(clkr)=$&const.half rise=1
  else
    meas tran clock_crossing when v(clkf)=$&const.half rise=1
  end
  let aperture_ps = 1e12*(arrival - clock_crossing)
  set aperture_value = "$&aperture_ps"
  setplot const
  destroy all
  let ends = (early_step gt clock_edge + window_start + 1p) and (late_step lt clock_edge + window_end - 1p)
  let window_start = step_time - clock_edge - 40p
  let window_end = step_time - clock_edge + 40p
  let halvings = 5
  if slicer < 1
    if ends
      echo "aperture_rise_ps = $aperture_value"
    else
      echo "the rising slicer's aperture search ended on its window edge"
    end
  else
    if ends
      echo "aperture_fall_ps = $aperture_value"
    else
      echo "the falling slicer's aperture search ended on its window edge"
    end
  end
  let slicer = slicer + 1
end
.endc
.end
