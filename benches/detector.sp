OVEQ detector: set point and gain of the amplitude detector on its own

* frequency from the code as in the startup bench
.param range_hi=0 code=172
.param fsig={(range_hi > 0.5 ? 1.35e6 : 1.35e5) * pwr((10+code)/138, 0.95)}
.param period={1/fsig} ncycles=40

* wien network seen from the detector: y through r2 (1/g2), a through g1 and the output
* conductance (0.47 g2), both at the trip level of the rail
.param c2={range_hi > 0.5 ? 2p : 20p}
.param g2={12.566*c2*fsig}
.param ry={1/g2} ra={1/(0.47*g2)}

* a sits 18 mv above y in the nominal core and -50 mv to +70 mv over mismatch
* scale_i and scale_q set the in-phase and quadrature drive apart, for the channel balance
.param vpp_mv=40 verr=1.2 a_offset_mv=18 scale_i=1 scale_q=1

.csparam tstop={ncycles*period}
.csparam tmax={period/100}
.csparam tfrom={(ncycles-10)*period}

vsup vdd 0 {vdd}

* reference current and pins, as in the oveq benches
vrefsup refsup 0 {vdd}
iref refsup iref 1u
rref refsup iref 100meg
.param b7={floor(code/128)} b6={floor(code/64)-2*floor(code/128)} b5={floor(code/32)-2*floor(code/64)}
.param b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
v7 c7 0 {vdd*b7}
r7 c7 code7 1k
v6 c6 0 {vdd*b6}
r6 c6 code6 1k
v5 c5 0 {vdd*b5}
r5 c5 code5 1k
v4 c4 0 {vdd*b4}
r4 c4 code4 1k
v3 c3 0 {vdd*b3}
r3 c3 code3 1k
v2 c2 0 {vdd*b2}
r2 c2 code2 1k
v1 c1 0 {vdd*b1}
r1 c1 code1 1k
v0 c0 0 {vdd*b0}
r0 c0 code0 1k
vrange range_s 0 {vdd*range_hi}
rrange range_s range 1k
ven en_s 0 {vdd}
ren en_s en 1k

* bias and rail
xdac vdd 0 iref code7 code6 code5 code4 code3 code2 code1 code0 irail itrim ihold idet iloop igm iamp bias_dac
xrail vdd 0 irail vdda rail_fb rail_fb replica_rail

* trip level, a copy of the r2 inverter
xm_tn trip trip 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm_tp trip trip vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* y and a in quadrature, y+ - y- and a+ - y+ each at vpp_mv, a above y as in the core
vyp yp_s trip sin(0 {scale_i*vpp_mv*0.25e-3} {fsig} 0 0 0)
vyn yn_s trip sin(0 {scale_i*vpp_mv*0.25e-3} {fsig} 0 0 180)
vap ap_s ap_y sin({a_offset_mv*1e-3} {scale_q*vpp_mv*0.5e-3} {fsig} 0 0 -90)
vapy ap_y trip sin(0 {scale_i*vpp_mv*0.25e-3} {fsig} 0 0 0)
van an_s an_y sin({a_offset_mv*1e-3} {scale_q*vpp_mv*0.5e-3} {fsig} 0 0 90)
vany an_y trip sin(0 {scale_i*vpp_mv*0.25e-3} {fsig} 0 0 180)
ryp yp_s yp {ry}
ryn yn_s yn {ry}
rap ap_s ap {ra}
ran an_s an {ra}

xdet vdd vdda 0 ap an yp yn range en igm iamp err prop_add prop_sub qsp qsn amp_detector

* integrator node held at its settled level, current read in verr
verr err 0 {verr}

* trim mirror diodes of the core, each carrying half the trim current as at balance
vpa prop_add trim_add 0
vps prop_sub trim_sub 0
xm_tad trim_add trim_add vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_tsd trim_sub trim_sub vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_sad trim_add itrim 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_ssd trim_sub itrim 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_td itrim itrim 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gates of the compensation inverters of the core as the load of the quadrature sense outputs
xm_cpn 0 qsn 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18
xm_cpp vdda qsn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xm_cnn 0 qsp 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18
xm_cnp vdda qsp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18

.control
save verr#branch vpa#branch vps#branch

* err and proportional currents at five amplitudes, one run each so the sample keeps its mismatch
let amplitudes = vector(5)*10 + 20
let ierr = vector(5)
let iprop = vector(5)
let ierr_alone = vector(2)
let index = 0
while index < 5
  let vpp_now = amplitudes[index]
  alterparam vpp_mv = $&vpp_now
  reset
  tran $&tmax $&tstop 0 $&tmax
  meas tran ierr_now avg verr#branch from=$&tfrom to=$&tstop
  meas tran iadd_now avg vpa#branch from=$&tfrom to=$&tstop
  meas tran isub_now avg vps#branch from=$&tfrom to=$&tstop
  let ierr[index] = ierr_now
  let iprop[index] = isub_now - iadd_now
  let index = index + 1
end

* channel balance: each output alone at the power of both at 40 mvpp, the
* difference in err read as amplitude, positive where the in-phase channel reads high
alterparam vpp_mv = 40
alterparam scale_i = 1.41421
alterparam scale_q = 0
reset
tran $&tmax $&tstop 0 $&tmax
meas tran ierr_now avg verr#branch from=$&tfrom to=$&tstop
let ierr_alone[0] = ierr_now
alterparam scale_i = 0
alterparam scale_q = 1.41421
reset
tran $&tmax $&tstop 0 $&tmax
meas tran ierr_now avg verr#branch from=$&tfrom to=$&tstop
let ierr_alone[1] = ierr_now

* set point where the err current crosses zero, on a square-law scale between the bracketing runs
let low = 0
let index = 1
while index < 4
  if ierr[index] < 0
    let low = index
  end
  let index = index + 1
end
let high = low + 1
let alow = amplitudes[low]^2
let ahigh = amplitudes[high]^2
let square = alow + (ahigh-alow)*ierr[low]/(ierr[low]-ierr[high])
if square < 1
  let square = 1
end
let setpoint_mvpp = sqrt(square)
let gain_na_mv = 1e9*(ierr[3]-ierr[1])/20
let prop_gain_na_mv = 1e9*(iprop[1]-iprop[3])/20
let err_40_na = 1e9*ierr[2]

let balance_mvpp = 1e9*(ierr_alone[0]-ierr_alone[1])/gain_na_mv
print setpoint_mvpp gain_na_mv prop_gain_na_mv err_40_na balance_mvpp
.endc
.end
