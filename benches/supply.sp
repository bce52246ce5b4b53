kolclapp supply: band 5, amplitude code 7, control 0.9 V
.param band=5 amp=7 vc=0.9 en0=1 ten=1n iref=50u kick=1m
.include fixture.spice
XCOIL coil_a coil_b coil

.save v(clk) i(vdd) v(xdut.s) v(xdut.g)
.tran 5p 40n

.control
set num_threads=1
run
wrdata supply.txt v(clk) i(vdd) v(xdut.s) v(xdut.g)
.endc
.end
