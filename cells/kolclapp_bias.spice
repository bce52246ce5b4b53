* kolclapp bias and core sink
.subckt kolclapp_bias vdd vss iref en amp0 amp1 amp2 isink vg vb vw on

* take iref into a diode, 1.25 uA/um at L = 2
* The reference has no cascode on purpose. A cascode gate biased from this reference deadlocks at
* zero current when iref steps on, and the pin then charges toward 16 V.
Xrefb iref iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=5.8 as=5.8 pd=44.64 ps=44.64

* mirror 25 uA into the pmos bias line
* Every pmos source runs at 0.5 uA/um and L = 2, for low Vdsat at 1.62 V and high output resistance.
Xpmn pbias iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
Xpmd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=10 ad=7.25 as=7.25 pd=55.8 ps=55.8

* feed the sink line with 100 uA, half a unit, 2 % up for the iref loss in the 1 Mohm
* The sink line is kept apart from iref because the sink kicks its gate line at turn-on, and vg
* and vb must not move with en. 100 uA refills that line within a few ns.
Xslp0 nsink pbias vdd vdd sky130_fd_pr__pfet_01v8 w=102 l=2 nf=20 ad=14.79 as=14.79 pd=113.6 ps=113.6
Xslp1 nsink pbias vdd vdd sky130_fd_pr__pfet_01v8 w=102 l=2 nf=20 ad=14.79 as=14.79 pd=113.6 ps=113.6
Xslc nsink ncass slm vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad=2.175 as=2.175 pd=17.32 ps=17.32
Xslb slm nsink sls vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
Xsls sls vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=0.725 pd=6.16 ps=6.16

* bias the sink cascodes near 1.07 V with 50 uA into a narrow diode
Xcssp ncass pbias vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 nf=20 ad=14.5 as=14.5 pd=111.6 ps=111.6
Xcssd ncass ncass vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hold the cascode gates against the 2.5 GHz swing on isink, 1 pF against 0.15 pF of Cgd
Xcssc ncass vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20

* filter the sink's gate line, 1 Mohm and 10 pF, corner near 16 kHz
* The line's diode, its pmos feed and the reference carry flicker noise that the mirror scales up by
* about 28. Unfiltered it pushes the tank at 1 MHz offset harder than the tank's own white noise does.
* The resistor's own noise, filtered by the same capacitor, adds about 0.06 nA/rtHz to the sink.
* en switches only the legs below, so the filtered line never has to recharge at start-up.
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
* bottom 40 um a unit at L = 0.25 keeps the turn-on charge small
Xbaseb0 basem nsinkf bases vss sky130_fd_pr__nfet_01v8 w=100 l=0.25 nf=20 ad=14.5 as=14.5 pd=111.6 ps=111.6
Xbaseb1 basem nsinkf bases vss sky130_fd_pr__nfet_01v8 w=100 l=0.25 nf=20 ad=14.5 as=14.5 pd=111.6 ps=111.6
Xbaseb2 basem nsinkf bases vss sky130_fd_pr__nfet_01v8 w=100 l=0.25 nf=20 ad=14.5 as=14.5 pd=111.6 ps=111.6
Xbaseb3 basem nsinkf bases vss sky130_fd_pr__nfet_01v8 w=100 l=0.25 nf=20 ad=14.5 as=14.5 pd=111.6 ps=111.6
* switch 10 um a unit, about 15 mV at 0.2 mA
Xbases bases sinkon vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=40 ad=14.5 as=14.5 pd=123.2 ps=123.2

* sink, amp2 adds four units
Xa2c0 isink ncass a2m vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=8.7 as=8.7 pd=69.28 ps=69.28
Xa2c1 isink ncass a2m vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=8.7 as=8.7 pd=69.28 ps=69.28
Xa2b0 a2m nsinkf a2s vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=16 ad=11.6 as=11.6 pd=89.28 ps=89.28
Xa2b1 a2m nsinkf a2s vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=16 ad=11.6 as=11.6 pd=89.28 ps=89.28
Xa2s a2s a2on vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=16 ad=5.8 as=5.8 pd=49.28 ps=49.28

* sink, amp1 adds two units
Xa1c0 isink ncass a1m vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=8.7 as=8.7 pd=69.28 ps=69.28
Xa1b0 a1m nsinkf a1s vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=16 ad=11.6 as=11.6 pd=89.28 ps=89.28
Xa1s a1s a1on vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 ad=2.9 as=2.9 pd=24.64 ps=24.64

* sink, amp0 adds one unit
Xa0c0 isink ncass a0m vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=8 ad=4.35 as=4.35 pd=34.64 ps=34.64
Xa0b0 a0m nsinkf a0s vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=5.8 pd=44.64 ps=44.64
Xa0s a0s a0on vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=1.45 pd=12.32 ps=12.32

* gate bias, M1 replica at 200 uA, the density of 2.8 mA in 600 um
* The rectified swing of the tank pushes charge into vg and vb at every start. Four units of
* replica, about 3 kohm out, hand it back within a few tens of ns, where one unit took about 100 ns.
Xvgp0 vg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=10 ad=7.25 as=7.25 pd=55.8 ps=55.8
Xvgp1 vg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=10 ad=7.25 as=7.25 pd=55.8 ps=55.8
Xvgp2 vg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=10 ad=7.25 as=7.25 pd=55.8 ps=55.8
Xvgp3 vg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=10 ad=7.25 as=7.25 pd=55.8 ps=55.8
Xvgp4 vg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=10 ad=7.25 as=7.25 pd=55.8 ps=55.8
Xvgp5 vg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=10 ad=7.25 as=7.25 pd=55.8 ps=55.8
Xvgp6 vg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=10 ad=7.25 as=7.25 pd=55.8 ps=55.8
Xvgp7 vg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=10 ad=7.25 as=7.25 pd=55.8 ps=55.8
Xvgr0 vg vg vgs vss sky130_fd_pr__nfet_01v8 w=10.7 l=0.5 nf=2 ad=1.5515 as=1.5515 pd=11.86 ps=11.86
Xvgr1 vg vg vgs vss sky130_fd_pr__nfet_01v8 w=10.7 l=0.5 nf=2 ad=1.5515 as=1.5515 pd=11.86 ps=11.86
Xvgr2 vg vg vgs vss sky130_fd_pr__nfet_01v8 w=10.7 l=0.5 nf=2 ad=1.5515 as=1.5515 pd=11.86 ps=11.86
Xvgr3 vg vg vgs vss sky130_fd_pr__nfet_01v8 w=10.7 l=0.5 nf=2 ad=1.5515 as=1.5515 pd=11.86 ps=11.86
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
Xvxp0 vx pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=16 ad=11.6 as=11.6 pd=89.28 ps=89.28
Xvxp1 vx pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=16 ad=11.6 as=11.6 pd=89.28 ps=89.28
Xvxp2 vx pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=16 ad=11.6 as=11.6 pd=89.28 ps=89.28
Xvxp3 vx pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=16 ad=11.6 as=11.6 pd=89.28 ps=89.28
Xvxp4 vx pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=16 ad=11.6 as=11.6 pd=89.28 ps=89.28
Xvxp5 vx pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=16 ad=11.6 as=11.6 pd=89.28 ps=89.28
Xvxp6 vx pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=16 ad=11.6 as=11.6 pd=89.28 ps=89.28
Xvxp7 vx pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=16 ad=11.6 as=11.6 pd=89.28 ps=89.28
Xvxn0 vx vxt vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xvxn1 vx vxt vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xvxn2 vx vxt vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xvxn3 vx vxt vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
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

* varactor well bias, gate-source multiplier of 14.5/9, vw near 1.48 V
* The well must stay within 0.2 V of vctrl's 1.6 V top, or the varactor's p+ junctions conduct into it,
* and it must not follow vdd, because the varactor's body effect would turn that into supply pushing.
* The feed runs at 0.1 uA/um, so that it stays saturated with 0.17 V across it at 1.62 V.
* 10 uA from iref at its own density
Xwpn wpb iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
* diode and feed at 0.1 uA/um, 10 uA and 20 uA
Xwpd wpb wpb vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 nf=20 ad=14.5 as=14.5 pd=111.6 ps=111.6
Xwpf0 vw wpb vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 nf=20 ad=14.5 as=14.5 pd=111.6 ps=111.6
Xwpf1 vw wpb vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 nf=20 ad=14.5 as=14.5 pd=111.6 ps=111.6
* 1.8 um at L = 2, near its zero temperature coefficient density
Xwn vw wt vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=2 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
* 5.5 units over nine units
Xwr0 vw w1 vss sky130_fd_pr__res_high_po w=0.35 l=30
Xwr1 w1 w2 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xwr2 w2 w3 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xwr3 w3 w4 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xwr4 w4 wt vss sky130_fd_pr__res_high_po w=0.35 l=20
Xwr5 wt w6 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xwr6 w6 w7 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xwr7 w7 w8 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xwr8 w8 w9 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xwr9 w9 w10 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xwr10 w10 w11 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xwr11 w11 w12 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xwr12 w12 w13 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xwr13 w13 vss vss sky130_fd_pr__res_high_po w=0.35 l=20

* varactor replica, 36 uA in 400 um at the varactor length, well on its source
* At about 0.09 uA/um it sits in weak inversion, where the varactor works near 0.9 V, so that vb follows
* the foot of the C-V as well as its midpoint. Four units keep vb within a few mV while the tank starts
Xvbr0 vx vbs vbs vx sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=14.5 pd=111.6 ps=111.6
Xvbr1 vx vbs vbs vx sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=14.5 pd=111.6 ps=111.6
Xvbr2 vx vbs vbs vx sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=14.5 pd=111.6 ps=111.6
Xvbr3 vx vbs vbs vx sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=14.5 pd=111.6 ps=111.6
* pull down vb with 40 uA in weak inversion
* vb falls to about 20 mV at -40 C, and a pull-down in weak inversion loses the least current there.
Xvbn0 vbs vbw vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=11.6 pd=89.28 ps=89.28
Xvbn1 vbs vbw vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=11.6 pd=89.28 ps=89.28
Xvbn2 vbs vbw vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=11.6 pd=89.28 ps=89.28
Xvbn3 vbs vbw vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=11.6 pd=89.28 ps=89.28
Xvbd vbw vbw vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=5.8 pd=44.64 ps=44.64
Xvbp vbw pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
* 3.6 pF keeps the node-B swing coupled through 1.5 kohm to about 9 mVpp
Xvbc0 vbs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xvbc1 vbs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* filter vb for the tank, 200 kohm and 10 pF, corner near 80 kHz
* The replica, its pull-down and the pbias line give vb about 70 nV/rtHz at 1 MHz, which the
* varactor turns straight into frequency noise. Node B draws no DC, so the resistor drops nothing.
Xbfr0 vbs vbr1 vss sky130_fd_pr__res_high_po w=0.35 l=105
Xbfr1 vbr1 vb vss sky130_fd_pr__res_high_po w=0.35 l=105
* 10 pF as five stacked pairs of MIM, metal 4 on vb
Xbfc0 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc1 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc2 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc3 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc4 vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbfc5 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xbfc6 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xbfc7 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xbfc8 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
Xbfc9 vss vb sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4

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
