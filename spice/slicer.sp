* StrongARM slicer
.subckt slicer inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss

* Invert clock for the PMOS tail and resets, sized to drive the 10 um tail in about 25 ps
XMCP clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCN clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Tail switch, 10 um so the tail reaches 1.4 V within 100 ps of the clock
XMT tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32

* Input pair, lvt at 0.35 um minimum length, bodies on the tail for headroom at ss_cold, about 20 fF a gate
XM1 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM2 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* Cross-coupled PMOS, carry the first-stage current into the outputs
XM3 op on fp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 on op fn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cross-coupled NMOS, 1 um because 2 um pulled the output common mode down and slowed the decision
XM5 op on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 on op vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reset all four nodes low while clk is low, small to keep the output load light
XMR1 fp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2 fn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR3 op clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR4 on clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR latch, NOR, set by on, sized for one demux4 input
XNP1 q1 op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNP2 q qb q1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNN1 q op vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNN2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNP3 qb1 on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNP4 qb q qb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNN3 qb on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNN4 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Drive the unit gates, inverter strength in step with the units it drives
* The tail kicks every unit gate as it rises, so each gate node must see the same source impedance per unit.
XIPB5 trimb5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=32 m=32
XINB5 trimb5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=32 m=32
XIPT5 trimt5 trimb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=32 m=32
XINT5 trimt5 trimb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=32 m=32
XIPB4 trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=16 m=16
XINB4 trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=16 m=16
XIPT4 trimt4 trimb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=16 m=16
XINT4 trimt4 trimb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=16 m=16
XIPB3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=8 m=8
XINB3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=8 m=8
XIPT3 trimt3 trimb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=8 m=8
XINT3 trimt3 trimb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=8 m=8
XIPB2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
XINB2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
XIPT2 trimt2 trimb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
XINT2 trimt2 trimb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
XIPB1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2
XINB1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2
XIPT1 trimt1 trimb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2
XINT1 trimt1 trimb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2
XIPB0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
XINB0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
XIPT0 trimt0 trimb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
XINT0 trimt0 trimb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
* Tie the fixed unit gates through the same inverters
XIPON fixon vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
XINON fixon vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
XIPOFF fixoff vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
XINOFF fixoff vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1

* Load trimt and the fixed gates like trimb, so every unit gate node sees the same capacitance
XDP5 trimd5 trimt5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=32 m=32
XDN5 trimd5 trimt5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=32 m=32
XDP4 trimd4 trimt4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=16 m=16
XDN4 trimd4 trimt4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=16 m=16
XDP3 trimd3 trimt3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=8 m=8
XDN3 trimd3 trimt3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=8 m=8
XDP2 trimd2 trimt2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
XDN2 trimd2 trimt2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
XDP1 trimd1 trimt1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2
XDN1 trimd1 trimt1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2
XDP0 trimd0 trimt0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
XDN0 trimd0 trimt0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
XDPfixon fixond fixon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
XDNfixon fixond fixon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
XDPfixoff fixoffd fixoff vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
XDNfixoff fixoffd fixoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1

* Trim units from the tail, binary weighted, gates switched by the code, 0.65 um long for a step near 5 mV at tt
* Both sides hold the same devices, so at code 32 current and drain load balance.
XUP5 fp trimb5 tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=32 m=32
XUN5 fn trimt5 tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=32 m=32
XUP4 fp trimb4 tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=16 m=16
XUN4 fn trimt4 tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=16 m=16
XUP3 fp trimb3 tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=8 m=8
XUN3 fn trimt3 tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=8 m=8
XUP2 fp trimb2 tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
XUN2 fn trimt2 tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
XUP1 fp trimb1 tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2
XUN1 fn trimt1 tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2
XUP0 fp trimb0 tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
XUN0 fn trimt0 tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
XUPF fp fixoff tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
XUNF fn fixon tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
.ends slicer
