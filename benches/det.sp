kolclapp det: amplitude detector transfer, node-s level, settling, start-up, current and load on node s
.param swing=0 level=0.59 fosc=2.5e9 tswing=1n ton=1n on0=1

* supply
VDD vdd 0 {vdd}

* reference diode of the bias block, 50 uA with 1 Mohm and 1 pF as in the fixture
IREF 0 iref 50u
RIREF iref 0 1meg
CIREF iref 0 1p
XREFD iref iref 0 0 sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=5.8 as=5.8 pd=44.64 ps=44.64

* enable through 1 kohm, 50 ps edge at ton
VON on_src 0 pwl(0 {on0*vdd} {ton} {on0*vdd} {ton+50p} {vdd})
RON on_src on 1k

* node s stand-in, a sine through 50 ohm that rises over one cycle from tswing
* VAC carries the small-signal drive for the load figures and nothing in the transients.
BSRC src 0 v = {level} + {swing/2}*min(max((time-tswing)/0.4n, 0), 1)*sin(2*pi*{fosc}*time)
RSRC src sa 50
VAC sa s dc 0 ac 1

* detector and the test bus loads
XDET vdd 0 iref on s det ref kolclapp_det
CDET det 0 2p
CREF ref 0 2p

.save v(s) v(sa) v(src) v(det) v(ref) i(vdd)
.tran 2p 40n

.control
set num_threads=1

* load on node s at the operating point
op
ac lin 1 2.5e9 2.5e9
let admittance = -v(sa)/(50*v(s))
let loadff = 1e15*imag(admittance)/(2*pi*2.5e9)
let shuntk = 1e-3/real(admittance)
echo "load_ff = $&loadff"
echo "shunt_kohm = $&shuntk"
destroy all

* transfer, det - ref averaged over 30 to 40 ns, swing 0 to 1 Vpp
set previous = -1000
set falling = 0
foreach step 0 1 2 3 4 5 6 7 8 9 10
  let amplitude = $step/10
  alterparam swing = $&amplitude
  reset
  run
  echo "running swing $&amplitude Vpp"
  linearize v(s) v(src) v(det) v(ref) i(vdd)
  let diff = 1000*(v(det) - v(ref))
  let node = v(s)
  let supply = -1e6*i(vdd)
  let diffmean = mean(diff[15000,19999])
  let detmean = mean(v(det)[15000,19999])
  let refmean = mean(v(ref)[15000,19999])
  let spp = vecmax(node[15000,19999]) - vecmin(node[15000,19999])
  let idd = mean(supply[15000,19999])
  echo "swing $&amplitude Vpp: s $&spp Vpp, det $&detmean V, ref $&refmean V, diff $&diffmean mV, idd $&idd uA"

  * count falling steps
  if diffmean < $previous
    let count = $falling + 1
    set falling = "$&count"
  end
  set previous = "$&diffmean"

  * figures at the table's swings
  if $step = 0
    echo "diff_0_mv = $&diffmean"
    echo "ref_v = $&refmean"
    echo "idd_ua = $&idd"
  end
  if $step = 3
    echo "diff_0v3_mv = $&diffmean"
  end
  if $step = 4
    set low = "$&diffmean"
  end
  if $step = 5
    echo "diff_0v5_mv = $&diffmean"
    echo "idd_0v5_ua = $&idd"

    * large-signal load, the current through the 50 ohm projected on s and its slope
    let current = (v(src) - v(s))/50
    let window = node[15000,19999]
    let ripple = window - mean(window)
    let slope = deriv(node)
    let rate = slope[15000,19999]
    let part = current[15000,19999]
    let loadswing = 1e15*mean(part*rate)/mean(rate*rate)
    let shuntswing = 1e-3*mean(ripple*ripple)/mean(part*ripple)
    echo "load_0v5_ff = $&loadswing"
    echo "shunt_0v5_kohm = $&shuntswing"
  end
  if $step = 6
    let slope = (diffmean - $low)/200
    echo "slope_v_per_v = $&slope"
  end
  if $step = 7
    echo "diff_0v7_mv = $&diffmean"
  end
  if $step = 9
    echo "diff_0v9_mv = $&diffmean"
  end
  if $step = 10
    echo "diff_1v0_mv = $&diffmean"
  end
  destroy all
end
echo "falling_steps = $falling"

* node-s level at 0.5 Vpp
alterparam swing = 0.5
foreach dc 0.45 0.75
  alterparam level = $dc
  reset
  run
  echo "running level $dc V"
  linearize v(det) v(ref)
  let diff = 1000*(v(det) - v(ref))
  let diffmean = mean(diff[15000,19999])
  if $dc = 0.45
    echo "diff_0v5_l0v45_mv = $&diffmean"
  else
    echo "diff_0v5_l0v75_mv = $&diffmean"
  end
  destroy all
end
alterparam level = 0.59
.endc
.end
