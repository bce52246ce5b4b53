kolclapp buffer_input: least node-s swing for a full-swing clock with 45 to 55% duty
.param swing=0.3 level=0.59 fosc=2.5e9
.include ../cells/tspc_div2.spice

* supplies, the divider on its own as in the fixture
VDD vdd 0 {vdd}
VDIV vdd_div 0 {vdd}

* enable at 1 ns, so that the clock starts from the low that the buffer holds until the swing comes
VON on 0 pwl(0 0 1n 0 1.05n {vdd})

* node s stand-in, a sine through 50 ohm
* The swing rises over 1 ns from 60 ns, after the buffer's stages have settled and its NAND copy is
* armed (21 to 41 ns after enable over the corners).
BSRC src 0 v = {level} + {swing/2}*min(max((time-60n)/1n, 0), 1)*sin(2*pi*{fosc}*time)
RSRC src in 50

XBUF vdd 0 in on clk kolclapp_buf
XDIV vdd_div 0 clk q tspc_div2

.save v(in) v(clk)
* linearize resamples on the 1 ps output step below, while the solver's step is held to 5 ps
.tran 1p 100n 0 5p

.control
set num_threads=1

* sweep the swing down from 0.6 Vpp, stop at the first failure
set least = 0
set failed = 0
foreach amplitude 0.6 0.575 0.55 0.525 0.5 0.475 0.45 0.425 0.4 0.375 0.35 0.325 0.3 0.275 0.25 0.225 0.2 0.175 0.15 0.125 0.1 0.075 0.05 0.04 0.03 0.025 0.02 0.015 0.01
  if $failed = 0
    alterparam swing = $amplitude
    reset
    run

    * resample on a 1 ps grid, 400 points a cycle
    linearize v(in) v(clk)
    let vsup = @vdd[dc]
    let clock = v(clk)
    let input = v(in)

    * check every cycle from 80 ns to 100 ns
    let ok = 1
    let cycle = 0
    while cycle < 50
      let first = 80000 + 400*cycle
      let last = first + 399
      let part = clock[first,last]
      if vecmax(part) < 0.9*vsup
        let ok = 0
      end
      if vecmin(part) > 0.1*vsup
        let ok = 0
      end
      let cycle = cycle + 1
    end

    * duty from the share of samples above mid-supply
    let window = clock[80000,99999]
    let above = window gt 0.5*vsup
    let dutypct = 100*mean(above)
    let settled = input[80000,99999]
    let inpp = vecmax(settled) - vecmin(settled)
    if dutypct < 45
      let ok = 0
    end
    if dutypct > 55
      let ok = 0
    end
    echo "swing $amplitude Vpp: in $&inpp Vpp, duty $&dutypct %, pass $&ok"

    if ok = 1
      set least = "$&inpp"
    else
      set failed = 1
    end
    destroy all
  end
end

echo "least_swing_v = $least"
.endc
.end
