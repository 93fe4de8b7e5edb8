* drive: supply, reference current, pins and output loads shared by the oveq testbenches
vsup vdd 0 {vdd}
vrefsup refsup 0 {vdd}

* 1 ua reference with 100 meg of output resistance
iref refsup iref 1u
rref refsup iref 100meg

* pins through 1 kohm with 1 ns edges
.param b7={floor(code/128)} b6={floor(code/64)-2*floor(code/128)} b5={floor(code/32)-2*floor(code/64)}
.param b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
ven en_s 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren en_s en 1k
vrange range_s 0 {vdd*range_hi}
rrange range_s range 1k

* slicer gate as the logic drives it, on from enable unless ovr_level is 1
.param ovr_level=1 tslicer={ten}
vslc slicer_on_s 0 pwl(0 0 {tslicer} 0 {tslicer+1n} {vdd*(1-ovr_level)})
rslc slicer_on_s slicer_on 1k

* code pins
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

* analog part of the top level, with the code on its dac inputs; the whole top level with its
* logic runs in the powerup bench
xdut vdd 0 en range code7 code6 code5 code4 code3 code2 code1 code0 slicer_on iref i_p i_n q_p q_n slicer_clk oveq_analog

* the logic's slicer clock input
xclk slicer_clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__inv_1

* 100 ff mixer input on every output side
cip i_p 0 100f
cin i_n 0 100f
cqp q_p 0 100f
cqn q_n 0 100f
