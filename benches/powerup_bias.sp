OVEQ powerup_bias: settling of the rail and the bias currents after a supply ramp from 0 V
.param code=0 range_hi=0

* same ramp and power-up time as the powerup bench, en held low throughout
.param tramp=10u tpu=100u
.csparam tpu_cs={tpu}

* supplies
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vrefsup refsup 0 pwl(0 0 {tramp} {vdd})

* reference current
iref refsup iref pwl(0 0 {tramp} 1u)
rref refsup iref 100meg

* pins through 1 kohm, ramped with the supply
.param b7={floor(code/128)} b6={floor(code/64)-2*floor(code/128)} b5={floor(code/32)-2*floor(code/64)}
.param b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
ven en_s 0 0
ren en_s en 1k
vrange range_s 0 pwl(0 0 {tramp} {vdd*range_hi})
rrange range_s range 1k
vovr ovr_s 0 pwl(0 0 {tramp} {vdd})
rovr ovr_s ovr 1k
v7 c7 0 pwl(0 0 {tramp} {vdd*b7})
r7 c7 code7 1k
v6 c6 0 pwl(0 0 {tramp} {vdd*b6})
r6 c6 code6 1k
v5 c5 0 pwl(0 0 {tramp} {vdd*b5})
r5 c5 code5 1k
v4 c4 0 pwl(0 0 {tramp} {vdd*b4})
r4 c4 code4 1k
v3 c3 0 pwl(0 0 {tramp} {vdd*b3})
r3 c3 code3 1k
v2 c2 0 pwl(0 0 {tramp} {vdd*b2})
r2 c2 code2 1k
v1 c1 0 pwl(0 0 {tramp} {vdd*b1})
r1 c1 code1 1k
v0 c0 0 pwl(0 0 {tramp} {vdd*b0})
r0 c0 code0 1k

* top level as in oveq, with a zero-volt source in each bias current
xdac vdd 0 iref code7 code6 code5 code4 code3 code2 code1 code0 irail_out itrim_out ihold_out idet_out iloop_out igm_out iamp_out bias_dac
virail irail_out irail 0
vitrim itrim_out itrim 0
vihold ihold_out ihold 0
videt idet_out idet 0
viloop iloop_out iloop 0
vigm igm_out igm 0
viamp iamp_out iamp 0
xrail vdd 0 irail vdda rail_fb rail_fb replica_rail
xcore vdd vdda 0 q_p an i_p i_n range en trim_add trim_sub ihold qsp qsn c1p c1n c2ap c2an c2yp c2yn wien_core
xbank 0 c1p c1n c2ap c2an c2yp c2yn cap_bank_low
xdet vdd vdda 0 q_p an i_p i_n range en igm iamp err trim_add trim_sub qsp qsn amp_detector
xloop vdd 0 err range en itrim iloop idet trim_add trim_sub amp_loop
xslc vdd 0 q_p an slicer_on slicer_clk slicer
xenb en 0 0 vdd vdd en_b sky130_fd_sc_hd__inv_1
xson en_b ovr 0 0 vdd vdd slicer_on sky130_fd_sc_hd__nor2_1
xclk slicer_clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__inv_1
rw_qn i_p q_n sky130_fd_pr__res_generic_m1 w=0.5 l=20

* mixer inputs
cip i_p 0 100f
cin i_n 0 100f
cqp q_p 0 100f
cqn q_n 0 100f

* gear, because trapezoidal integration rings in the sensed currents by several percent
.option method=gear

.control
save vdda err xdet.cs_i xdet.cs_q xdac.start_on xdac.fold_on xrail.start_on i(virail) i(vitrim) i(vihold) i(videt) i(viloop) i(vigm) i(viamp)
tran 0.2u 300u 0 0.2u uic

