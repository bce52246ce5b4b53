* kolclapp bias and core sink
.subckt kolclapp_bias vdd vss iref en amp0 amp1 amp2 isink vg vb vw on band0 band1 band2 band3

* take iref into a diode, 1.25 uA/um at L = 2
* The reference has no cascode on purpose. A cascode gate biased from this reference deadlocks at
* zero current when iref steps on, and the pin then charges toward 16 V.
Xrefb iref iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=5.8 as=5.8 pd=44.64 ps=44.64

* mirror 25 uA into the pmos bias line
* Every pmos source runs at 0.5 uA/um and L = 2, for low Vdsat at 1.62 V and high output resistance.
Xpmn pbias iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
Xpmd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=10 ad=7.25 as=7.25 pd=55.8 ps=55.8

* filter the pmos bias line, 2 Mohm and 10 pF to vdd, corner near 8 kHz
* The reference diode, the pbias mirror and the pmos diode make thermal noise that vg's feed scales
* up by eight, and vg reaches node B through Cb. Every pmos feed takes its gate from pbiasf, and the
* capacitor returns to vdd so that the feeds' gate-source voltage is what is filtered.
Xpfr0 pbias pf1 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xpfr1 pf1 pf2 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xpfr2 pf2 pf3 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xpfr3 pf3 pf4 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xpfr4 pf4 pf5 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xpfr5 pf5 pf6 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xpfr6 pf6 pf7 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xpfr7 pf7 pf8 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xpfr8 pf8 pf9 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xpfr9 pf9 pf10 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xpfr10 pf10 pf11 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xpfr11 pf11 pf12 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xpfr12 pf12 pf13 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xpfr13 pf13 pf14 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xpfr14 pf14 pf15 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xpfr15 pf15 pf16 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xpfr16 pf16 pf17 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xpfr17 pf17 pf18 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xpfr18 pf18 pf19 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xpfr19 pf19 pbiasf vss sky130_fd_pr__res_high_po w=0.35 l=105
* 10 pF as five stacked pairs of MIM, metal 4 on the line
Xpfc0 pbiasf vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xpfc1 vdd pbiasf sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xpfc2 pbiasf vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xpfc3 vdd pbiasf sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xpfc4 pbiasf vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xpfc5 vdd pbiasf sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xpfc6 pbiasf vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xpfc7 vdd pbiasf sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xpfc8 pbiasf vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xpfc9 vdd pbiasf sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4

* feed the sink line with 100 uA, half a unit, 2 % up for the iref loss in the 1 Mohm
* The sink line is kept apart from iref because the sink kicks its gate line at turn-on, and vg
* and vb must not move with en. 100 uA refills that line within a few ns.
Xslp nsink pbiasf vdd vdd sky130_fd_pr__pfet_01v8 w=204 l=2 nf=40 ad=29.58 as=29.58 pd=227.2 ps=227.2
Xslc nsink ncass slm vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad=2.175 as=2.175 pd=17.32 ps=17.32
Xslb sls nsink vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
Xsls slm vdd sls vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=0.725 pd=6.16 ps=6.16

* bias the sink cascodes near 1.07 V with 50 uA into a narrow diode
Xcssp ncass pbiasf vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 nf=20 ad=14.5 as=14.5 pd=111.6 ps=111.6
* 6 um at L = 4 keeps 1.07 V with a twelfth of the flicker noise of a 2 um at L = 1
Xcssd ncass ncass vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* hold the cascode gates against the 2.5 GHz swing on isink, 1 pF against 0.15 pF of Cgd
Xcssc ncass vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20

* filter the sink's gate line, 1 Mohm and 10 pF, corner near 16 kHz
* The line's diode, its pmos feed and the reference carry flicker noise that the mirror scales up by
* about 28. Unfiltered it pushes the tank at 1 MHz offset harder than the tank's own white noise does.
* The resistor's own noise, filtered by the same capacitor, adds about 0.06 nA/rtHz to the sink.
Xsfr0 nsink nsinkr1 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xsfr1 nsinkr1 nsinkr2 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xsfr2 nsinkr2 nsinkr3 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xsfr3 nsinkr3 nsinkr4 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xsfr4 nsinkr4 nsinkr5 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xsfr5 nsinkr5 nsinkr6 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xsfr6 nsinkr6 nsinkr7 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xsfr7 nsinkr7 nsinkr8 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xsfr8 nsinkr8 nsinkr9 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xsfr9 nsinkr9 nsinkf vss sky130_fd_pr__res_high_po w=0.35 l=105
* 10 pF as five stacked pairs of MIM, metal 4 on the line
Xsfc0 nsinkf vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xsfc1 nsinkf vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xsfc2 nsinkf vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xsfc3 nsinkf vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xsfc4 nsinkf vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xsfc5 vss nsinkf sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xsfc6 vss nsinkf sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xsfc7 vss nsinkf sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xsfc8 vss nsinkf sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xsfc9 vss nsinkf sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4

