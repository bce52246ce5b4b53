kolclapp port: start-up ratio from the macro's impedance at the coil pins
* The coil is replaced by an AC current between coil_a and coil_b, with a 1 H path for DC. A second
* coil, alone, gives the coil's own impedance. The ratio is the macro's negative resistance over the
* coil's loss at the frequency where the two reactances cancel. Two cases: band 5, amplitude code 4
* (typical) and band 0, code 0 (start-up), both at 0.9 V.
.param band=5 amp=4 vc=0.9 en0=1 ten=1n iref=50u kick=0
.include fixture.spice

* the coil's place, and the coil alone
IPORT coil_b coil_a dc 0 ac 1
LDC coil_a coil_b 1
XCOILREF ref 0 coil
IREFCOIL 0 ref dc 0 ac 1

.control
set num_threads=1

* typical: band 5, amplitude code 4
  reset
  ac lin 241 1.8e9 3.6e9
  let zmacro = v(coil_a) - v(coil_b)
  let zcoil = v(ref)
  let xsum = imag(zmacro) + imag(zcoil)
  let rmacro = real(zmacro)
  let rcoil = real(zcoil)
  meas ac f0 when xsum=0
  meas ac rneg find rmacro at=f0
  meas ac rloss find rcoil at=f0
  let ratio = -rneg/rloss
  let fghz = f0/1e9
  echo "f0_b5_a4_ghz = $&fghz"
  echo "rneg_b5_a4_ohm = $&rneg"
  echo "rcoil_b5_a4_ohm = $&rloss"
  echo "startup_ratio_b5_a4 = $&ratio"
  destroy all

* start-up: band 0, amplitude code 0
alterparam band = 0
alterparam amp = 0
  reset
  ac lin 241 1.8e9 3.6e9
  let zmacro = v(coil_a) - v(coil_b)
  let zcoil = v(ref)
  let xsum = imag(zmacro) + imag(zcoil)
  let rmacro = real(zmacro)
  let rcoil = real(zcoil)
  meas ac f0 when xsum=0
  meas ac rneg find rmacro at=f0
  meas ac rloss find rcoil at=f0
  let ratio = -rneg/rloss
  let fghz = f0/1e9
  echo "f0_b0_a0_ghz = $&fghz"
  echo "rneg_b0_a0_ohm = $&rneg"
  echo "rcoil_b0_a0_ohm = $&rloss"
  echo "startup_ratio_b0_a0 = $&ratio"
  destroy all
.endc
.end
