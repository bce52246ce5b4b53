* Band capacitor bank
.subckt kolclapp_bank vlo vss b band0 band1 band2 band3

* Each unit is a 6.4 um square MIM (86 fF) over a 42 um switch, for a 71 fF step
* at tt. The MIM is larger than the step because the off switch still leaves
* about 15 fF in series with it. The step is kept small so that band 15's
* fixed capacitance leaves the varactor its 4% of tuning.
*
* The pin buffers use L = 0.5 um, because minimum-length pfets leak about 0.4 uA
* each at ff and 125 C. Only resistors hang on their outputs.
*
* The gates are fed through a resistor that is large against the gate
* capacitance at 2.5 GHz. The drain swing coupled through Cgd then flows into
* Cgs rather than through a driver's on-resistance, which would halve the
* off-state Q.
*
* The bank's logic runs on vlo, the varactor's well bias near 1.48 V, and never on vdd. An off plate
* returns to ret, which is at vlo, so that it swings about 1.48 V with node B and no device sees more
* than 1.98 V across any two terminals. On vdd the off plate peaked at vdd plus the coupled swing,
* 2.4 V at ff. An on plate returns to 0 V through its switch, so neither state draws current. The
* plate resistor sets the off-state Q (about 90). Both resistors scale as 1/weight, so every bit
* settles in the same time.

* logic rail, vlo filtered
* vlo carries the well's RF ripple, about 50 mVpp. The filter keeps it off the pin buffers, whose
* inputs sit at the full pin level, so that no buffer sees the ripple on top of it.
* 29 kohm and 1 pF, a 30 ns filter that no static current loads
XRF vlo vlof vss sky130_fd_pr__res_high_po w=0.35 l=26
XCF vlof vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* band0
* pin buffer, long L against leakage
XN1_0 band0_n band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1_0 band0_n band0 vlof vlof sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2_0 drive0 band0_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2_0 drive0 band0_n vlof vlof sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* plate return level, vlo when off
* The return has an inverter of its own, because a plate return on band0_n closed a loop through
* the switch that could latch the bit on with its pin low, and operating points at tt and ss found it.
* the pin buffers' sizes, with the pfet doubled to charge the plate return
XN3_0 ret0 drive0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3_0 ret0 drive0 vlof vlof sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hold band0_n, which faces the full pin level, against the ripple coupled from drive0
* 0.5 pF
XCN0 band0_n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* gate feed, 200 kohm for one unit
XRG0 drive0 gate0 vss sky130_fd_pr__res_high_po w=0.35 l=200
* plate return, 400 kohm for one unit
XRP0 plate0 ret0 vss sky130_fd_pr__res_high_po w=0.35 l=400
* one unit, 7 um fingers; the gate drive is vw, about 1.48 V, so Q is below the 41 that vdd gave
XC0_0 b plate0 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
XS0_0 plate0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32

* band1
* pin buffer, long L against leakage
XN1_1 band1_n band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1_1 band1_n band1 vlof vlof sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2_1 drive1 band1_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2_1 drive1 band1_n vlof vlof sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* plate return level, vlo when off
* The return has an inverter of its own, because a plate return on band1_n closed a loop through
* the switch that could latch the bit on with its pin low, and operating points at tt and ss found it.
* the pin buffers' sizes, with the pfet doubled to charge the plate return
XN3_1 ret1 drive1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3_1 ret1 drive1 vlof vlof sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hold band1_n, which faces the full pin level, against the ripple coupled from drive1
* 0.5 pF
XCN1 band1_n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* gate feed, 100 kohm for two units
XRG1 drive1 gate1 vss sky130_fd_pr__res_high_po w=0.35 l=100
* plate return, 200 kohm for two units
XRP1 plate1 ret1 vss sky130_fd_pr__res_high_po w=0.35 l=200
* two units, 7 um fingers; the gate drive is vw, about 1.48 V, so Q is below the 41 that vdd gave
XC1_0 b plate1 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
XS1_0 plate1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
XC1_1 b plate1 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
XS1_1 plate1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32

* band2
* pin buffer, long L against leakage
XN1_2 band2_n band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1_2 band2_n band2 vlof vlof sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2_2 drive2 band2_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2_2 drive2 band2_n vlof vlof sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* plate return level, vlo when off
* The return has an inverter of its own, because a plate return on band2_n closed a loop through
* the switch that could latch the bit on with its pin low, and operating points at tt and ss found it.
* the pin buffers' sizes, with the pfet doubled to charge the plate return
XN3_2 ret2 drive2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3_2 ret2 drive2 vlof vlof sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hold band2_n, which faces the full pin level, against the ripple coupled from drive2
* 0.5 pF
XCN2 band2_n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* gate feed, 50 kohm for four units
XRG2 drive2 gate2 vss sky130_fd_pr__res_high_po w=0.35 l=50
* plate return, 100 kohm for four units
XRP2 plate2 ret2 vss sky130_fd_pr__res_high_po w=0.35 l=100
* four units, 7 um fingers; the gate drive is vw, about 1.48 V, so Q is below the 41 that vdd gave
XC2_0 b plate2 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
XS2_0 plate2 gate2 vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
XC2_1 b plate2 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
XS2_1 plate2 gate2 vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
XC2_2 b plate2 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
XS2_2 plate2 gate2 vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
XC2_3 b plate2 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
XS2_3 plate2 gate2 vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32

* band3
* pin buffer, long L against leakage
XN1_3 band3_n band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1_3 band3_n band3 vlof vlof sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2_3 drive3 band3_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2_3 drive3 band3_n vlof vlof sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* plate return level, vlo when off
* The return has an inverter of its own, because a plate return on band3_n closed a loop through
* the switch that could latch the bit on with its pin low, and operating points at tt and ss found it.
* the pin buffers' sizes, with the pfet doubled to charge the plate return
XN3_3 ret3 drive3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3_3 ret3 drive3 vlof vlof sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hold band3_n, which faces the full pin level, against the ripple coupled from drive3
* 0.5 pF
XCN3 band3_n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* gate feed, 25 kohm for eight units
XRG3 drive3 gate3 vss sky130_fd_pr__res_high_po w=0.35 l=25
* plate return, 50 kohm for eight units
XRP3 plate3 ret3 vss sky130_fd_pr__res_high_po w=0.35 l=50
* eight units, 7 um fingers; the gate drive is vw, about 1.48 V, so Q is below the 41 that vdd gave
XC3_0 b plate3 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
XS3_0 plate3 gate3 vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
XC3_1 b plate3 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
XS3_1 plate3 gate3 vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
XC3_2 b plate3 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
XS3_2 plate3 gate3 vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
XC3_3 b plate3 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
XS3_3 plate3 gate3 vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
XC3_4 b plate3 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
XS3_4 plate3 gate3 vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
XC3_5 b plate3 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
XS3_5 plate3 gate3 vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
XC3_6 b plate3 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
XS3_6 plate3 gate3 vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
XC3_7 b plate3 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
XS3_7 plate3 gate3 vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32

.ends kolclapp_bank
