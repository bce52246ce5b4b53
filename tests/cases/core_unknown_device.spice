* a core with a device that the stress bench has no kind for
.subckt kolclapp_core vdd vss g s b vctrl vw
XM1_0 vdd g s vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
XR1 g vss vss sky130_fd_pr__res_high_po w=0.69 l=9.5
.ends kolclapp_core
