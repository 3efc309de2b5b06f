* Slicer threshold, trim step and resolve time for the model
.include model_codes.inc

* Supply
Vdd vdd 0 {vdd}

* Clock through 50 ohm with 50 ps edges, first rising edge at 0.325 ns
Vclock clock_source 0 pulse(0 {vdd} 300p 50p 50p 575p 1.25n)
Rclock clock_source clk 50
Cwire_clk clk 0 10f

* Inputs at the preamp's output common mode through 300 ohm, a differential step added by the resolve run
Vinp_dc inp_dc 0 dc {common_mode}
Vinn_dc inn_dc 0 dc {common_mode}
Vinp_step inp_source inp_dc pulse(0 0 1n 20p 20p 10n 20n)
Vinn_step inn_source inn_dc pulse(0 0 1n 20p 20p 10n 20n)
Rinp inp_source inp 300
Rinn inn_source inn 300
Cwire_inp inp 0 8f
Cwire_inn inn 0 8f

* Trim code pins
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

* Use the KLU solver, which runs these decks many times faster than the default one
.option klu

.control
set num_threads=1

* Read the supply and the common mode
op
let supply = v(vdd)
let common = v(inp_dc)
set supply_value = "$&supply"
set common_value = "$&common"
setplot const
let supply = $supply_value
let half = supply/2
let common = $common_value

* Bisect the threshold at codes 32, 0 and 63, on the first clock edge from rest
* Each window is in volts of inp - inn, and a search that ends on its edge prints no figure.
compose codes values 32 0 63
* The windows are set one by one, because compose reads "-0.02 -0.25" as one difference.
let lows = vector(3)
let highs = vector(3)
let lows[0] = -0.02
let highs[0] = 0.02
let lows[1] = -0.25
let highs[1] = -0.08
let lows[2] = 0.08
let highs[2] = 0.25
let index = 0
while index < 3
  setplot const
  let code = codes[index]
  let rest = code
  let bit = 0
  while bit < 6
    let weight = 2^(5 - bit)
    let level = 0
    if rest >= weight
      let level = supply
      let rest = rest - weight
    end
    let pin = 5 - bit
    alter vtrim$&pin dc = $&level
    let bit = bit + 1
  end
  let low = lows[index]
  let high = highs[index]
  let halving = 0
  while halving < 7
    setplot const
    let middle = (low + high)/2
    let inp_value = common + middle/2
    let inn_value = common - middle/2
    alter vinp_dc dc = $&inp_value
    alter vinn_dc dc = $&inn_value
    tran 5p 0.95n
    let decision = v(q)[length(v(q)) - 1]
    set decision_value = "$&decision"
    setplot const
    destroy all
    if $decision_value > half
      let high = middle
    else
      let low = middle
    end
    let halving = halving + 1
  end
  let threshold_mv = 500*(low + high)
  set threshold_value = "$&threshold_mv"
  set code_value = "$&code"
  if (low > lows[index]) and (high < highs[index])
    echo "threshold_mv_$code_value = $threshold_value"
  else
    echo "the threshold search at code $code_value ended on its window edge"
  end
  let index = index + 1
end

* Resolve -10 mV on the second clock edge and +10 mV on the third, at trim code 32
alter vtrim5 dc = $&supply
alter vtrim4 dc = 0
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
alter vinp_dc dc = $&common
alter vinn_dc dc = $&common
alter @vinp_step[pulse] = [ 0.005 -0.005 0.9n 20p 20p 1.23n 2.5n ]
alter @vinn_step[pulse] = [ -0.005 0.005 0.9n 20p 20p 1.23n 2.5n ]
tran 2p 4.2n
let clock_second = -1
let clock_third = -1
let q_rise = -1
let q_fall = -1
meas tran clock_second when v(clk)=$&const.half rise=2
meas tran clock_third when v(clk)=$&const.half rise=3
meas tran q_fall when v(q)=$&const.half fall=1 td=1.5n
meas tran q_rise when v(q)=$&const.half rise=1 td=2.75n
let resolve_fall_ps = 1e12*(q_fall - clock_second)
let resolve_rise_ps = 1e12*(q_rise - clock_third)
echo "resolve_rise_ps = $&resolve_rise_ps"
echo "resolve_fall_ps = $&resolve_fall_ps"
.endc
.end
