kolclapp core_cv: varactor capacitance ratio at node b of the drawn core
* An AC current into node b gives its capacitance at 2.5 GHz at both ends of the control range.
* g and s sit on sources at M1's operating point, so only the varactor and the wiring load node b.

VDD vdd 0 {vdd}
VG g 0 1.33
VS s 0 0.48
VW vw 0 1.45
VCTRL vctrl 0 0.2

* node b at 0.2 V through 1.5 kohm
VB vb 0 0.2
RB vb b 1.5k
IAC 0 b dc 0 ac 1

XCORE vdd 0 g s b vctrl vw kolclapp_core

.control
set num_threads=1

* low end of the control range
op
ac lin 1 2.5e9 2.5e9
let cv = imag(1/v(b))/(2*pi*2.5e9)*1e12
set cv_low = $&cv
echo "cv_low_pf = $&cv"
destroy all

* high end
alter VCTRL dc = 1.6
op
ac lin 1 2.5e9 2.5e9
let cv = imag(1/v(b))/(2*pi*2.5e9)*1e12
let ratio = cv/$cv_low
echo "cv_high_pf = $&cv"
echo "cv_ratio = $&ratio"
.endc
.end
