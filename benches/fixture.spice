* kolclapp bench fixture
* The deck sets band, amp, vc, en0, ten, iref and kick before it includes this file.
.include ../cells/kolclapp.spice
.include ../cells/coil.spice
.include ../cells/tspc_div2.spice

* supply and ground, each through 0.5 ohm and 0.5 nH
VDD vdd_src 0 {vdd}
RDD vdd_src vdd_r 0.5
LDD vdd_r vdd 0.5n
RSS vss vss_r 0.5
LSS vss_r 0 0.5n

* divider on a supply of its own, so that idd is the macro's alone
* It shares the macro's ground, as the next stage on the chip does, so that the clock's edges
* return on chip and not through the package.
VDIV vdd_div vss {vdd}

* reference current with 1 Mohm and 1 pF
IREF 0 iref {iref}
RIREF iref 0 1meg
CIREF iref 0 1p

* control voltage through the loop filter's 1 kohm
* The loop filter and the register file that holds the codes and enable sit on the chip and share its
* ground, so their sources are tied to vss.
VCTRL vctrl_src vss {vc}
RCTRL vctrl_src vctrl 1k

* enable, from en0 at the operating point to high at ten, 50 ps edge
VEN en_src vss pwl(0 {en0*vdd} {ten} {en0*vdd} {ten+50p} {vdd})
REN en_src en 1k

* band and amplitude codes through 1 kohm
VBAND0 band0_src vss {vdd*(band-2*floor(band/2))}
VBAND1 band1_src vss {vdd*(floor(band/2)-2*floor(band/4))}
VBAND2 band2_src vss {vdd*(floor(band/4)-2*floor(band/8))}
VBAND3 band3_src vss {vdd*floor(band/8)}
RBAND0 band0_src band0 1k
RBAND1 band1_src band1 1k
RBAND2 band2_src band2 1k
RBAND3 band3_src band3 1k
VAMP0 amp0_src vss {vdd*(amp-2*floor(amp/2))}
VAMP1 amp1_src vss {vdd*(floor(amp/2)-2*floor(amp/4))}
VAMP2 amp2_src vss {vdd*floor(amp/4)}
RAMP0 amp0_src amp0 1k
RAMP1 amp1_src amp1 1k
RAMP2 amp2_src amp2 1k

* kick across the coil, zero where start-up is the figure
* A kick into one pin would leave charge on the tank's bias decoupling, which then takes tens of ns
* to drain away. Across the coil the charge flows round the tank and its bias does not move.
IKICK coil_b coil_a pulse(0 {kick} 0.1n 20p 20p 200p 1)

* amplitude detector outputs on the analog test bus, 2 pF each
CDET amp_det vss 2p
CREF amp_ref vss 2p

* macro and clock load, the deck adds the coil or its stand-in
XDUT vdd vss vctrl iref en band0 band1 band2 band3 amp0 amp1 amp2 coil_a coil_b clk amp_det amp_ref kolclapp
XDIV vdd_div vss clk q tspc_div2

