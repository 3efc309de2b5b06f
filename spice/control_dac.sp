* Delay line control DAC
.subckt control_dac code5 code4 code3 code2 code1 code0 vbn vbp vdd vss

* Hold the resistor at one gate-source voltage, so the reference drops little at ss
* 22 squares of xhigh_po, about 44 kohm, for a reference near 13 uA
XRREF sense vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=15.3
* Long lvt device, low gate-source voltage and little spread
XMSET loop sense vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 m=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* Wide lvt follower, small gate-source voltage
XMFOL top loop sense vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mirror in lvt, about 0.3 V less gate-source voltage than the plain device, for headroom over sense at ss_cold
* 2 um long, for a small copy error into ref, which sits at about twice the drain-source voltage
XMPD top top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 m=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL loop top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 m=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* Start the loop from zero current, then switch off
* Weak pull-up, 8 um long, on whenever vdd is up
XMSL kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* Turned on by sense, which the resistor holds at 0 V until current flows
* lvt and 2 um wide, so 0.5 V on sense overpowers the pull-up at ss_cold
XMSO kick sense vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* Pulls the mirror's gate down while kick is high
XMSK top kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* Copy the reference into the unit gate, 2 LSB, same lvt device as the mirror
XMPR ref top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 m=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* Unit gate diode, 2 um long to match the unit sources
XMREF ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Base current, 24 LSB, holds code 0 short of the stall at ff
XMB cb ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m=24
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB vbp vdd cb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=24
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Binary weighted unit sources, one LSB each
XM5 c5 ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m=32
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 c4 ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 c3 ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 c2 ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1 c1 ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0 c0 ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Code switches, scaled with their sources
XS5 vbp code5 c5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=32
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 vbp code4 c4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 vbp code3 c3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 vbp code2 c2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 vbp code1 c1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0 vbp code0 c0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS bias diode, four stages' pull-up sources, for settling
XMDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 m=4
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

* Mirror into the NMOS bias diode, four stages' pull-down sources
XMMP vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 m=4
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDN vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.5 nf=1 m=4
+ ad=0.638 as=0.638 pd=4.98 ps=4.98

* Decouple the bias against stage kickback
XCP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCN vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends control_dac
