* Front end bench

* supplies, one per block to read each current
Vpad vddpad 0 {vdd}
Vpre vddpre 0 {vdd}
Vlad vddlad 0 {vdd}
Vdqs vdddqs 0 {vdd}
Vsharp vddsharp 0 {vdd}
Vstep vddstep 0 {vdd}

* drive DQ through 40 ohm, DC level set in the control block
Vdq dqsrc 0 dc 0.25 ac 1
Rdq dqsrc dqpad 40
Xpaddq dqpad dqin vddpad 0 pad_rx

* set vref by code, code 32 to start
Vc5 c5 0 {vdd}
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Xladder c5 c4 c3 c2 c1 c0 vref vddlad 0 vref_ladder

* preamp into both slicers at trim code 32, clocked at 800 MHz
Xpre dqin vref 0 outp outn vddpre 0 preamp
Vslc vddslc 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 0.3n 50p 50p 575p 1.25n)
Vclkb clkb 0 PULSE({vdd} 0 0.3n 50p 50p 575p 1.25n)
Vtrimh trimh 0 {vdd}
Xslicerr outp outn clk trimh 0 0 0 0 0 qr qbr vddslc 0 slicer
Xslicerf outp outn clkb trimh 0 0 0 0 0 qf qbf vddslc 0 slicer

* estimate 150 um of route to the slicers at 10 fF a net
Cwirep outp 0 10f
Cwiren outn 0 10f

* set the strobe pad levels through the 40 ohm driver and the 60 ohm termination
* The slow burst swings each pad from 50 to 250 mV, +-200 mV differential with 150 ps 20-80 % edges.
.param slow_low = {0.05/0.6}
.param slow_high = {0.25/0.6}

* hold idle high while the strobe is undriven, low from 0.5 ns after it is driven low until the postamble
Vidle idle 0 PWL(0 {vdd} 1.5n {vdd} 1.55n 0 14n 0 14.05n {vdd})

* drive the slow burst, undriven to 1 ns, low for 2T, eight cycles, low, released at 14.5 ns
Vslowtbase slowtbase 0 PWL(0 0 1n 0 1.02n {slow_low} 14.5n {slow_low} 14.52n 0)
Vslowcbase slowcbase 0 PWL(0 0 1n 0 1.02n {slow_high} 14.5n {slow_high} 14.52n 0)
Vslowt dqstsrc slowtbase PULSE(0 {slow_high - slow_low} 3.5n 250p 250p 375p 1.25n 8)
Vslowc dqscsrc slowcbase PULSE(0 {slow_low - slow_high} 3.5n 250p 250p 375p 1.25n 8)
Rdqst dqstsrc dqstpad 40
Rdqsc dqscsrc dqscpad 40
Xpadt dqstpad dqstin vddpad 0 pad_rx
Xpadc dqscpad dqscin vddpad 0 pad_rx
Xdqs dqstin dqscin idle dqsout vdddqs 0 dqs_rx
Cdqs dqsout 0 10f

* drive the sharp burst, 0 V to vddq behind the driver (300 mV on each pad at tt) with 80 ps edges, same sequence
Vsharpcbase sharpcbase 0 PWL(0 0 1n 0 1.02n {vddq} 14.5n {vddq} 14.52n 0)
Vsharpt sharptsrc 0 PULSE(0 {vddq} 3.5n 80p 80p 545p 1.25n 8)
Vsharpc sharpcsrc sharpcbase PULSE(0 {-vddq} 3.5n 80p 80p 545p 1.25n 8)
Rsharpt sharptsrc sharptpad 40
Rsharpc sharpcsrc sharpcpad 40
Xpadst sharptpad sharptin vddpad 0 pad_rx
Xpadsc sharpcpad sharpcin vddpad 0 pad_rx
Xdqssharp sharptin sharpcin idle sharpout vddsharp 0 dqs_rx
Csharp sharpout 0 10f

* step a second ladder from code 0 to 63 into a preamp's inn
Vcode stepcode 0 PULSE(0 {vdd} 1n 50p 50p 100n 200n)
Xladstep stepcode stepcode stepcode stepcode stepcode stepcode vrefstep vddstep 0 vref_ladder
Vstepinp stepinp 0 0.15
Xprestep stepinp vrefstep 0 stepoutp stepoutn vddstep 0 preamp

.control
set num_threads=1
op
set opname = $curplot
setplot const
let vddv = {$opname}.v(vddpre)

* sweep all 64 codes
let vr = vector(64)
let k = 0
while k < 64
  let b5 = floor(k/32)
  let b4 = floor(k/16) - 2*floor(k/32)
  let b3 = floor(k/8) - 2*floor(k/16)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b0 = k - 2*floor(k/2)
  alter vc5 dc = b5*vddv
  alter vc4 dc = b4*vddv
  alter vc3 dc = b3*vddv
  alter vc2 dc = b2*vddv
  alter vc1 dc = b1*vddv
  alter vc0 dc = b0*vddv
  op
  set opname = $curplot
  setplot const
  let vr[k] = {$opname}.v(vref)
  if k eq 32
    let ladder_ua = -1e6*{$opname}.i(vlad)
  end
  let k = k + 1