* sink, ten base units of 0.2 mA
* cascode 30 um a unit keeps isink below 0.4 pF and gives 2 % compliance down to 0.35 V
Xbasec0 isink ncass basem vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=8.7 as=8.7 pd=69.28 ps=69.28
Xbasec1 isink ncass basem vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=8.7 as=8.7 pd=69.28 ps=69.28
Xbasec2 isink ncass basem vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=8.7 as=8.7 pd=69.28 ps=69.28
Xbasec3 isink ncass basem vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=8.7 as=8.7 pd=69.28 ps=69.28
Xbasec4 isink ncass basem vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=8.7 as=8.7 pd=69.28 ps=69.28
* bottom 80 um a unit at L = 0.5
* Flicker noise of the bottoms set the sink current's noise at 1 MHz, so their area is four times the
* first cut's at the same density. Their larger turn-on charge is handed back while the filters are bypassed.
Xbaseb bases nsinkf vss vss sky130_fd_pr__nfet_01v8 w=800 l=0.5 nf=80 ad=116 as=116 pd=846.4 ps=846.4
* switch 10 um a unit, about 20 mV at 0.2 mA
* The switches sit between the cascodes and the bottoms, so that the bottoms' sources never leave vss and
* their gate charge changes by a third at turn-on, not by all of it.
Xbases basem sinkon bases vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=40 ad=14.5 as=14.5 pd=123.2 ps=123.2

* sink, amp2 adds four units
Xa2c0 isink ncass a2m vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=8.7 as=8.7 pd=69.28 ps=69.28
Xa2c1 isink ncass a2m vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=8.7 as=8.7 pd=69.28 ps=69.28
Xa2b a2s nsinkf vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=32 ad=46.4 as=46.4 pd=338.56 ps=338.56
Xa2s a2m a2on a2s vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=16 ad=5.8 as=5.8 pd=49.28 ps=49.28

* sink, amp1 adds two units
Xa1c0 isink ncass a1m vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=8.7 as=8.7 pd=69.28 ps=69.28
Xa1b0 a1s nsinkf vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
Xa1s a1m a1on a1s vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 ad=2.9 as=2.9 pd=24.64 ps=24.64

* sink, amp0 adds one unit
Xa0c0 isink ncass a0m vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=8 ad=4.35 as=4.35 pd=34.64 ps=34.64
Xa0b0 a0s nsinkf vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
Xa0s a0m a0on a0s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=1.45 pd=12.32 ps=12.32

* gate bias, M1 replica at 200 uA, the density of 2.8 mA in 600 um
* The rectified swing of the tank pushes charge into vg and vb at every start. Four units of
* replica, about 3 kohm out, hand it back within a few tens of ns, where one unit took about 100 ns.
Xvgp vg pbiasf vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=2 nf=80 ad=58 as=58 pd=446.4 ps=446.4
Xvgr vg vg vgs vss sky130_fd_pr__nfet_01v8 w=42.8 l=0.5 nf=8 ad=6.206 as=6.206 pd=47.44 ps=47.44
* four 10.2 kohm in parallel put 0.49 V under the replica, vg near 1.32 V
Xvgs0 vgs vss vss sky130_fd_pr__res_high_po w=0.69 l=20.5
Xvgs1 vgs vss vss sky130_fd_pr__res_high_po w=0.69 l=20.5
Xvgs2 vgs vss vss sky130_fd_pr__res_high_po w=0.69 l=20.5
Xvgs3 vgs vss vss sky130_fd_pr__res_high_po w=0.69 l=20.5
* 2 pF keeps the gate swing coupled through 5 kohm to about 10 mVpp
Xvgc0 vg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20
Xvgc1 vg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20

