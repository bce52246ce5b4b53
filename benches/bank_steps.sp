kolclapp bank_steps: capacitance at node B for every band code at 2.5 GHz
* An AC current of 1 A into b gives b's admittance, whose imaginary part over w is the bank's
* capacitance. b sits at 0.2 V through 1.5 kohm, which adds conductance only. The step error is the
* largest distance of a step C(k+1) - C(k) from the mean step, as a share of the mean step.
.param code=0

XBANK vlo 0 b band0 band1 band2 band3 kolclapp_bank

* node B at 0.2 V through 1.5 kohm, with the AC current
VB bias 0 0.2
RB bias b 1.5k
IB 0 b dc 0 ac 1

* logic rail at the well bias
VLO vlo 0 1.45

* band code through 1 kohm
VBAND0 band0_src 0 {vdd*(code-2*floor(code/2))}
VBAND1 band1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
VBAND2 band2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
VBAND3 band3_src 0 {vdd*floor(code/8)}
RBAND0 band0_src band0 1k
RBAND1 band1_src band1 1k
RBAND2 band2_src band2 1k
RBAND3 band3_src band3 1k

.control
set num_threads=1
set caps = ""
foreach value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $value
  reset
  ac lin 1 2.5e9 2.5e9
  let cap = imag(1/v(b))/(2*pi*2.5e9)*1e15
  set caps = "$caps $&cap"
  destroy all
end

* steps and their largest error
compose cb values $caps
let steps = cb[1,15] - cb[0,14]
let step_mean = mean(steps)
let step_error = vecmax(abs(steps - step_mean))/step_mean*100
let first = cb[0]
let last = cb[15]
echo "step_error_pct = $&step_error"
echo "step_mean_ff = $&step_mean"
echo "c_code0_ff = $&first"
echo "c_code15_ff = $&last"
.endc
.end