* last time each signal is more than 1 % from its mean over the last 50 steps (10 us)
let points = length(time)
let last = points - 1
let first = points - 51
let vdda_final = mean(v(vdda)[first,last])
let vdda_off = abs(v(vdda) - vdda_final) - 0.01*abs(vdda_final)
let err_final = mean(v(err)[first,last])
let err_off = abs(v(err) - err_final) - 0.01*abs(err_final)
let irail_final = mean(i(virail)[first,last])
let irail_off = abs(i(virail) - irail_final) - 0.01*abs(irail_final)
let itrim_off = abs(i(vitrim) - mean(i(vitrim)[first,last])) - 0.01*abs(mean(i(vitrim)[first,last]))
let ihold_off = abs(i(vihold) - mean(i(vihold)[first,last])) - 0.01*abs(mean(i(vihold)[first,last]))
let idet_off = abs(i(videt) - mean(i(videt)[first,last])) - 0.01*abs(mean(i(videt)[first,last]))
let iloop_off = abs(i(viloop) - mean(i(viloop)[first,last])) - 0.01*abs(mean(i(viloop)[first,last]))
let igm_off = abs(i(vigm) - mean(i(vigm)[first,last])) - 0.01*abs(mean(i(vigm)[first,last]))
let iamp_off = abs(i(viamp) - mean(i(viamp)[first,last])) - 0.01*abs(mean(i(viamp)[first,last]))
let csi_off = abs(v(xdet.cs_i) - mean(v(xdet.cs_i)[first,last])) - 0.01*abs(mean(v(xdet.cs_i)[first,last]))
let csq_off = abs(v(xdet.cs_q) - mean(v(xdet.cs_q)[first,last])) - 0.01*abs(mean(v(xdet.cs_q)[first,last]))

* a signal that never settles keeps the end of the run as its time
let t_vdda = time[last]
let t_err = time[last]
let t_irail = time[last]
let t_itrim = time[last]
let t_ihold = time[last]
let t_idet = time[last]
let t_iloop = time[last]
let t_igm = time[last]
let t_iamp = time[last]
let t_csi = time[last]
let t_csq = time[last]
meas tran t_vdda when vdda_off=0 cross=last
meas tran t_err when err_off=0 cross=last
meas tran t_irail when irail_off=0 cross=last
meas tran t_itrim when itrim_off=0 cross=last
meas tran t_ihold when ihold_off=0 cross=last
meas tran t_idet when idet_off=0 cross=last
meas tran t_iloop when iloop_off=0 cross=last
meas tran t_igm when igm_off=0 cross=last
meas tran t_iamp when iamp_off=0 cross=last
meas tran t_csi when csi_off=0 cross=last
meas tran t_csq when csq_off=0 cross=last

let outputs = t_itrim
let outputs = outputs + (t_ihold - outputs)*(t_ihold gt outputs)
let outputs = outputs + (t_idet - outputs)*(t_idet gt outputs)
let outputs = outputs + (t_iloop - outputs)*(t_iloop gt outputs)
let outputs = outputs + (t_igm - outputs)*(t_igm gt outputs)
let outputs = outputs + (t_iamp - outputs)*(t_iamp gt outputs)
let servo = t_csi
let servo = servo + (t_csq - servo)*(t_csq gt servo)
let settle = outputs
let settle = settle + (t_vdda - settle)*(t_vdda gt settle)
let settle = settle + (t_irail - settle)*(t_irail gt settle)
let settle = settle + (servo - settle)*(servo gt settle)
let vdda_settle_us = t_vdda*1e6
let dac_settle_us = t_irail*1e6
let outputs_settle_us = outputs*1e6
let servo_settle_us = servo*1e6
let settle_us = settle*1e6
let margin_us = (tpu_cs - settle)*1e6
let err_settle_us = t_err*1e6
let vdda_v = vdda_final
let irail_ua = irail_final*1e6

* start-up pulls must be off at the end
let pull_gate = v(xdac.start_on)[last]
let pull_gate = pull_gate + (v(xdac.fold_on)[last] - pull_gate)*(v(xdac.fold_on)[last] gt pull_gate)
let pull_gate = pull_gate + (v(xrail.start_on)[last] - pull_gate)*(v(xrail.start_on)[last] gt pull_gate)
let pull_gate_mv = pull_gate*1000
echo "vdda_settle_us = $&vdda_settle_us"
echo "dac_settle_us = $&dac_settle_us"
echo "outputs_settle_us = $&outputs_settle_us"
echo "servo_settle_us = $&servo_settle_us"
echo "settle_us = $&settle_us"
echo "margin_us = $&margin_us"
echo "err_settle_us = $&err_settle_us"
echo "vdda_v = $&vdda_v"
echo "irail_ua = $&irail_ua"
echo "pull_gate_mv = $&pull_gate_mv"
.endc
.end