end
let steps = vr[1,63] - vr[0,62]
let vref_code0_mv = 1000*vr[0]
let vref_code32_mv = 1000*vr[32]
let vref_code63_mv = 1000*vr[63]
let vref_max_step_mv = 1000*vecmax(steps)
let vref_min_step_mv = 1000*vecmin(steps)
echo "vref_code0_mv = $&vref_code0_mv"
echo "vref_code32_mv = $&vref_code32_mv"
echo "vref_code63_mv = $&vref_code63_mv"
echo "vref_max_step_mv = $&vref_max_step_mv"
echo "vref_min_step_mv = $&vref_min_step_mv"
echo "ladder_ua = $&ladder_ua"

* return to code 32, then bias the pad at vref
alter vc5 dc = vddv
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
op
set opname = $curplot
setplot const
let term_ohm = 40*{$opname}.v(dqpad)/({$opname}.v(dqsrc) - {$opname}.v(dqpad))
let dqlevel = {$opname}.v(vref)*(40 + term_ohm)/term_ohm
alter vdq dc = dqlevel
op

* take the input pair's and the tail's margins to saturation, source-drain voltage less the model's vdsat
let pair_margin = v(xpre.tail) - v(outn) - @m.xpre.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
let tail_margin = v(vddpre) - v(xpre.tail) - @m.xpre.xmt.msky130_fd_pr__pfet_01v8[vdsat]
set opname = $curplot
setplot const
let preamp_cm_mv = 500*({$opname}.v(outp) + {$opname}.v(outn))
let preamp_pair_margin_mv = 1000*{$opname}.pair_margin
let preamp_tail_margin_mv = 1000*{$opname}.tail_margin
let preamp_ua = -1e6*{$opname}.i(vpre)
let dqs_ua = -1e6*{$opname}.i(vdqs)
echo "term_ohm = $&term_ohm"
echo "preamp_cm_mv = $&preamp_cm_mv"
echo "preamp_ua = $&preamp_ua"
echo "preamp_pair_margin_mv = $&preamp_pair_margin_mv"
echo "preamp_tail_margin_mv = $&preamp_tail_margin_mv"
echo "dqs_ua = $&dqs_ua"

* take gain from the pad, and the pad's capacitance
ac dec 3 1e6 1e9
let gain = abs(v(outp) - v(outn))/abs(v(dqpad) - v(vref))
let padcap = imag((v(dqsrc) - v(dqpad))/(40*v(dqpad)))/(2*pi*frequency)
meas ac gain_dc find gain at=1e6
meas ac gain_1ghz find gain at=1e9
meas ac cap_1ghz find padcap at=1e9
set opname = $curplot
setplot const
let preamp_gain_dc = {$opname}.gain_dc
let preamp_gain_1ghz = {$opname}.gain_1ghz
let pad_cap_ff = 1e15*{$opname}.cap_1ghz
echo "preamp_gain_dc = $&preamp_gain_dc"
echo "preamp_gain_1ghz = $&preamp_gain_1ghz"
echo "pad_cap_ff = $&pad_cap_ff"

* run the strobe burst and the ladder step
let halfv = vddv/2
let lsb = vr[63]/63
set halfv = "$&halfv"
tran 2p 45n 0 5p
meas tran dqs_high trig v(dqsout) val=$halfv td=7.375n rise=1 targ v(dqsout) val=$halfv td=7.375n fall=1
meas tran dqs_period trig v(dqsout) val=$halfv td=7.375n rise=1 targ v(dqsout) val=$halfv td=7.375n rise=2
meas tran dqs_sharp_high trig v(sharpout) val=$halfv td=7.29n rise=1 targ v(sharpout) val=$halfv td=7.29n fall=1
meas tran dqs_idle_start find v(dqsout) at=0.9n
meas tran dqs_idle_end find v(dqsout) at=17n
meas tran dqs_sharp_idle_start find v(sharpout) at=0.9n
meas tran dqs_sharp_idle_end find v(sharpout) at=17n
meas tran vref_final find v(vrefstep) at=45n
set opname = $curplot
setplot const
let vref_settled = vr[63] - lsb
set vref_settled = "$&vref_settled"
setplot $opname
meas tran ladder_done when v(vrefstep)=$vref_settled cross=last
setplot const
let dqs_duty_error_ps = 1e12*({$opname}.dqs_high - 625e-12)
let dqs_period_ps = 1e12*{$opname}.dqs_period
let dqs_duty_sharp_ps = 1e12*({$opname}.dqs_sharp_high - 625e-12)
let dqs_idle_v = max(max({$opname}.dqs_idle_start, {$opname}.dqs_idle_end), max({$opname}.dqs_sharp_idle_start, {$opname}.dqs_sharp_idle_end))
let ladder_settle_ns = 1e9*({$opname}.ladder_done - 1e-9)
echo "dqs_duty_error_ps = $&dqs_duty_error_ps"
echo "dqs_duty_sharp_ps = $&dqs_duty_sharp_ps"
echo "dqs_period_ps = $&dqs_period_ps"
echo "dqs_idle_v = $&dqs_idle_v"
echo "ladder_settle_ns = $&ladder_settle_ns"
.endc

.end
