kolclapp noiref: no reference current, en high
.param band=5 amp=4 vc=0.9 en0=0 ten=5n iref=0 kick=1m
.include fixture.spice
XCOIL coil_a coil_b coil

.save v(clk)
.tran 5p 40n

.control
set num_threads=1
run
wrdata noiref.txt v(clk)
.endc
.end
