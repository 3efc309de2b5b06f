* Demultiplexer 1:4
.subckt demux4 d clk rst start1 start0 q3 q2 q1 q0 clk200 vdd vss

* Local cells
* Gates are minimum length with 0.42 um nfets and pfets twice as wide, widened where they stack.
.subckt inverter in out vdd vss params: wn=0.42 wp=0.84
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends inverter

* Delay stage, minimum width and 0.5 um long
* Two of them hold the shift until the slicer has decided, and their delay follows the slicer's over
* the corners.
.subckt delaystage in out vdd vss params: wn=0.42 wp=0.84
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.5 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.5 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends delaystage

* Weak inverter that keeps a latch node
* The nfet is 3 um long, so that a transmission gate lifts the node above 1.3 V against it at
* ss_cold, and the pfet 1 um long, since the gate's nfet alone outpulls it.
.subckt keeper in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends keeper

* Transmission gate, on while on is high
* The pfet is doubled, since it alone pulls a latch node high against the keeper's nfet.
.subckt pass a b on onb vdd vss
XMN a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP a onb b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends pass

* Series pfets tripled
.subckt nor2 a b out vdd vss params: wn=0.42 wp=1.26
XMPA stack a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB out b stack vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends nor2

* Static flip-flop on the falling clock edge, without set or clear
* The master node m, its inverse mb and the slave node s (the inverse of q) serve as outputs too.
* Inverters doubled, since each drives a keeper's 3 um gate besides its load.
.subckt flipflop d m mb s q ck ckb vdd vss
Xmasterin d m ck ckb vdd vss pass
Xmaster m mb vdd vss inverter wn=0.84 wp=1.68
Xmasterkeep mb m vdd vss keeper
Xslavein mb s ckb ck vdd vss pass
Xslave s q vdd vss inverter wn=0.84 wp=1.68
Xslavekeep q s vdd vss keeper
.ends flipflop

* Shift register stage, static master and dynamic slave
* The slave node s holds its charge only while the clock is high, at most 625 ps between refreshes.
* The master keeps its sample while the clock is stopped low, since a word latch may read it then.
* Master inverter doubled for its keeper's gate, slave inverter minimum for one transmission gate.
.subckt shiftstage d s q ck ckb vdd vss
Xmasterin d m ck ckb vdd vss pass
Xmaster m mb vdd vss inverter wn=0.84 wp=1.68
Xmasterkeep mb m vdd vss keeper
Xslavein mb s ckb ck vdd vss pass
Xslave s q vdd vss inverter
.ends shiftstage

* First shift register stage, with a clocked keeper in its master
* The slicer's decision arrives late in the open phase. The keeper is off while the master is open,
* so that it does not slow the master node, and on while it is shut, so that the stage stays static.
* Keeper devices minimum, since nothing fights them.
.subckt inputstage d s q ck ckb vdd vss
Xmasterin d m ck ckb vdd vss pass
Xmaster m mb vdd vss inverter wn=0.84 wp=1.68
XMKP1 keeptop mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP2 m ck keeptop vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN2 m ckb keepfoot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN1 keepfoot mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslavein mb s ckb ck vdd vss pass
Xslave s q vdd vss inverter
.ends inputstage

* Last shift register stage, read only at its slave node
.subckt shiftend d s ck ckb vdd vss
Xmasterin d m ck ckb vdd vss pass
Xmaster m mb vdd vss inverter wn=0.84 wp=1.68
Xmasterkeep mb m vdd vss keeper
Xslavein mb s ckb ck vdd vss pass
.ends shiftend

* Static word latch, open while en is high
* Its input comes through two transmission gates, too weak against a keeper's nfet, so that nfet
* is switched off by enb while the latch is open. The keeper's pfet is 1 um long, as in keeper.
* The output inverter is 0.64/1.28 um for the wire to the word logic.
.subckt wordlatch d q en enb vdd vss
Xin d store en enb vdd vss pass
Xout store q vdd vss inverter wn=0.64 wp=1.28
XMKP store q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN store q keepstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKS keepstack enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends wordlatch

* Delay and invert the clock
* The register shifts on the falling edge of clocklate, 330 to 580 ps after clk rises over the
* corners, once the slicer clocked by clk has decided. The falling slicer's last bit of a burst is
* taken this way, though the postamble gives its clock no further edge.
* The third stage is doubled for the clock gate and the word window that it drives.
Xdelay1 clk delay1 vdd vss delaystage
Xdelay2 delay1 delay2 vdd vss delaystage
Xdelay3 delay2 clocklate vdd vss inverter wn=0.84 wp=1.68

