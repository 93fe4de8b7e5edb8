OVEQ powerup: supply ramp from 0 V with no operating point, en raised after the power-up time
.include ../spice/oveq.spice
.param code=0 range_hi=0

* supply ramp of 10 us, en raised 100 us after the ramp starts
.param tramp=10u tpu=100u

* 88 cycles at the estimate give at least 80 at the slowest corner
.param ncycles=88
.param fest={(range_hi > 0.5 ? 1.35e6 : 1.35e5) * pwr((10+code)/138, 0.95)}
.csparam tstop={tpu + ncycles/fest}
.csparam tmax={1/(100*fest)}

* supplies
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vrefsup refsup 0 pwl(0 0 {tramp} {vdd})

* 1 ua reference that follows its supply, 100 meg of output resistance
iref refsup iref pwl(0 0 {tramp} 1u)
rref refsup iref 100meg

* pins through 1 kohm, ramped with the supply
.param b7={floor(code/128)} b6={floor(code/64)-2*floor(code/128)} b5={floor(code/32)-2*floor(code/64)}
.param b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
ven en_s 0 pwl(0 0 {tpu} 0 {tpu+1n} {vdd})
ren en_s en 1k
vrange range_s 0 pwl(0 0 {tramp} {vdd*range_hi})
rrange range_s range 1k
vovr ovr_s 0 pwl(0 0 {tramp} {vdd})
rovr ovr_s ovr 1k
vclk clk_s 0 0
rclk clk_s clk_ref 1k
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

xdut vdd 0 en range code7 code6 code5 code4 code3 code2 code1 code0 ovr iref clk_ref i_p i_n q_p q_n done oveq

* 100 ff mixer input on every output side, and a logic input on done
cip i_p 0 100f
cin i_n 0 100f
cqp q_p 0 100f
cqn q_n 0 100f
cdone done 0 5f

.control
save i_p i_n q_p
tran $&tmax $&tstop 0 $&tmax uic
let vi = v(i_p)-v(i_n)
let vq = v(q_p)-v(i_p)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vi vq
.endc
.end
