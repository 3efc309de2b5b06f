* Strobe receiver
.subckt dqs_rx inp inn idle out vdd vss

* bias reference, as in the preamp
XRB vdd nb vss sky130_fd_pr__res_high_po w=0.5 l=60
XMB1 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 pb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hold pb, two 25 x 25 um MIM cells, about 2.5 pF
* A burst's start kicked pb by up to 17 mV through the sources' gate-drain capacitance and left a read's first pulse 3 to 8 ps early.
XCB pb vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=2

* input stage, the preamp's pair and loads on a split tail with peaking
* Peak the stage against the channel's loss, since a read's first edge after static low left the channel about 31 ps late.
* tail halves, 24 um each, so that the pair's current is unchanged
XMTN tailn pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=12 ad=6.96 as=6.96 pd=30.96 ps=30.96
XMTP tailp pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=12 ad=6.96 as=6.96 pd=30.96 ps=30.96
* degenerate, about 610 ohm, for a DC gain of 1.65 against 2.76 at tt, so that the idle leg still gives 100 mV or more
XRS tailn tailp vss sky130_fd_pr__res_high_po w=2 l=2.5
* zero at about 270 MHz, 22 x 22 um MIM of about 0.98 pF, which lifts the gain to 2.2 at 800 MHz against the channel's 5 dB there
* A 20 x 20 um cell left the first rising edge 14 ps late at ff, and 23 x 23 um 14 ps early at ss_cold.
XCS tailn tailp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* pair 88 x 0.18 um standard threshold, as in the preamp
XMP1 sn inp tailn vdd sky130_fd_pr__pfet_01v8 w=88 l=0.18 nf=8 ad=25.52 as=25.52 pd=92.64 ps=92.64
XMP2 sp inn tailp vdd sky130_fd_pr__pfet_01v8 w=88 l=0.18 nf=8 ad=25.52 as=25.52 pd=92.64 ps=92.64
XRLN sn vss vss sky130_fd_pr__res_high_po w=2 l=8.3
XRLP sp vss vss sky130_fd_pr__res_high_po w=2 l=8.3

* switch the idle offset, a 1.2x load leg on sp that gives 101 to 127 mV of input offset over the corners behind the peaking
* Apply the offset only while idle is high, so that an undriven strobe reads low and a driven one has no offset.
XROP sp op vss sky130_fd_pr__res_high_po w=2 l=10
XMOP op idle vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* match the leg's capacitance on sn with a dummy that is always off
XRON sn on vss sky130_fd_pr__res_high_po w=2 l=10
XMON on vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* convert, PMOS pair on the 0.5 V stage output with an NMOS mirror, 8 times the reference
* Size the pair and the mirror for about 3 mV of offset sigma at the pads behind the undegenerated stage.
XMT2 tail2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=20.64 ps=20.64
* pair 27 x 0.35 um lvt, 9.5 um2 a side
* Take the shortest lvt length for transconductance, since the 0.5 um pair left o1 slow to leave the rail.
XMC1 mn sp tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=27 l=0.35 nf=4 ad=7.83 as=7.83 pd=29.32 ps=29.32
XMC2 o1 sn tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=27 l=0.35 nf=4 ad=7.83 as=7.83 pd=29.32 ps=29.32
* mirror 8 x 0.35 um in two 4 um fingers, nine times the old gate area
* A 10 x 0.5 um mirror shortened the high phase by 60 to 108 ps at ss_cold.
XMM1 mn mn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
XMM2 o1 mn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
* clamp o1 to the mirror diode, 20 kohm
* Keep o1 off the rails, since a read's first edge after static low left it later than the steady edges.
* The resistor carries no current where the mirror balances, so it sets no offset.
XRC o1 mn vss sky130_fd_pr__res_high_po w=1 l=60.4

* gain on o1, two copies of one mirror finger against two copies of a quarter of the converter tail
* Trip where the mirror balances at every corner, because an inverter's trip sits 0.15 V below the diode and gave 11 to 19 mV of offset.
* Keep to two copies, since five loaded o1 enough to spread the duty error to 32 ps sigma at ss.
XMG1N o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG1P o2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 m=2 ad=1.16 as=1.16 pd=5.16 ps=5.16

* restore full swing, out rises when inp leads
* Set the trip with a 1.1 to 1.3 um ratio, so that the slow rise of o2 on its 120 uA pull-up ends the high phase on time.
XMI2N out o2 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMI2P out o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends
