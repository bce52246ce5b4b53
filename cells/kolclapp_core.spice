* kolclapp oscillator core
.subckt kolclapp_core vdd vss g s b vctrl vw

* M1, 480 um at L = 0.5 um as eight 60 um slices of 6 um fingers
* L = 0.5 um and the narrow width give the most Rneg per mA with Cp and gmb counted.
* Slices keep the kit's per-instance body resistors realistic
XM1_0 vdd g s vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
XM1_1 vdd g s vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
XM1_2 vdd g s vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
XM1_3 vdd g s vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
XM1_4 vdd g s vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
XM1_5 vdd g s vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
XM1_6 vdd g s vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
XM1_7 vdd g s vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48

* Ce, top plate on the source
* 0.5 pF of MIM. M1's source junction, the sink and the buffer bring Ce to about 1.1 pF
XCE s vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Cv, inversion-mode varactor, gate on B, drain and source on vctrl, n-well on vw
* The well sits on vw, a quiet bias near 1.48 V of its own. It is far enough above node B that the device never
* reaches accumulation, so frequency falls over the whole control range, and it moves only 20 to 40 mV over the
* supply range, about 0.13% of supply pushing through the body effect
* 800 um at L = 0.5 um puts the swing-averaged Cv near Ce at 0.9 V. Twenty 40 um slices of 5 um fingers
XCV_0 vctrl b vctrl vw sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XCV_1 vctrl b vctrl vw sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XCV_2 vctrl b vctrl vw sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XCV_3 vctrl b vctrl vw sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XCV_4 vctrl b vctrl vw sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XCV_5 vctrl b vctrl vw sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XCV_6 vctrl b vctrl vw sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XCV_7 vctrl b vctrl vw sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XCV_8 vctrl b vctrl vw sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XCV_9 vctrl b vctrl vw sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XCV_10 vctrl b vctrl vw sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XCV_11 vctrl b vctrl vw sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XCV_12 vctrl b vctrl vw sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XCV_13 vctrl b vctrl vw sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XCV_14 vctrl b vctrl vw sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XCV_15 vctrl b vctrl vw sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XCV_16 vctrl b vctrl vw sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XCV_17 vctrl b vctrl vw sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XCV_18 vctrl b vctrl vw sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XCV_19 vctrl b vctrl vw sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* vw decoupling, returns the RF current through the well capacitance
* 4 pF is eight times the gate-to-well capacitance in depletion
XCW_0 vw vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCW_1 vw vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCW_2 vw vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCW_3 vw vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.ends kolclapp_core
