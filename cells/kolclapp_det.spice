* kolclapp amplitude detector
.subckt kolclapp_det vdd vss iref on s det ref

* couple in from node s
* 150 fF, top plate on s, against about 15 fF at x, so the gate keeps 90% of the swing and s sees
* under 20 fF in series
XCC s x sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
* 50 kohm from vbias, 80 to 90 kohm of shunt at s
XRX vbias x vss sky130_fd_pr__res_high_po w=0.35 l=52

* follow the peaks of x into det
* 20 um at L = 0.15 runs in weak inversion at 1.25 uA/um, where det rises fastest with the peaks.
* Its gate is most of the 15 fF at x, so it is no wider.
XMDF vdd x det vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=27.48 ps=27.48
* 25 uA from iref at its own density
* The current sets the settling. det approaches its final value with a time constant of C Vt / I,
* about 2.7 ns on the test bus's 2 pF at 125 C.
XMDS dsm iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=27.48 ps=27.48
* switch in the drain, so that it takes nothing from the mirror's accuracy, 5 um drops a few mV
XMDW det on dsm vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* replica into ref, the detector at a fifth of its width and current, its coupling cap on vss
* ref stays still while the swing changes, so it needs no speed, and a fifth of the current keeps the
* same density and Vgs.
XCCR vss xr sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
XRXR vbias xr vss sky130_fd_pr__res_high_po w=0.35 l=52
XMRF vdd xr ref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRS rsm iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRW ref on rsm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias the gates one follower Vgs above 0.35 V
* The diode runs near the followers' density with its source at their level, so ref sits near 0.35 V
* and the sinks keep their headroom at every corner. A resistor feeds it because a pmos mirror from
* iref needs over 40 ns to pull its gate line down at turn-on.
XMBD vbias vbias bs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 70 kohm, 0.35 V at 5 uA
XRB bs vss vss sky130_fd_pr__res_high_po w=0.35 l=73.5
* 160 kohm from vdd, 5 uA at 1.8 V
* The feed also charges both coupling caps at turn-on, so its current sets the start-up time.
XRT top vbias vss sky130_fd_pr__res_high_po w=0.35 l=168
* switch the feed, 1 um is a few kohm against 160 kohm
XMBT top onb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold everything off and low while on is low
XMOP onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMON onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBL vbias onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDL det onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRL ref onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends kolclapp_det
