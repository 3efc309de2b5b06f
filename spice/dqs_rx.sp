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

* convert, PMOS pair on the 0.5 V stage output into two mirrors of opposite sense
* Build two converters whose outputs rise on opposite input edges, so that the output latch below takes
* both of its edges from the same kind of transition. A single converter, gain stage and inverter made the
* rising and falling edges through different device types and spread the duty error from -47 to +36 ps.
* tail 24 um, 12 times the reference, so that each of the four branches carries 75 uA
* At 16 um each branch carried 50 uA and the slower o1a and o1b made the receiver 130 ps later at ss.
XMT2 tail2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=8 ad=6.96 as=6.96 pd=28.64 ps=28.64
* pair halves 13.5 x 0.35 um lvt, the old 27 um pair split between the two mirrors
* Each side keeps 9.5 um2 of gate, as in the single converter, for about 3 mV of offset sigma at the pads.
XMC1A mna sp tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.35 nf=2 ad=3.915 as=3.915 pd=14.66 ps=14.66
XMC2A o1a sn tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.35 nf=2 ad=3.915 as=3.915 pd=14.66 ps=14.66
XMC2B mnb sn tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.35 nf=2 ad=3.915 as=3.915 pd=14.66 ps=14.66
XMC1B o1b sp tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.35 nf=2 ad=3.915 as=3.915 pd=14.66 ps=14.66
* mirrors 4 x 0.35 um, one finger of the old mirror each
* A 10 x 0.5 um mirror shortened the high phase by 60 to 108 ps at ss_cold.
XMMA1 mna mna vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMA2 o1a mna vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMB1 mnb mnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMB2 o1b mnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* clamp each output to its mirror diode, 20 kohm
* Keep o1a and o1b off the rails, since a read's first edge after static low left them later than the steady edges.
* The resistors carry no current where the mirrors balance, so they set no offset.
XRCA o1a mna vss sky130_fd_pr__res_high_po w=1 l=60.4
XRCB o1b mnb vss sky130_fd_pr__res_high_po w=1 l=60.4

* gain on each output, a copy of one mirror finger against a quarter of the converter tail
* Trip where the mirror balances at every corner, because an inverter's trip sits 0.15 V below the diode and gave 11 to 19 mV of offset.
XMGAN o2a o1a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGAP o2a pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=7.16 ps=7.16
XMGBN o2b o1b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGBP o2b pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=7.16 ps=7.16

* restore full swing into a latch, 1 to 2 um inverters with a cross-coupled pair of the same size
* Hold each latch node until both sides have switched, so that a fast edge on one side and a slow one on the
* other meet at a crossing that is the same for both output edges. On a 16 um tail a pair of half the size left
* the high phase 21 to 37 ps short, and one of 1.2 times the size put the falling edge over 625 ps late at fs.
XMIAN ia o2a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIAP ia o2a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBN ib o2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIBP ib o2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKAN ia ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKAP ia ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKBN ib ia vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKBP ib ia vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drive out from ib, out rises when inp leads, with a dummy of the same size on ia to keep the latch balanced
XMOBN out ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOBP out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOAN balance ia vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOAP balance ia vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
