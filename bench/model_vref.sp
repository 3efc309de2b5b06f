* Vref ladder at every code for the model

* Supply
Vdd vdd 0 {vdd}

* Ladder, code set by the sweep, into the preamp's reference input
* The slicers behind the preamp are left out, because they carry no DC current and slow each operating point fivefold.
Vcode5 code5 0 0
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Xladder code5 code4 code3 code2 code1 code0 vref vdd 0 vref_ladder
Vpad pad_in 0 0.15
Xpreamp pad_in vref 0 outp outn vdd 0 preamp

* Use the KLU solver, which runs these decks many times faster than the default one
.option klu

.control
set num_threads=1

* Read the supply
op
let supply = v(vdd)
set supply_value = "$&supply"
setplot const
let supply = $supply_value
let code = 0

* Sweep every Vref code
while code < 64
  setplot const
  let level5 = supply*(floor(code/32) - 2*floor(code/64))
  let level4 = supply*(floor(code/16) - 2*floor(code/32))
  let level3 = supply*(floor(code/8) - 2*floor(code/16))
  let level2 = supply*(floor(code/4) - 2*floor(code/8))
  let level1 = supply*(floor(code/2) - 2*floor(code/4))
  let level0 = supply*(code - 2*floor(code/2))
  alter vcode5 dc = $&level5
  alter vcode4 dc = $&level4
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  op
  let vref_mv = 1000*v(vref)
  set vref_value = "$&vref_mv"
  set code_value = "$&const.code"
  setplot const
  destroy all
  echo "vref_mv_$code_value = $vref_value"
  let code = code + 1
end

.endc

.end
