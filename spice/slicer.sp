* StrongARM slicer
.subckt slicer inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss

* Invert the clock for the first-stage tail and resets, 4 um pull-down for a fast falling clkb
XMCP clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN clkb clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* First-stage tail, 12 um so the tail rises within about 60 ps at ss
XMT tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=24.58

* Input pair, lvt at 0.35 um, bodies on the tail for headroom at ss_cold, 2.1 um2 of gate a side
XM1 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58
XM2 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58

* Trim pair, half the input pair at the same common mode
* Its gain tracks the input pair's at every corner, so the threshold moves by half the trim gate difference.
XMA1 fp trima tail tail sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMA2 fn trimb tail tail sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Reset the first-stage outputs low while clk is low
XMR1 fp clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 fn clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold the latch outputs high while the first stage is reset, released as fp and fn rise
XMH1 op fp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMH2 on fn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Latch, lvt so it regenerates near mid-supply at ss_cold
XML1 op on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2 on op vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML3 op on x1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XML4 on op x2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Latch foot, switched by the first-stage outputs
* The faster-rising side pulls its latch output down first, and no foot current flows once the latch has decided.
XMI1 x1 fp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMI2 x2 fn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Buffer the latch outputs, so that no load on op or on depends on the state of q
XIP1 onb on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1 onb on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP2 opb op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 opb op vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP3 onbb onb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN3 onbb onb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP4 opbb opb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN4 opbb opb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Drive q and qb, sized for one demux4 input
XDP1 q onbb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN1 q opb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP2 qb opbb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2 qb onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold q and qb between decisions, minimum size so the drivers overpower it
XKP1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN1 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Drive trim ladder A with the inverted code, 2/1 um, a few kohm against a 200 kohm leg
XLPa0 lega0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNa0 lega0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPa1 lega1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNa1 lega1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPa2 lega2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNa2 lega2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPa3 lega3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNa3 lega3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPa4 lega4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNa4 lega4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPa5 lega5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNa5 lega5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Tie the end leg of ladder A high through the same inverter, which places code 32 at zero
XLPae legae vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNae legae vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Ladder A, R-2R with 100 kohm units, trima = vdd*(64 - code)/64 behind 100 kohm
XRal0 lada0 lega0 vss sky130_fd_pr__res_xhigh_po_0p35 l=27.2
XRal1 lada1 lega1 vss sky130_fd_pr__res_xhigh_po_0p35 l=27.2
XRal2 lada2 lega2 vss sky130_fd_pr__res_xhigh_po_0p35 l=27.2
XRal3 lada3 lega3 vss sky130_fd_pr__res_xhigh_po_0p35 l=27.2
XRal4 lada4 lega4 vss sky130_fd_pr__res_xhigh_po_0p35 l=27.2
XRal5 trima lega5 vss sky130_fd_pr__res_xhigh_po_0p35 l=27.2
XRas0 lada0 lada1 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6
XRas1 lada1 lada2 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6
XRas2 lada2 lada3 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6
XRas3 lada3 lada4 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6
XRas4 lada4 trima vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6
XRae lada0 legae vss sky130_fd_pr__res_xhigh_po_0p35 l=27.2

* Invert the code once more for ladder B
XIPn0 trimn0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINn0 trimn0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPn1 trimn1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINn1 trimn1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPn2 trimn2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINn2 trimn2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPn3 trimn3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINn3 trimn3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPn4 trimn4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINn4 trimn4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPn5 trimn5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINn5 trimn5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Drive trim ladder B with the code, same inverters as ladder A
XLPb0 legb0 trimn0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNb0 legb0 trimn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPb1 legb1 trimn1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNb1 legb1 trimn1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPb2 legb2 trimn2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNb2 legb2 trimn2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPb3 legb3 trimn3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNb3 legb3 trimn3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPb4 legb4 trimn4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNb4 legb4 trimn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPb5 legb5 trimn5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNb5 legb5 trimn5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Tie the end leg of ladder B low through the same inverter
XLPbe legbe vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNbe legbe vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Ladder B, trimb = vdd*code/64 behind 100 kohm, so trima + trimb stays at vdd for every code
XRbl0 ladb0 legb0 vss sky130_fd_pr__res_xhigh_po_0p35 l=27.2
XRbl1 ladb1 legb1 vss sky130_fd_pr__res_xhigh_po_0p35 l=27.2
XRbl2 ladb2 legb2 vss sky130_fd_pr__res_xhigh_po_0p35 l=27.2
XRbl3 ladb3 legb3 vss sky130_fd_pr__res_xhigh_po_0p35 l=27.2
XRbl4 ladb4 legb4 vss sky130_fd_pr__res_xhigh_po_0p35 l=27.2
XRbl5 trimb legb5 vss sky130_fd_pr__res_xhigh_po_0p35 l=27.2
XRbs0 ladb0 ladb1 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6
XRbs1 ladb1 ladb2 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6
XRbs2 ladb2 ladb3 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6
XRbs3 ladb3 ladb4 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6
XRbs4 ladb4 trimb vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6
XRbe ladb0 legbe vss sky130_fd_pr__res_xhigh_po_0p35 l=27.2

* Pull both trim gates to 0.28*vdd (0.5 V at tt), 125 kohm, and scale their difference by 0.17 with 48 kohm across
* The trim pair then sees 2*0.17*vdd/64 a code, about 9.5 mV, which moves the threshold by about 4.7 mV.
XRga trima vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.0
XRgb trimb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.0
XRx trima trimb vss sky130_fd_pr__res_xhigh_po_0p35 l=6.5

* Hold the trim gates against kickback, about 100 fF each
XCa trima vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCb trimb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends slicer
