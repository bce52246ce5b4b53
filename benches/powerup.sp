kolclapp powerup: vdd, iref and en ramped from zero in 1 us, band 5, amplitude code 4, control 0.9 V
* Every source at the vdd level (supply, divider supply, en and the codes) and iref rise together
* from zero through the fixture's impedances. vctrl is held at 0.9 V throughout.
.param band=5 amp=4 vc=0.9 en0=1 ten=1n iref=50u kick=0
.include fixture.spice
XCOIL coil_a coil_b coil

.save v(clk) v(en) v(xdut.xbias.pre)
* 10 ps, because a 5 ps step takes about 50 minutes for 6 us. The step reads frequencies low by
* nearly the same share all through the run, and the figures are taken against the run's own end.
.tran 10p 6u

.control
set num_threads=1

* ramp the sources from zero, the operating point included
let rail = @vdd[dc]
alter @vdd[dc] = 0
alter @vdd[pwl] = [ 0 0 1e-6 $&rail ]
alter @vdiv[dc] = 0
alter @vdiv[pwl] = [ 0 0 1e-6 $&rail ]
alter @ven[pwl] = [ 0 0 1e-6 $&rail ]
alter @iref[dc] = 0
alter @iref[pwl] = [ 0 0 1e-6 50e-6 ]
let level = @vband0[dc]
alter @vband0[dc] = 0
alter @vband0[pwl] = [ 0 0 1e-6 $&level ]
let level = @vband1[dc]
alter @vband1[dc] = 0
alter @vband1[pwl] = [ 0 0 1e-6 $&level ]
let level = @vband2[dc]
alter @vband2[dc] = 0
alter @vband2[pwl] = [ 0 0 1e-6 $&level ]
let level = @vband3[dc]
alter @vband3[dc] = 0
alter @vband3[pwl] = [ 0 0 1e-6 $&level ]
let level = @vamp0[dc]
alter @vamp0[dc] = 0
alter @vamp0[pwl] = [ 0 0 1e-6 $&level ]
let level = @vamp1[dc]
alter @vamp1[dc] = 0
alter @vamp1[pwl] = [ 0 0 1e-6 $&level ]
let level = @vamp2[dc]
alter @vamp2[dc] = 0
alter @vamp2[pwl] = [ 0 0 1e-6 $&level ]

run
rusage time
wrdata powerup.txt v(clk) v(en) v(xdut.xbias.pre)
.endc
.end
