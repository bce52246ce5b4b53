* kolclapp clock buffer
.subckt kolclapp_buf vdd vss in on clk

* couple in from node s
* 0.2 pF, ten times the first stage input, so x keeps over 90% of the swing at s
XCc1 in x sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 31 kohm, seen as 5 to 9 kohm at s after the Miller cut, corner with Cc1 far below 2.2 GHz
XR1 x a vss sky130_fd_pr__res_high_po w=0.35 l=30

* amplify in the self-biased first stage
* The pfet bleeder MB1 holds the stage in strong inversion. Without it the
* plain inverter idles at a few uA at ss, -40 C, 1.62 V (Vtn + |Vtp| is above
* vdd) and has a gain below 1 at 2.5 GHz.
* 8 um, sized with MB1 for a gain near 3 at 3 GHz at ss, -40 C
XMP1 a x vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8 um, carries the bleeder current in strong inversion
XMN1 a x n1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* enable switch, as wide as MN1 to keep the stack drop small
XMS1 n1 on vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* bleeder, 4 um: 0.3 to 0.8 mA over the corners at full gate drive
XMB1 a onb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum keeper, holds a high when off
XMQ1 a on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* recentre in the second self-biased stage
* AC coupling recentres the signal on the trip point of the NAND2 pair below,
* because the bleeder stage idles well above that trip point.
* 0.2 pF, keeps about 95% of the swing at a
XCc2 a x2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 51 kohm, corner with Cc2 far below 2.2 GHz
XR2 x2 b vss sky130_fd_pr__res_high_po w=0.35 l=50
* 8 um, twice the nfet for a trip point near mid-supply at tt
XMP2 b x2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4 um, fanout of 1 into the third stage
XMN2 b x2 n2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* enable switch, matches MN2
XMS2 n2 on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum keeper, holds b high when off
XMQ2 b on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* square up in a NAND2 copy of the second stage
* same sizes as stage 2, so its trip point tracks the mean of b
XMP3 c b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same as MN2
XMN3 c b n3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as MS2
XMS3 n3 on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as MQ2, holds c high when off
XMQ3 c on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive clk
* 12 um in two fingers, three times the nfet, sets the clk duty near 50%
XMP4 clk c vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
* 4 um, gives 15 to 35 ps edges into the divider
XMN4 clk c vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* invert on for the bleeder gate
* 0.84 um, twice the nfet, only drives the MB1 gate
XMPE onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum width
XMNE onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends kolclapp_buf
