kolclapp corestress: voltage across the core's devices at bands 0 and 15, control 0.2 and 1.6 V, amplitude code 7
* The post script reads the core's devices from its schematic and takes, for every device, the
* largest voltage between any two of its terminals after the first 10 ns of each run.
.param band=0 amp=7 vc=0.2 en0=1 ten=1n iref=50u kick=1m
.include fixture.spice
XCOIL coil_a coil_b coil

.save v(xdut.g) v(xdut.s) v(vdd) v(vss) v(coil_b) v(vctrl) v(xdut.vw)
.tran 5p 40n

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach code 0 15
  foreach control 0.2 1.6
    alterparam band = $code
    alterparam vc = $control
    reset
    run
    * name every column by its net in the core's schematic
    let net_g = v(xdut.g)
    let net_s = v(xdut.s)
    let net_vdd = v(vdd)
    let net_vss = v(vss)
    let net_b = v(coil_b)
    let net_vctrl = v(vctrl)
    let net_vw = v(xdut.vw)
    wrdata corestress_{$code}_{$control}.txt net_g net_s net_vdd net_vss net_b net_vctrl net_vw
    destroy all
  end
end
.endc
.end
