* two small subcircuits for the netlist reader
.subckt stress_cell in out top vss
* a device with parameters
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29
XR1 out top vss sky130_fd_pr__res_high_po w=0.35 l=10
XC1 top vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Cwire top vss 5f
.ends stress_cell

.subckt other a b c
XM9 a b c c sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends other
