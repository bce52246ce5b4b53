kolclapp osc: band 5, amplitude code 4, control 0.9 V
.param band=5 amp=4 vc=0.9 en0=1 ten=1n iref=50u kick=1m
.include fixture.spice
XCOIL coil_a coil_b coil

.save v(clk) v(xdut.s) v(coil_b) v(xdut.g)
.tran 5p 40n

.control
set num_threads=1
run
wrdata osc.txt v(clk) v(xdut.s) v(coil_b) v(xdut.g)
.endc
.end
