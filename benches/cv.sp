kolclapp cv: varactor C-V at -40, 27 and 125 C with vb from its replica
* Node B is fed from vb through Rb as in the macro, and an AC current into B gives Cv.
* M1's gate and source are tied to vss, so only the varactor loads B.
.param iref=50u

* supply, reference and enable
VDD vdd 0 {vdd}
IREF 0 iref {iref}
RIREF iref 0 1meg
CIREF iref 0 1p
VEN en 0 {vdd}

* bias block for vb, core for its varactor
XBIAS vdd 0 iref en 0 0 0 s vg vb vw on 0 0 0 0 kolclapp_bias
* sink load, 2 mA at amplitude code 0 leaves node s near 1.2 V
RSINK vdd s 300
XCORE vdd 0 0 0 b vctrl vw kolclapp_core
XRB vb b 0 sky130_fd_pr__res_high_po w=0.69 l=2.07
VCTRL vctrl 0 0.9
IAC 0 b dc 0 ac 1

.control
set num_threads=1
foreach t -40 27 125
  set temp = $t
  let v = 0.2
  while v < 1.6001
    alter VCTRL dc = v
    op
    let vbias = v(vb)
    echo cvbias $t $&v $&vbias
    ac lin 1 2.5e9 2.5e9
    let cv = imag(1/v(b))/(2*pi*2.5e9)
    echo cvpoint $t $&v $&cv
    destroy all
    let v = v + 0.05
  end
end
.endc
.end
