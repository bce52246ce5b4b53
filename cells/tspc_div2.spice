* TSPC divide-by-two
.subckt tspc_div2 vdd vss clk q

* sample qb while clk is low
* 2 um pfet pair, divides up to 5 GHz at ss, -40 C, 1.62 V
XM1 n1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as M1
XM2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 um, single nfet against the weaker pfet pair
XM3 x qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge y, evaluate on the rising edge
* 2 um, precharges y within the low half of a 3 GHz clock
XM4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um, stacked pair as wide as the precharge pfet
XM5 y x n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as M5
XM6 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drive qb, fed back as data
* 2 um pull-up
XM7 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um, stacked pair as M5 and M6
XM8 qb clk n3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as M8
XM9 n3 y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* buffer q
* Buffer q so that the next divider stage does not load the feedback node.
* 1 um, twice the nfet
XM10 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5 um, light load on qb
XM11 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends tspc_div2
