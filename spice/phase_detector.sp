* Phase detector
.subckt phase_detector ref fb early decided vdd vss

* Map ref onto 0.2 to 0.8 V (vdd/9 + ref/3) with 1 kohm source, 3, 1 and 5 units of 8.75 kohm in parallel
* Units are high_po, whose kit model is linear. The kit's xhigh_po falls with the voltage across it and turns
* negative near 40 V, so operating points and long transient steps across the latch's kickback could land on
* a divider tens of volts outside the supply, which then ran away and stopped the detector (master DLL notes).
* Half-length units keep the poly's capacitance on sample low, which holds the detector's flip within 1.2 ps
* of the xhigh_po divider's at the four corners and at ff, 1.89 V, -40 C with res and cap high.
XRref0 ref sample vss sky130_fd_pr__res_high_po_0p35 l=7.85
XRref1 ref sample vss sky130_fd_pr__res_high_po_0p35 l=7.85
XRref2 ref sample vss sky130_fd_pr__res_high_po_0p35 l=7.85
XRup0 vdd sample vss sky130_fd_pr__res_high_po_0p35 l=7.85
XRdown0 sample vss vss sky130_fd_pr__res_high_po_0p35 l=7.85
XRdown1 sample vss vss sky130_fd_pr__res_high_po_0p35 l=7.85
XRdown2 sample vss vss sky130_fd_pr__res_high_po_0p35 l=7.85
XRdown3 sample vss vss sky130_fd_pr__res_high_po_0p35 l=7.85
XRdown4 sample vss vss sky130_fd_pr__res_high_po_0p35 l=7.85

* Replica divider with ref held at vdd/2, so the decision falls at the 50 % point of ref
* The two sides match in ratio and in source resistance at every corner, so kickback lands alike.
* 5 and 13 units of 17.5 kohm, since 5/18 of vdd takes eighteen units
XRlevelup0 vdd level vss sky130_fd_pr__res_high_po_0p35 l=16.6
XRlevelup1 vdd level vss sky130_fd_pr__res_high_po_0p35 l=16.6
XRlevelup2 vdd level vss sky130_fd_pr__res_high_po_0p35 l=16.6
XRlevelup3 vdd level vss sky130_fd_pr__res_high_po_0p35 l=16.6
XRlevelup4 vdd level vss sky130_fd_pr__res_high_po_0p35 l=16.6
XRleveldown0 level vss vss sky130_fd_pr__res_high_po_0p35 l=16.6
XRleveldown1 level vss vss sky130_fd_pr__res_high_po_0p35 l=16.6
XRleveldown2 level vss vss sky130_fd_pr__res_high_po_0p35 l=16.6
XRleveldown3 level vss vss sky130_fd_pr__res_high_po_0p35 l=16.6
XRleveldown4 level vss vss sky130_fd_pr__res_high_po_0p35 l=16.6
XRleveldown5 level vss vss sky130_fd_pr__res_high_po_0p35 l=16.6
XRleveldown6 level vss vss sky130_fd_pr__res_high_po_0p35 l=16.6
XRleveldown7 level vss vss sky130_fd_pr__res_high_po_0p35 l=16.6
XRleveldown8 level vss vss sky130_fd_pr__res_high_po_0p35 l=16.6
XRleveldown9 level vss vss sky130_fd_pr__res_high_po_0p35 l=16.6
XRleveldown10 level vss vss sky130_fd_pr__res_high_po_0p35 l=16.6
XRleveldown11 level vss vss sky130_fd_pr__res_high_po_0p35 l=16.6
XRleveldown12 level vss vss sky130_fd_pr__res_high_po_0p35 l=16.6

* Sampling core, a device-for-device copy of the data slicer (spice/slicer.sp) at trim code 32
* It is written out here because decided needs the latch outputs, which the slicer does not bring out.
* A change to the slicer's core must be copied here, so that the detector's aperture stays the slicer's.
* Invert the clock for the first-stage tail and resets, 4 um pull-down for a fast falling clkb
XMCP clkb fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN clkb fb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* First-stage tail, 12 um so the tail rises within about 60 ps at ss
XMT tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=24.58

* Input pair, lvt at 0.35 um, bodies on the tail for headroom at ss_cold, 2.1 um2 of gate a side
XM1 fp sample tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58
XM2 fn level tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58

* Trim pair, half the input pair at the same common mode
* Its gain tracks the input pair's at every corner, so the threshold moves by half the trim gate difference.
XMA1 fp trima tail tail sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMA2 fn trimb tail tail sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Reset the first-stage outputs low while fb is low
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

* Buffer the latch outputs, so that no load on op or on depends on the state of late
XIP1 onb on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1 onb on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP2 opb op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 opb op vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP3 onbb onb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN3 onbb onb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP4 opbb opb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN4 opbb opb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Drive late and early, sized as the data slicer's q and qb
XDP1 late onbb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN1 late opb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP2 early opbb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2 early onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold late and early between decisions, minimum size so the drivers overpower it
XKP1 late early vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN1 late early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP2 early late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN2 early late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Trim gates as the slicer's ladders hold them at code 32, vdd/2 behind 100 kohm on each side
* Two 200 kohm legs stand in for each ladder, whose code inverters are a few kohm.
XRta_up vdd trima vss sky130_fd_pr__res_xhigh_po_0p35 l=27.2
XRta_down trima vss vss sky130_fd_pr__res_xhigh_po_0p35 l=27.2
XRtb_up vdd trimb vss sky130_fd_pr__res_xhigh_po_0p35 l=27.2
XRtb_down trimb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=27.2

* Pull both trim gates down and tie them across, as in the slicer
XRga trima vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.0
XRgb trimb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.0
XRx trima trimb vss sky130_fd_pr__res_xhigh_po_0p35 l=6.5

* Hold the trim gates against kickback, as in the slicer
XCa trima vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCb trimb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Sense a resolved latch, done_n falls when either side has pulled its output low
* Minimum NOR on the buffered outputs, the same light load on opb and onb
XRNP1 nor_mid opb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRNP2 done_n onb nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRNN1 done_n opb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNN2 done_n onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Invert done_n for the flop's true clock, minimum inverter
XDIP done done_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDIN done done_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Toggle flop on each resolution, minimum devices, at most 400 MHz into one small load
* Master passes its input while done is low
XT1N master done_n toggle_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1P master done toggle_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP master_n master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN master_n master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFP master_fb master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFN master_fb master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2N master_fb done master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2P master_fb done_n master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Slave passes the master while done is high, its inverted output feeds the master
XT3N master_n done slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3P master_n done_n slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIP toggle slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSIN toggle slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSFP toggle_n toggle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSFN toggle_n toggle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT4N toggle_n done_n slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT4P toggle_n done slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Drive decided, 1 um against a wire to the loop logic
XOP decided toggle_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON decided toggle_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends phase_detector
