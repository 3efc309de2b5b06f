* Preamp gain, pole and offset for the model

* Supply
Vdd vdd 0 {vdd}

* DQ through the 40 ohm driver into the pad receiver
Vdq dq_source 0 dc 0.15 ac 1
Rdq dq_source pad 40
Xpad pad pad_in vdd 0 pad_rx

* Ladder at code 32
Vcode5 code5 0 {vdd}
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Xladder code5 code4 code3 code2 code1 code0 vref vdd 0 vref_ladder

* Preamp into both slicers, clocks low and trims at code 32
Xpreamp pad_in vref 0 outp outn vdd 0 preamp
Cwire_outp outp 0 8f
Cwire_outn outn 0 8f
Vtrim trim_high 0 {vdd}
Xslicer_r outp outn 0 trim_high 0 0 0 0 0 qr qrb vdd 0 slicer
Xslicer_f outp outn 0 trim_high 0 0 0 0 0 qf qfb vdd 0 slicer

* Use the KLU solver, which runs these decks many times faster than the default one
.option klu

.control
set num_threads=1

* Put the pad on Vref, through the termination's divider
op
let ratio = v(pad)/v(dq_source)
let target = v(vref)/ratio
set target_value = "$&target"
set ratio_value = "$&ratio"
setplot const
destroy all
let ratio = $ratio_value
alter vdq dc = $target_value
op
let pad_error_uv = 1e6*(v(pad) - v(vref))
let output_mv = 1000*(v(outp) - v(outn))
let common_mode_mv = 500*(v(outp) + v(outn))
echo "pad_ratio = $&const.ratio"
echo "pad_error_uv = $&pad_error_uv"
echo "balanced_output_mv = $&output_mv"
echo "common_mode_mv = $&common_mode_mv"

* Take the gain from the pad to the differential output, and its -3 dB point
ac dec 20 1e6 2e10
let gain = abs(v(outp) - v(outn))/abs(v(pad) - v(vref))
meas ac gain_low find gain at=1e6
let corner_gain = gain_low/sqrt(2)
meas ac pole when gain=$&corner_gain fall=1
echo "preamp_gain = $&gain_low"
echo "preamp_pole_hz = $&pole"
.endc

.end
