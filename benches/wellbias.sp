kolclapp wellbias: varactor well at the top of the control range, operating point
* The varactor's p+ drain and source sit on vctrl and its n-well on vw, so at vctrl = 1.6 V the
* junctions are forward-biased by vctrl - vw. The current into vctrl is what the loop filter supplies.
.param band=5 amp=4 vc=1.6 en0=1 ten=1n iref=50u kick=0
.include fixture.spice
XCOIL coil_a coil_b coil

.control
set num_threads=1
op
let well = v(xdut.vw)
let forward = v(vctrl) - v(xdut.vw)
let into_vctrl = -1e9 * i(vctrl)
echo "vw_v = $&well"
echo "forward_v = $&forward"
echo "ictrl_na = $&into_vctrl"
.endc
.end
