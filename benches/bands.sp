kolclapp bands: bands 0, 7, 8 and 15 over 0.2 to 1.6 V control in 0.1 V steps
.param band=0 amp=4 vc=0.9 en0=1 ten=1n iref=50u kick=1m
* kolclapp.bands runs this deck as two ngspice runs side by side, each looping over some of the bands
.include fixture.spice
XCOIL coil_a coil_b coil

.save v(clk)
.tran 5p 40n

.control
set num_threads=1
foreach code 0 7 8 15
  foreach control 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6
    alterparam band = $code
    alterparam vc = $control
    reset
    run
    wrdata bands_{$code}_{$control}.txt v(clk)
    destroy all
  end
end
.endc
.end