* Gate the clock with reset
* ck follows clocklate while rst is low and stays low in reset, so that every counter master is shut
* then. Each carries fourteen transmission gates and a keeper device, about 20 fF. Series nfets of
* the NAND gate doubled.
Xrstb rst rstb vdd vss inverter
XMCKP1 ckb clocklate vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMCKP2 ckb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMCKN1 ckb clocklate clkstack vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMCKN2 clkstack rstb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xck ckb ck vdd vss inverter wn=1.26 wp=2.52

* Decode the start state, lead = start1 and lag = start1 xor start0
* A transmission gate passes start1 while start0 is low, and an inverter fed from start0 and its
* inverse gives not start1 while start0 is high. Pfets doubled, as in the transmission gates.
Xstart0b start0 start0b vdd vss inverter
XMXN1 startx start0b start1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXP1 startx start0 start1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMXP2 startx start1 start0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMXN2 startx start1 start0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Count samples in a Johnson counter, lead takes not lag and lag takes lead
* The states (lead, lag) run 00, 10, 11, 01, and a word is loaded on leaving 01 once armed.
* Reset forces the masters to 00, 01, 11 or 10 for start = 0 to 3, so that the counter first leaves
* 01 after start samples, or after four for start = 0.
Xlead lagb leadnext leadnextb leadb lead ck ckb vdd vss flipflop
Xleadforce start1 leadnext rst rstb vdd vss pass
Xlag lead lagnext lagnextb lagslave lag ck ckb vdd vss flipflop
Xlagforce startx lagnext rst rstb vdd vss pass
Xlagb lag lagb vdd vss inverter

* Arm on leaving 00, cleared while rst is high
* armednext = armed or state 00, an or-and-invert gate of armedb, lead and lag. Stacked devices
* are widened by the stack height.
Xarmed armednext armedmaster armedmasterb armedb armed ck ckb vdd vss flipflop
XMARMCLEAR armedmaster rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAN1 armednext armedb armstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAN2 armstack lead vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAN3 armstack lag vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAP1 armednext armedb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAP2 armednext lead armtop vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMAP3 armtop lag vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Open the word latches while clocklate is low after a load
* A load is the step from 01 to 00 once armed. The masters hold the state after the last falling
* edge through the whole low phase, so the window cannot open at another edge. Series nfets tripled.
XMWP1 wordb armedmaster vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWP2 wordb leadnextb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWP3 wordb lagnextb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWN1 wordb armedmaster wordstack1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMWN2 wordstack1 leadnextb wordstack2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMWN3 wordstack2 lagnextb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xtake clocklate wordb take vdd vss nor2
Xtakeb take takeb vdd vss inverter

* Mark the first word, cleared while rst is high
* A set-reset latch of a NOR gate and an and-or-invert gate, set in state 00 once armed, which is
* first after the first load. Leaving 00 for the first time, leadb falls an inverter delay before
* armed rises, so the set input cannot pulse then. Stacked devices are widened by the stack height.
Xseen rst seenb seen vdd vss nor2
XMEN1 seenb seen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN2 seenb armed seenstack1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMEN3 seenstack1 leadb seenstack2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMEN4 seenstack2 lagb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMEP1 seentop seen vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMEP2 seenb armed seentop vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMEP3 seenb leadb seentop vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMEP4 seenb lagb seentop vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Drive clk200 = lag and seen, as strong as a 0.64/1.28 um inverter for the wire to the word logic
Xclk200 lagb seenb clk200 vdd vss nor2 wn=0.64 wp=2.56

* Shift in samples, newest in shift0
Xshift0 d shift0slave shift0 ck ckb vdd vss inputstage
Xshift1 shift0 shift1slave shift1 ck ckb vdd vss shiftstage
Xshift2 shift1 shift2slave shift2 ck ckb vdd vss shiftstage
Xshift3 shift2 shift3slave ck ckb vdd vss shiftend

* Latch the word from the inverted slave nodes, earliest sample in q0
Xword3 shift0slave q3 take takeb vdd vss wordlatch
Xword2 shift1slave q2 take takeb vdd vss wordlatch
Xword1 shift2slave q1 take takeb vdd vss wordlatch
Xword0 shift3slave q0 take takeb vdd vss wordlatch
.ends demux4
