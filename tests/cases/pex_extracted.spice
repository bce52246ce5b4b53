* pex_cell as an extraction gives it, one device a finger
.subckt pex_cell d g s b top
X0 s g d b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5
X1 d g s b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0 ps=0 w=2 l=0.5
X2 s g d b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.5
X3 d g s b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5
X4 top b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 g b 1.5f
C1 d g 0.2f
.ends
