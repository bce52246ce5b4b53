kolclapp bankstress: voltage across the bank's devices at bands 0 and 15, amplitude code 7
* The post script reads the bank's devices from its schematic and takes, for every device, the
* largest voltage between any two of its terminals after the first 10 ns.
.param band=0 amp=7 vc=0.9 en0=1 ten=1n iref=50u kick=1m
.include fixture.spice
XCOIL coil_a coil_b coil

.save v(coil_b) v(xdut.vw) v(xdut.xbank.vlof) v(vss) v(band0) v(band1) v(band2) v(band3) v(xdut.xbank.band0_n) v(xdut.xbank.band1_n) v(xdut.xbank.band2_n) v(xdut.xbank.band3_n) v(xdut.xbank.drive0) v(xdut.xbank.drive1) v(xdut.xbank.drive2) v(xdut.xbank.drive3) v(xdut.xbank.gate0) v(xdut.xbank.gate1) v(xdut.xbank.gate2) v(xdut.xbank.gate3) v(xdut.xbank.plate0) v(xdut.xbank.plate1) v(xdut.xbank.plate2) v(xdut.xbank.plate3) v(xdut.xbank.ret0) v(xdut.xbank.ret1) v(xdut.xbank.ret2) v(xdut.xbank.ret3)
.tran 5p 30n

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach code 0 15
  alterparam band = $code
  reset
  run
  * name every column by its net in the bank's schematic
  let net_b = v(coil_b)
  let net_vlo = v(xdut.vw)
  let net_vlof = v(xdut.xbank.vlof)
  let net_vss = v(vss)
  let net_band0 = v(band0)
  let net_band1 = v(band1)
  let net_band2 = v(band2)
  let net_band3 = v(band3)
  let net_band0_n = v(xdut.xbank.band0_n)
  let net_band1_n = v(xdut.xbank.band1_n)
  let net_band2_n = v(xdut.xbank.band2_n)
  let net_band3_n = v(xdut.xbank.band3_n)
  let net_drive0 = v(xdut.xbank.drive0)
  let net_drive1 = v(xdut.xbank.drive1)
  let net_drive2 = v(xdut.xbank.drive2)
  let net_drive3 = v(xdut.xbank.drive3)
  let net_gate0 = v(xdut.xbank.gate0)
  let net_gate1 = v(xdut.xbank.gate1)
  let net_gate2 = v(xdut.xbank.gate2)
  let net_gate3 = v(xdut.xbank.gate3)
  let net_plate0 = v(xdut.xbank.plate0)
  let net_plate1 = v(xdut.xbank.plate1)
  let net_plate2 = v(xdut.xbank.plate2)
  let net_plate3 = v(xdut.xbank.plate3)
  let net_ret0 = v(xdut.xbank.ret0)
  let net_ret1 = v(xdut.xbank.ret1)
  let net_ret2 = v(xdut.xbank.ret2)
  let net_ret3 = v(xdut.xbank.ret3)
  wrdata bankstress_{$code}.txt net_b net_vlo net_vlof net_vss net_band0 net_band1 net_band2 net_band3 net_band0_n net_band1_n net_band2_n net_band3_n net_drive0 net_drive1 net_drive2 net_drive3 net_gate0 net_gate1 net_gate2 net_gate3 net_plate0 net_plate1 net_plate2 net_plate3 net_ret0 net_ret1 net_ret2 net_ret3
  destroy all
end
.endc
.end
