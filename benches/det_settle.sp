kolclapp det_settle: amplitude detector settling after the swing appears and start-up with the swing present
.param swing=0.5 level=0.59 fosc=2.5e9 tswing=10n ton=1n on0=1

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
BSRC src 0 v = {level} + {swing/2}*min(max((time-tswing)/0.4n, 0), 1)*sin(2*pi*{fosc}*time)
RSRC src s 50

* detector and the test bus loads
XDET vdd 0 iref on s det ref kolclapp_det
CDET det 0 2p
CREF ref 0 2p

.save v(det) v(ref) i(vdd)
.tran 2p 50n

.control
set num_threads=1

* settling, swing of 0.5 Vpp from 10 ns, then start-up, on from 10 ns with the swing there from 1 ns
foreach case 1 2
  if $case = 1
    alterparam tswing = 10n
    alterparam on0 = 1
    alterparam ton = 1n
    set cycles = 125
  else
    alterparam tswing = 1n
    alterparam on0 = 0
    alterparam ton = 10n
    set cycles = 625
  end
  let stop = 0.4e-9*$cycles
  set stop = "$&stop"
  reset
  tran 2p $stop
  if $case = 1
    echo "running settling"
  else
    echo "running start-up"
  end
  linearize v(det) v(ref) i(vdd)

  * average each 0.4 ns cycle, since the tester reads through a filter
  let diffcycle = vector($cycles)
  let detcycle = vector($cycles)
  let refcycle = vector($cycles)
  let diff = v(det) - v(ref)
  let detwave = v(det)
  let refwave = v(ref)
  let index = 0
  while index < $cycles
    let first = 200*index
    let last = first + 199
    let diffcycle[index] = mean(diff[first,last])
    let detcycle[index] = mean(detwave[first,last])
    let refcycle[index] = mean(refwave[first,last])
    let index = index + 1
  end

  * band of 2% of the final det - ref, the last 5 ns
  let first = $cycles - 13
  let last = $cycles - 1
  let difffinal = mean(diffcycle[first,last])
  let detfinal = mean(detcycle[first,last])
  let reffinal = mean(refcycle[first,last])
  let band = 0.02*difffinal

  * last cycle outside the band, counted from 10 ns
  let diffout = 25
  let detout = 25
  let refout = 25
  let index = 25
  while index < $cycles
    if abs(diffcycle[index] - difffinal) > band
      let diffout = index + 1
    end
    if abs(detcycle[index] - detfinal) > band
      let detout = index + 1
    end
    if abs(refcycle[index] - reffinal) > band
      let refout = index + 1
    end
    let index = index + 1
  end
  let diffns = 0.4*diffout - 10
  let detns = 0.4*detout - 10
  let refns = 0.4*refout - 10
  let finalmv = 1000*difffinal
  echo "det - ref $&finalmv mV final, det $&detfinal V, ref $&reffinal V"

  if $case = 1
    echo "settle_ns = $&diffns"
  else
    * off state before on rises
    let supply = -1e6*i(vdd)
    let offidd = mean(supply[3000,4999])
    let offdet = 1000*detcycle[24]
    let offref = 1000*refcycle[24]
    echo "idd_off_ua = $&offidd"
    echo "det_off_mv = $&offdet"
    echo "ref_off_mv = $&offref"
    echo "start_ns = $&diffns"
    echo "start_det_ns = $&detns"
    echo "start_ref_ns = $&refns"
    echo "start_diff_mv = $&finalmv"
  end
  destroy all
end
.endc
.end
