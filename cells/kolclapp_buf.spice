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


* square up in a NAND copy of the second stage
* same sizes as stage 2, so its trip point tracks the mean of b
XMP3 c b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same as MN2
XMN3 c b n3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8 um, in series with MS3A as strong as MS2
XMS3 n3 on n3a vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same as MS3, holds the pull-down open until arm rises
XMS3A n3a arm vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same as MQ2, holds c high when off
XMQ3 c on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1 um, holds c high until arm rises and lifts it quickly when arm falls with b high
XMQ3A c arm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* arm the NAND copy 21 to 41 ns after on rises
* The self-biased stages start from their keepers' high levels, and while they recover b swings
* from rail to rail for up to about 25 ns (ss, 125 C). The delay is the coupling stages' own
* resistor and MIM, so it follows their time constants over the corners.
* 200 kohm and 0.2 pF, 21 to 41 ns to the inverter's trip point over the corners
XRA0 on ta vss sky130_fd_pr__res_high_po w=0.35 l=105
XRA1 ta t vss sky130_fd_pr__res_high_po w=0.35 l=105
XCA t vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 1 um, empties the delay within about 1 ns when on falls
XMA t onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um, empties the delay as well while clk has stayed high for a few ns
XMH t h vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L = 0.5 limits the current while t ramps
XMPA armb t vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half the pfet, trip point near mid-supply
XMNA armb t vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2 um, twice the nfet, drives the 8 um gate of MS3A and two 1 um gates
XMPB arm armb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 um, half the pfet
XMNB arm armb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drive clk
* 12 um in two fingers, three times the nfet, sets the clk duty near 50%
XMP4 clk c vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
* 4 um, gives 15 to 35 ps edges into the divider
XMN4 clk c vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull clk low while the supply ramps through the devices' thresholds
* Below about 0.55 V every stage leaks alike and clk would follow half the supply. 200 kohm outweighs
* that leakage and costs under 10 uA while the clock runs.
XRL0 clk clkr vss sky130_fd_pr__res_high_po w=0.35 l=105
XRL1 clkr vss vss sky130_fd_pr__res_high_po w=0.35 l=105

* hold c above its trip point while clk is low
* With en high and no swing, b and c rest at their trip points and clk would sit near mid-rail. The
* keepers make the NAND copy and the output inverter a Schmitt trigger on b whose window holds b's
* idle level, so clk keeps the low that arm forced until the tank's swing crosses the window.
* 1.2 um in two series puts the window's top 35 to 161 mV above b's idle level, the least at ff,
* -40 C and the most at ss, -40 C, where 0.175 Vpp at node s still starts the clock
XMKE k run vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* same as MKE
XMKP c clk k vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* minimum keeper in two series, left on while the clock runs, brings the duty at ss, -40 C
* and the least input back near 50%
XMWP c clk kw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same as MWP
XMWS kw vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drop the strong keeper at the first clk edge after arm
* Left on, it would cost the least input at ss, -40 C. run stays high until arm falls.
* 1 um, sets rn high while arm is low
XMRP rn arm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um, pulls rn low on clk's first high, against the minimum feedback pfet below
XMRD rn clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum inverter, twice the nfet
XMIP run rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum width
XMIN run rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum feedback, holds rn high against MRD's leakage while the supply ramps at ff, 125 C
XMFP rn run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak feedback at L = 0.5, holds rn low and lets MRP flip it
XMFN rn run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* disarm while clk stays high
* A slope change at node s while the bias comes up (the sink turning on during a supply ramp with
* en high) can move b past the window with no swing, and clk then stays high. m charges while clk
* is high and is emptied while it is low, so a running clock keeps it near zero.
* 51 kohm and 0.1 pF, about 3.5 ns of high clk to the inverter's trip point
XRM clk m vss sky130_fd_pr__res_high_po w=0.35 l=50
XCM m vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* minimum width, empties m within the low half cycle
XMMD m clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter on clk, twice the nfet
XMPC clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum width
XMNC clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter, twice the nfet
XMPH hb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum width
XMNH hb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter, twice the nfet
XMPI h hb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum width
XMNI h hb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* invert on for the bleeder gate and the delay's reset
* 0.84 um, twice the nfet
XMPE onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum width
XMNE onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends kolclapp_buf
