kolclapp m1caps: M1's gate capacitances and gm at amplitude code 4
* Each terminal of M1 is excited in turn with the others at AC ground. The gate
* current gives the gate's capacitance to that terminal: Cgd from the drain and
* Cgs + Cgb from the source (the body is tied to the source).

VDD vdd 0 {vdd}
IREF 0 iref 50u
RIREF iref 0 1meg
CIREF iref 0 1p
VEN en 0 {vdd}
VAMP2 amp2 0 {vdd}
XBIAS vdd 0 iref en 0 0 amp2 s vg vb vw on 0 0 0 0 kolclapp_bias
XBUF vdd 0 s on clk kolclapp_buf

* M1 in the core, its drain apart from the varactor's well
VDRAIN vdd drain 0 ac 0
XCORE drain 0 g s b vctrl vw kolclapp_core
VGATE g vgx 0 ac 0
EGATE vgx 0 vg 0 1
VSOURCE s sac 0 ac 0
CSOURCE sac 0 1
XRB vb b 0 sky130_fd_pr__res_high_po w=0.69 l=2.07
VCTRL vctrl 0 0.9

.control
set num_threads=1
op
let vs = v(s)
let vgate = v(g)
echo "s_dc_v = $&vs"
echo "vg_v = $&vgate"
alter vgate ac = 1
ac lin 1 2.5e9 2.5e9
let cgg = -imag(i(vgate))/(2*pi*2.5e9)*1e12
let gm = abs(real(i(vsource)))*1e3
echo "m1_cgg_pf = $&cgg"
echo "m1_gm_ms = $&gm"
alter vgate ac = 0
alter vdrain ac = 1
ac lin 1 2.5e9 2.5e9
let cgd = -imag(i(vgate))/(2*pi*2.5e9)*1e12
echo "m1_cgd_pf = $&cgd"
alter vdrain ac = 0
alter vsource ac = 1
ac lin 1 2.5e9 2.5e9
let cgs = imag(i(vgate))/(2*pi*2.5e9)*1e12
echo "m1_cgsb_pf = $&cgs"
.endc
.end
