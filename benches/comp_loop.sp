OVEQ comp_loop: common-mode loop through the quadrature compensation, high range

.param code=0
.param range_hi=1

vsup vdd 0 {vdd}

* reference current
iref 0 iref 1u
rref iref 0 100Meg

* bias code
vb7 b7_src 0 {vdd*floor(code/128)}
vb6 b6_src 0 {vdd*(floor(code/64) - 2*floor(code/128))}
vb5 b5_src 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vb4 b4_src 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vb3 b3_src 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb2 b2_src 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb1 b1_src 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb0 b0_src 0 {vdd*(code - 2*floor(code/2))}
rb7 b7_src b7 1k
rb6 b6_src b6 1k
rb5 b5_src b5 1k
rb4 b4_src b4 1k
rb3 b3_src b3 1k
rb2 b2_src b2 1k
rb1 b1_src b1 1k
rb0 b0_src b0 1k

* range and enable
vrange range_src 0 {vdd*range_hi}
rrange range_src range 1k
ven en_src 0 {vdd}
ren en_src en 1k

xdac vdd 0 iref b7 b6 b5 b4 b3 b2 b1 b0 irail itrim ihold idet iloop igm iamp bias_dac
xrail vdd 0 irail vdda fb_drive fb_drive replica_rail
xcore vdd vdda 0 ap an yp yn range en trim_add trim_sub ihold qsp qsn c1p c1n c2ap c2an c2yp c2yn wien_core
xbank 0 c1p c1n c2ap c2an c2yp c2yn cap_bank_low
xdet vdd vdda 0 ap an yp yn range en igm iamp err trim_add trim_sub dqp dqn amp_detector
xloop vdd 0 err range en itrim iloop idet trim_add trim_sub amp_loop

* mixer inputs, 100 fF on each output side
cmix_ip yp 0 100f
cmix_in yn 0 100f
cmix_qp ap 0 100f
cmix_qn yp 0 100f

* loop broken between the detector's sense outputs and the compensation gates, closed for dc;
* the injection is common mode, so the differential (oscillating) mode is not excited
lbreak_p dqp qsp 1e9
lbreak_n dqn qsn 1e9
cinject_p inject qsp 1
cinject_n inject qsn 1
vinject inject 0 dc 0 ac 1

.control
save dqp dqn qsp qsn
op
ac dec 40 1k 1g
let ret = (v(dqp) + v(dqn))/2
let gain_db = vdb(ret)
let phase_deg = cph(ret)*180/pi
meas ac dc_gain_db find gain_db at=1k
meas ac peak_gain_db max gain_db
meas ac dc_phase_deg find phase_deg at=1k

* a return in antiphase at dc is negative feedback; below 0 dB everywhere it cannot ring
if peak_gain_db > 0
  meas ac ugf when gain_db=0 fall=last
  meas ac phase_ugf find phase_deg at=ugf
  let pm = phase_ugf - 360*floor((phase_ugf + 180)/360)
  echo "pm_deg = $&pm"
end
.endc

.end
