kolclapp portnoise: low-frequency noise of the tank's ports at 1 MHz, band 5, amplitude code 4, control 0.9 V
* Node B against vctrl and vw move the frequency through the varactor, so their noise at the offset
* becomes phase noise. Every bias line that reaches them is filtered, and this deck shows that the
* filters are in place. The operating point stands for the oscillating one, as in the model.
.param band=5 amp=4 vc=0.9 en0=1 ten=1n iref=50u kick=0
.include fixture.spice
XCOIL coil_a coil_b coil

* input for .noise, which needs one; the densities are read at the outputs
VNOISEIN noisein 0 dc 0 ac 1
RNOISEIN noisein 0 1k

* ngspice refuses .noise under KLU
.options sparse

.control
set num_threads=1
noise v(coil_b,vctrl) vnoisein lin 1 1meg 1meg
let density = 1e9 * onoise_spectrum
echo "node_b_nv = $&density"
noise v(xdut.vw) vnoisein lin 1 1meg 1meg
let density = 1e9 * onoise_spectrum
echo "vw_nv = $&density"
noise v(xdut.g) vnoisein lin 1 1meg 1meg
let density = 1e9 * onoise_spectrum
echo "g_nv = $&density"
.endc
.end
