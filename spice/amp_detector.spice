* amp_detector: sum of squares of the in-phase and quadrature outputs
.subckt amp_detector vdd vdda vss ap an yp yn range ibias err prop_add prop_sub o_qp o_qn

* preamps on the network rail, gain of 4 set by width ratio
* in-phase: -4 vy, quadrature: -2 (va - vy) from currents of a and the opposite y summed into one load
xm_ipn o_ip yp vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.35 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ 2g with g = 0.2 g2
xm_ipp o_ip yp vdda vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
xm_inn o_in yn vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.35 ad=2.784 as=2.784 pd=19.78 ps=19.78
xm_inp o_in yn vdda vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
xm_qpan o_qp ap vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ g from a+
xm_qpap o_qp ap vdda vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm_qpyn o_qp yn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ g from y-
xm_qpyp o_qp yn vdda vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm_qnan o_qn an vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm_qnap o_qn an vdda vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm_qnyn o_qn yp vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm_qnyp o_qn yp vdda vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm_lipn o_ip o_ip vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ load g/2
xm_lipp o_ip o_ip vdda vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm_linn o_in o_in vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm_linp o_in o_in vdda vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm_lqpn o_qp o_qp vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm_lqpp o_qp o_qp vdda vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm_lqnn o_qn o_qn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm_lqnp o_qn o_qn vdda vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* coupling removes the offsets of the network and the preamps
xc_ip o_ip g_ip sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 100 ff against about 15 ff of squarer gate
xc_in o_in g_in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xc_qp o_qp g_qp sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xc_qn o_qn g_qn sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* bias resistors, weak-inversion channels whose conductance follows the dac current
* the coupling corner sits near f0/10 in both ranges, so the gate levels settle in a few cycles
xm_rip g_ip vr ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ conductance 0.069 is / ut against 130 ff
xm_rin g_in vr ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_rqp g_qp vr ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_rqn g_qn vr ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_rrf g_ref vr ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_rcd vr vr ibias vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_rcl vr_low vr ibias vss sky130_fd_pr__nfet_01v8 w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ joins the diode in the low range, a tenth of the conductance
xm_rcs vr rangeb vr_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_rbn rangeb range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_rbp rangeb range vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_sqc vr sq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one squarer current into the diode

* reference gate sees the common mode of all four preamps and none of their signal
* it follows any step of the trip point, so the squarer-to-reference ratio holds
xc_r1 o_ip g_ref sky130_fd_pr__cap_mim_m3_1 w=3.91 l=3.91 $ four of 30.5 ff, scaled with the larger gate
xc_r2 o_in g_ref sky130_fd_pr__cap_mim_m3_1 w=3.91 l=3.91
xc_r3 o_qp g_ref sky130_fd_pr__cap_mim_m3_1 w=3.91 l=3.91
xc_r4 o_qn g_ref sky130_fd_pr__cap_mim_m3_1 w=3.91 l=3.91

* squarers and their matched reference, weak inversion
xm_bias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ is = ibias/16 in each squarer
xm_sip sq g_ip vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_sin sq g_in vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_sqp sq g_qp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_sqn sq g_qn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_vb ibias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds the squarer bias against gate coupling
xm_rint err g_ref vss vss sky130_fd_pr__nfet_01v8 w=4.54 l=1 ad=1.3166 as=1.3166 pd=9.66 ps=9.66 $ 1.135 squarers, sets about 40 mvpp at the outputs

* sum of squares to the integrator (1/4) and the proportional path (5x)
xm_sqd1 sq sq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal long units: the 1/4 ratio carries no width effect, and drain-induced barrier lowering stays small at the 0.6 v between sq and err
xm_sqd2 sq sq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_sqd3 sq sq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_sqd4 sq sq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_sqi err sq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_sqm sq_prop sq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ shorter than the units, so the gate load on sq keeps the detector fast at 3 mhz
xm_spd sq_prop sq_prop vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm_sps prop_sub sq_prop vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=3 ad=17.4 as=17.4 pd=120.58 ps=120.58

* reference for the proportional path, through the same kind of mirror chain as the squarer sum,
* so drain-induced barrier lowering of the long 0.1 v to 1.5 v drain swing cancels between the two
xm_rprp rq ibias vss vss sky130_fd_pr__nfet_01v8 w=18.16 l=1 ad=5.2664 as=5.2664 pd=36.9 ps=36.9 $ 1.135 x the four squarers
xm_rqd1 rq rq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_rqd2 rq rq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_rqd3 rq rq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_rqd4 rq rq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_rqm rq_prop rq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm_rpd rq_prop rq_prop vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm_rps prop_add rq_prop vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=3 ad=17.4 as=17.4 pd=120.58 ps=120.58

cw_sq sq vss 10f $ estimate
.ends amp_detector
