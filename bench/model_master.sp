* Master line delay at each DLL code
.include $ROOT/spice/master_line.sp
.include $ROOT/spice/phase_detector.sp
.include $ROOT/spice/master_dll.sp

* Supply
Vdd vdd 0 {vdd}

* Reference clock, 800 MHz through 50 ohm with 50 ps edges
* Start it high, so that the inverting replica's output rises one stage after 100 ps, where the clock rose without it.
Vclock clock_source 0 pulse({vdd} 0 100p 50p 50p 575p 1.25n)
Rclock clock_source ref 50

* DAC code pins, set by the sweep
Vcode5 code5 0 0
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Xdac code5 code4 code3 code2 code1 code0 vbn vbp vdd 0 control_dac

* Replica stage in front of the line, loaded by the reference buffer, as in master_dll
Xreplica ref line_in vbn vbp vdd 0 replica_stage
Xreference_buffer line_in reference_buffered vdd 0 clock_buffer

* Line with its dummy next stage and the detector's clock buffer on its output, as in master_dll
Xline line_in out vbn vbp vdd 0 master_line
Xline_next out line_next vbn vbp vdd 0 delay_stage
Xbuffer out buffered vdd 0 clock_buffer
Cwire_buffered buffered 0 10f

* No bias load beside the master line's own
* The slave and deskew lines take slave_bias, a DAC of their own, so the master's DAC carries only the
* master line, the replica stage and the dummy next stage.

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
let half = supply/2
let code = 0

* Sweep every code, following the replica's second rising edge through the line stage by stage
* Each stage's following edge answers the edge before it while no stage takes half a period, so a pulse that the
* line dropped while it started from rest is not counted. A code counts as stalled when the output no longer
* swings across the rails in the last 1.25 ns, or when a stage takes half a period or more.
* The run lasts 5.85 ns, because at ss_cold the start-up pulses of codes 1 to 3 still swung across the rails
* at 4.6 ns while codes 4 to 9 did not, and from 4.6 ns on every code up to 10 stays stalled.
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
  tran 5p 5.85n 0 20p
  meas tran top max v(out) from=4.6n to=5.85n
  meas tran bottom min v(out) from=4.6n to=5.85n
  let toggling = (top gt 0.75*const.supply) and (bottom lt 0.25*const.supply)
  let delay_ps = -1
  if toggling
    let edge_in = -1
    meas tran edge_in when v(line_in)=$&const.half rise=2
    let edge = edge_in
    let longest = 0
    let stage = 1
    while stage le 8
      let following = -1
      if stage eq 8
        meas tran following when v(out)=$&const.half rise=1 td=$&edge
      else
        if stage eq 2*floor(stage/2)
          meas tran following when v(xline.t$&stage)=$&const.half rise=1 td=$&edge
        else
          meas tran following when v(xline.t$&stage)=$&const.half fall=1 td=$&edge
        end
      end
      if following le edge
        let longest = 1
      else
        if following - edge gt 0.625n
          let longest = 1
        end
        let edge = following
      end
      let stage = stage + 1
    end
    if longest eq 0
      let delay_ps = 1e12*(edge - edge_in)
    end
  end
  set delay_value = "$&delay_ps"
  set code_value = "$&const.code"
  setplot const
  destroy all
  echo "master_delay_ps_$code_value = $delay_value"
  let code = code + 1
end
.endc

.end
