kolclapp startup: band 0, amplitude code 0, control 0.9 V, enable at 5 ns
* The operating point is taken with en low, which stands for a long en-low state.
.param band=0 amp=0 vc=0.9 en0=0 ten=5n iref=50u kick=0
.include fixture.spice
XCOIL coil_a coil_b coil

.save v(clk) v(en)
.tran 5p 150n

.control
set num_threads=1
run
wrdata startup.txt v(clk) v(en)
.endc
.end
