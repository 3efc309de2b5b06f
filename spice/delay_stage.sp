* Current-starved delay stage
.subckt delay_stage in out vbn vbp vdd vss params: scale=1 switch=1

* Starve the pull-up, same W/L as the bias diode in control_dac
XMPS up vbp vdd vdd sky130_fd_pr__pfet_01v8 w={6*scale} l=0.5 nf=1
+ ad={0.29*6*scale} as={0.29*6*scale} pd={2*(6*scale+0.29)} ps={2*(6*scale+0.29)}

* Switch, strong enough that the sources set the delay
* switch scales it against the sources. A loaded line takes a narrower switch, whose smaller gate and
* gate-drain capacitance let the stage before it settle within a half period.
XMP out in up vdd sky130_fd_pr__pfet_01v8 w={2*scale*switch} l=0.15 nf=1
+ ad={0.29*2*scale*switch} as={0.29*2*scale*switch} pd={2*(2*scale*switch+0.29)} ps={2*(2*scale*switch+0.29)}
XMN out in dn vss sky130_fd_pr__nfet_01v8 w={1*scale*switch} l=0.15 nf=1
+ ad={0.29*1*scale*switch} as={0.29*1*scale*switch} pd={2*(1*scale*switch+0.29)} ps={2*(1*scale*switch+0.29)}

* Starve the pull-down, same W/L as the bias diode in control_dac
XMNS dn vbn vss vss sky130_fd_pr__nfet_01v8 w={2.2*scale} l=0.5 nf=1
+ ad={0.29*2.2*scale} as={0.29*2.2*scale} pd={2*(2.2*scale+0.29)} ps={2*(2.2*scale+0.29)}
.ends delay_stage