* reference for vb, gate-source multiplier of 6.2/6, vx near 1.14 V
* The nmos runs at about 30 uA/um, twice its zero temperature coefficient density, so that vx rises
* 0.5 mV/K and vb about 2.5 mV/K. The extra slope cancels the drift of M1 and node s as well as the
* varactor's, and the short top resistor keeps vb near 60 mV at -40 C. The pmos feed gives 320 uA,
* the divider takes 12 uA and the replica 36 uA.
Xvxp vx pbiasf vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=2 nf=128 ad=92.8 as=92.8 pd=714.24 ps=714.24
Xvxn vx vxt vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=1 nf=4 ad=2.552 as=2.552 pd=19.92 ps=19.92
* a fifth of a unit over six units
Xvxr0 vx vxt vss sky130_fd_pr__res_high_po w=0.35 l=4
Xvxr1 vxt vxb vss sky130_fd_pr__res_high_po w=0.35 l=20
Xvxr2 vxb vxc vss sky130_fd_pr__res_high_po w=0.35 l=20
Xvxr3 vxc vxd vss sky130_fd_pr__res_high_po w=0.35 l=20
Xvxr4 vxd vxe vss sky130_fd_pr__res_high_po w=0.35 l=20
Xvxr5 vxe vxf vss sky130_fd_pr__res_high_po w=0.35 l=20
Xvxr6 vxf vss vss sky130_fd_pr__res_high_po w=0.35 l=20
* 0.5 pF steadies vx
Xvxc vx vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* varactor well bias, gate-source multiplier of 14.9/9, vw near 1.49 V
* The well must stay within 0.2 V of vctrl's 1.6 V top, or the varactor's p+ junctions conduct into it,
* and it must not follow vdd, because the varactor's body effect would turn that into supply pushing.
* The feed runs at 0.1 uA/um, so that it stays saturated with 0.1 V across it at 1.62 V. vw moves the
* frequency through the well and the bank's off plates, so the multiplier runs at four times the first
* cut's current, with an nmos of sixteen times the area, to cut its noise at 1 MHz to about a third.
* 10 uA from iref at its own density
Xwpn wpb iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
* diode at 0.1 uA/um
Xwpd wpb wpb vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 nf=20 ad=14.5 as=14.5 pd=111.6 ps=111.6
* filter the feed's gate line, 2 Mohm and 6 pF to vdd, corner near 13 kHz
* The reference and the mirror's thermal noise would otherwise reach vw through the feed.
Xwfr0 wpb wf1 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xwfr1 wf1 wf2 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xwfr2 wf2 wf3 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xwfr3 wf3 wf4 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xwfr4 wf4 wf5 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xwfr5 wf5 wf6 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xwfr6 wf6 wf7 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xwfr7 wf7 wf8 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xwfr8 wf8 wf9 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xwfr9 wf9 wf10 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xwfr10 wf10 wf11 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xwfr11 wf11 wf12 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xwfr12 wf12 wf13 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xwfr13 wf13 wf14 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xwfr14 wf14 wf15 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xwfr15 wf15 wf16 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xwfr16 wf16 wf17 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xwfr17 wf17 wf18 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xwfr18 wf18 wf19 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xwfr19 wf19 wpbf vss sky130_fd_pr__res_high_po w=0.35 l=105
* 6 pF as three stacked pairs of MIM
Xwfc0 wpbf vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xwfc1 vdd wpbf sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xwfc2 wpbf vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xwfc3 vdd wpbf sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xwfc4 wpbf vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xwfc5 vdd wpbf sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
* feed, 80 uA at 0.1 uA/um
Xwpf vw wpbf vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=2 nf=160 ad=116 as=116 pd=892.8 ps=892.8
* four 3.6 um at L = 4, near the zero temperature coefficient density
Xwn vw wt vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=4 nf=4 ad=4.176 as=4.176 pd=31.12 ps=31.12
* 10 pF across the top resistors makes the multiplier a diode above about 0.6 MHz, so that neither the
* resistors' noise nor the ratio's gain of 1.66 reaches vw at the offset. Five stacked pairs of MIM.
Xwct0 vw wt sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xwct1 wt vw sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xwct2 vw wt sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xwct3 wt vw sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xwct4 vw wt sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xwct5 wt vw sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xwct6 vw wt sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xwct7 wt vw sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xwct8 vw wt sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xwct9 wt vw sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
* 5.9 units over nine units, each a quarter of the first cut's resistance
Xwr0 vw w1 vss sky130_fd_pr__res_high_po w=1.41 l=38
Xwr1 w1 w2 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xwr2 w2 w3 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xwr3 w3 w4 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xwr4 w4 wt vss sky130_fd_pr__res_high_po w=1.41 l=20
Xwr5 wt w6 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xwr6 w6 w7 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xwr7 w7 w8 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xwr8 w8 w9 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xwr9 w9 w10 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xwr10 w10 w11 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xwr11 w11 w12 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xwr12 w12 w13 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xwr13 w13 vss vss sky130_fd_pr__res_high_po w=1.41 l=20

