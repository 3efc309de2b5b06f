* Preamplifier
.subckt preamp inp inn cal outp outn vdd vss

* invert cal
XMCN calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCP calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input switches, about 60 ohm on so the pad pole stays above 10 GHz
XMSP inp calb gp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
XMSC inn cal gp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
* match the inp switch on the vref side
XMSN inn vdd gn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16

* bias reference, about 30 uA
* Set the reference by vdd minus one lvt Vgs over a load-type resistor, so the output common mode tracks the loads' sheet resistance.
XRB vdd nb vss sky130_fd_pr__res_high_po w=0.5 l=60
XMB1 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 pb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 24 times the reference
XMT tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=24 ad=13.92 as=13.92 pd=61.92 ps=61.92

* input pair, 88 x 0.18 um standard threshold
* Take the standard threshold, since the lvt pair's source sat so low at ff, 1.71 V, 105 C that the pair left saturation and the gain fell to 1.17.
* The short length keeps the tail in saturation at ss, 1.71 V, -40 C and the pad under 210 fF.
XMP1 outn gp tail vdd sky130_fd_pr__pfet_01v8 w=88 l=0.18 nf=8 ad=25.52 as=25.52 pd=92.64 ps=92.64
XMP2 outp gn tail vdd sky130_fd_pr__pfet_01v8 w=88 l=0.18 nf=8 ad=25.52 as=25.52 pd=92.64 ps=92.64

* loads, 1.55 kohm for a 0.48 V output common mode
XRLP outp vss vss sky130_fd_pr__res_high_po w=2 l=8.3
XRLN outn vss vss sky130_fd_pr__res_high_po w=2 l=8.3
.ends
