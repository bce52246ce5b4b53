* kolclapp top
.subckt kolclapp vdd vss vctrl iref en band0 band1 band2 band3 amp0 amp1 amp2 coil_a coil_b clk amp_det amp_ref

* blocks
XCORE vdd vss g s coil_b vctrl vw kolclapp_core
XBANK vw vss coil_b band0 band1 band2 band3 kolclapp_bank
XBIAS vdd vss iref en amp0 amp1 amp2 s vg vb vw on band0 band1 band2 band3 kolclapp_bias
XBUF vdd vss s on clk kolclapp_buf
XDET vdd vss iref on s amp_det amp_ref kolclapp_det

* Cb, 20 pF DC block, top plate of the lower MIM on the gate
* Above ten times Ce, so that it costs little tuning. Each 1 pF of cap_mim_m3_1 has 1 pF of cap_mim_m3_2 stacked
* on it, with metal 4 on the gate, which halves the area and so the metal 3 plate's substrate load on coil_a
XCB_0 g coil_a sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCB_1 g coil_a sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCB_2 g coil_a sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCB_3 g coil_a sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCB_4 g coil_a sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCB_5 g coil_a sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCB_6 g coil_a sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCB_7 g coil_a sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCB_8 g coil_a sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCB_9 g coil_a sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCB_10 coil_a g sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
XCB_11 coil_a g sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
XCB_12 coil_a g sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
XCB_13 coil_a g sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
XCB_14 coil_a g sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
XCB_15 coil_a g sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
XCB_16 coil_a g sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
XCB_17 coil_a g sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
XCB_18 coil_a g sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4
XCB_19 coil_a g sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4

* Rg and Rb, bias feeds of the tank
* 5 kohm and 1.5 kohm add under 1 ohm of series loss at 2.5 GHz, and with Cb they hold the gate bias for over 100 ns
XRG vg g vss sky130_fd_pr__res_high_po w=0.69 l=9.5
XRB vb coil_b vss sky130_fd_pr__res_high_po w=0.69 l=2.07

* vctrl decoupling, returns the varactor's RF current locally
* 10 pF is seven times Cv at its largest. With the loop filter's 1 kohm it is a 10 ns pole
XCD_0 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCD_1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCD_2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCD_3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCD_4 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCD_5 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCD_6 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCD_7 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCD_8 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCD_9 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* Supply decoupling, carries M1's RF drain current and the buffer's edges
* 20 pF holds vdd within a few mV at 2.5 GHz behind the package's 0.5 nH
XCDD_0 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDD_1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDD_2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDD_3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDD_4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDD_5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDD_6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDD_7 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDD_8 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDD_9 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDD_10 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDD_11 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDD_12 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDD_13 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDD_14 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDD_15 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDD_16 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDD_17 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDD_18 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDD_19 vdd vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* Estimated wire and plate loads
* Cb's metal 3 plate, about 6,000 um2 at 12 aF/um2 plus its edge
CW_COILA coil_a vss 0.09p
* Node B: routes to the coil pin, the varactor and the bank, about 200 um of wide metal
CW_COILB coil_b vss 0.06p

.ends kolclapp