* varactor replica, 36 uA in 400 um at the varactor length, well on its source
* At about 0.09 uA/um it sits in weak inversion, where the varactor works near 0.9 V, so that vb follows
* the foot of the C-V as well as its midpoint. Four units keep vb within a few mV while the tank starts
Xvbr vx vbs vbs vx sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=80 ad=58 as=58 pd=446.4 ps=446.4
* pull down vb with 40 uA in weak inversion
* vb falls to about 20 mV at -40 C, and a pull-down in weak inversion loses the least current there.
Xvbn vbs vbw vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=64 ad=46.4 as=46.4 pd=357.12 ps=357.12
Xvbd vbw vbw vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=5.8 pd=44.64 ps=44.64
Xvbp vbw pbiasf vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
* 3.6 pF keeps the node-B swing coupled through 1.5 kohm to about 9 mVpp
Xvbc0 vbs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xvbc1 vbs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* filter vb for the tank, 200 kohm and 40 pF, corner near 20 kHz
* The replica, its pull-down and the pbias line give vbs about 70 nV/rtHz at 1 MHz, which the
* varactor turns straight into frequency noise. The capacitor is large against Cb as well, so that
* node B follows g's low-frequency voltage at a third and not at half. Node B draws no DC, so the
* resistor drops nothing.
Xbfr0 vbs vbr1 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xbfr1 vbr1 vb vss sky130_fd_pr__res_high_po w=0.35 l=105
* 40 pF as twenty stacked pairs of MIM, metal 4 on vb
Xbfc0 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc1 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xbfc2 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc3 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xbfc4 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc5 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xbfc6 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc7 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xbfc8 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc9 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xbfc10 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc11 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xbfc12 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc13 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xbfc14 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc15 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xbfc16 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc17 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xbfc18 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc19 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xbfc20 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc21 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xbfc22 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc23 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xbfc24 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc25 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xbfc26 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc27 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xbfc28 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc29 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xbfc30 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc31 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xbfc32 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc33 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xbfc34 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc35 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xbfc36 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc37 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xbfc38 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc39 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4

* detect iref, 25 uA against 73 kohm, trips near 24 uA of iref at 1.8 V
Xdetn det iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
Xdetr0 vdd detr vss sky130_fd_pr__res_high_po w=0.35 l=38.5
Xdetr1 detr det vss sky130_fd_pr__res_high_po w=0.35 l=38.5

