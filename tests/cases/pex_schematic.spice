* two slices of a transistor and one MIM, as a schematic draws them
.subckt pex_cell d g s b top
XM0 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1 as=1 pd=5 ps=5
XM1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1 as=1 pd=5 ps=5
XC0 top b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends pex_cell