* present = not det, minimum logic from here on, each node drives a few gates
Xpresn present det vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpresp present det vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* onb = not (en and present)
Xonbn0 onb en onbm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xonbn1 onbm present vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xonbp0 onb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xonbp1 onb present vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* on to the buffer
Xonn on onb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xonp on onb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drive the 100 um base switch
Xsonn sinkon onb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsonp sinkon onb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge the filtered lines for about 3 us after on rises, and while on is low
* With the resistors bypassed every filtered line follows its generator, so power-up and the charge that
* the sink and the tank's start-up kick into the lines settle at once. At power-up the bias lines come
* up only after the supply, the tank starts about 0.8 us after on at ss, -40 C, and vb's replica then
* takes about 1 us to pull the kick from node B back out of vb's 40 pF, so the precharge must outlast
* both, or vb keeps the difference and bleeds it through the 200 kohm for tens of microseconds.
* 1 uA from pbias into 4 pF, the first inverter trips near 0.8 V
Xtmp tmr pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtmn tmr onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtmc0 tmr vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xtmc1 vss tmr sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xtmc2 tmr vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xtmc3 vss tmr sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
* pre = not tmr, three inverters, the first at L = 0.5 to limit its current while tmr ramps
Xpr1n prea tmr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpr1p prea tmr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpr2n preb prea vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpr2p preb prea vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpr3n pre preb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpr3p pre preb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bypass switches across the filter resistors, nmos because every line sits below 0.85 V
* Off, they carry no current, since both ends of a filter resistor sit at the same level.
Xpbs pbias pre pbiasf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xwbs wpb pre wpbf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 8 um hands the bottoms' turn-on charge back to the sink line's diode within about 0.1 us
Xsbs nsink pre nsinkf vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xbbs vbs pre vb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* restart the precharge on every band change
* A band change swings the bank's plates by about 1.5 V and moves node B's mean, which the vb filter's
* slow mode would hand back over about 10 us. Each pin's edge discharges tmr, so that the filters are
* bypassed for the precharge time and node B returns within about 0.1 us.
* hold each band pin to vss with 0.5 pF at the pin
* The edge detectors' pfet gates couple vdd's 2.5 GHz ripple onto the pins, which the register file
* drives at the supply level through about 1 kohm. Without it the bank's input devices saw 1.9805 V at
* ff, -40 C, 1.98 V; 0.5 pF is about 130 ohm at 2.5 GHz and takes that to 1.9802 V, within the 1 mV
* that the stress bench prints, while its 0.5 ns with 1 kohm is small against the 30 ns edge delay below.
Xbdk0 band0 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xbdk1 band1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xbdk2 band2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xbdk3 band3 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* band0: 300 kohm and 0.1 pF delay, then a rising-edge and a falling-edge path to vss
Xbd0r band0 bd0 vss sky130_fd_pr__res_high_po w=0.35 l=315
Xbd0c bd0 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xbd0in bn0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbd0ip bn0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbd0dn bdn0 bd0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbd0dp bdn0 bd0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbd0r1 tmr band0 bdr0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbd0r2 bdr0 bdn0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbd0f1 tmr bn0 bdf0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbd0f2 bdf0 bd0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* band1: 300 kohm and 0.1 pF delay, then a rising-edge and a falling-edge path to vss
Xbd1r band1 bd1 vss sky130_fd_pr__res_high_po w=0.35 l=315
Xbd1c bd1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xbd1in bn1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbd1ip bn1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbd1dn bdn1 bd1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbd1dp bdn1 bd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbd1r1 tmr band1 bdr1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbd1r2 bdr1 bdn1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbd1f1 tmr bn1 bdf1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbd1f2 bdf1 bd1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* band2: 300 kohm and 0.1 pF delay, then a rising-edge and a falling-edge path to vss
Xbd2r band2 bd2 vss sky130_fd_pr__res_high_po w=0.35 l=315
Xbd2c bd2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xbd2in bn2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbd2ip bn2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbd2dn bdn2 bd2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbd2dp bdn2 bd2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbd2r1 tmr band2 bdr2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbd2r2 bdr2 bdn2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbd2f1 tmr bn2 bdf2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbd2f2 bdf2 bd2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* band3: 300 kohm and 0.1 pF delay, then a rising-edge and a falling-edge path to vss
Xbd3r band3 bd3 vss sky130_fd_pr__res_high_po w=0.35 l=315
Xbd3c bd3 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xbd3in bn3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbd3ip bn3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbd3dn bdn3 bd3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbd3dp bdn3 bd3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbd3r1 tmr band3 bdr3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbd3r2 bdr3 bdn3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbd3f1 tmr bn3 bdf3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbd3f2 bdf3 bd3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate each amp bit with sinkon
Xa0gn0 a0b sinkon a0gm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa0gn1 a0gm amp0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa0gp0 a0b sinkon vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa0gp1 a0b amp0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa0in a0on a0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa0ip a0on a0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xa1gn0 a1b sinkon a1gm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa1gn1 a1gm amp1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa1gp0 a1b sinkon vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa1gp1 a1b amp1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa1in a1on a1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa1ip a1on a1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xa2gn0 a2b sinkon a2gm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa2gn1 a2gm amp2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa2gp0 a2b sinkon vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa2gp1 a2b amp2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa2in a2on a2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa2ip a2on a2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates, about 100 um each across the sink array
Cwisink isink vss 15f
Cwnsink nsinkf vss 15f
Cwncass ncass vss 15f
Cwsinkon sinkon vss 10f
Cwpbias pbias vss 10f

.ends kolclapp_bias
