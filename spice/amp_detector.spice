* amp_detector: sum of squares of the in-phase and quadrature outputs
.subckt amp_detector vdd vdda vss ap an yp yn range en ibias iamp err prop_add prop_sub o_qp o_qn

* range control
xm_rbn rangeb range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_rbp rangeb range vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* quadrature sense for the compensation, -2 (va - vy) on a diode-connected load
xm_qpan o_qp ap vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ g from a+
xm_qpap o_qp ap vdda vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm_qpyn o_qp yn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ g from y-
xm_qpyp o_qp yn vdda vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm_qnan o_qn an vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm_qnap o_qn an vdda vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm_qnyn o_qn yp vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm_qnyp o_qn yp vdda vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
* load g/2 for the difference and g for the common mode: a diode of 3g/4 against a cross-coupled g/4,
* so the common-mode loop through the compensation and the gain stage has half the gain
xm_lqpn o_qp o_qp vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.35 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm_lqpp o_qp o_qp vdda vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm_lqnn o_qn o_qn vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.35 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm_lqnp o_qn o_qn vdda vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm_xqpn o_qp o_qn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm_xqpp o_qp o_qn vdda vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm_xqnn o_qn o_qp vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm_xqnp o_qn o_qp vdda vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xc_dqp o_qp vss sky130_fd_pr__cap_mim_m3_1 w=4.64 l=4.64 $ 43 ff, the load that the squarer couplings put on these outputs before
xc_dqn o_qn vss sky130_fd_pr__cap_mim_m3_1 w=4.64 l=4.64

* iref copy
xm_ain iamp iamp vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_apr pref iamp vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_apd pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 ua
* an eighth of iamp through eight units of the input device in series, so the ratio holds at every corner
xm_asm1 psmall iamp sm1 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_asm2 sm1 iamp sm2 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_asm3 sm2 iamp sm3 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_asm4 sm3 iamp sm4 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_asm5 sm4 iamp sm5 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_asm6 sm5 iamp sm6 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_asm7 sm6 iamp sm7 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_asm8 sm7 iamp vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_asd1 ps1 psmall vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units of iamp/32
xm_asd2 ps1 psmall vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_asd3 ps1 psmall vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_asd4 ps1 psmall vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_acs psmall vcp ps1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode gate, two lvt diodes below vdd
* the unit drains then sit about 0.5 v below vdd whatever node the cascodes feed, because
* the units lose about 10 % between 1 v and 0.5 v across them even at l = 16
xm_vc1 vc1 vc1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_vc2 vcp vcp vc1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_vcs vcp iamp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input bias level
xm_vbs1 vb psmall vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_vbs2 vb psmall vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_vbd vb vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc_vb vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* bias channels of the coupled gates, conductance following the dac current
* two in series halve the lift that the swing rectifies, so a+ and y+ lift alike within 2 mv
xm_chs vch ptail vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ igm/8
xm_chr vb ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the diode current back out of vb
xm_chd vch vch vb vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_chl ch_low vch vb vss sky130_fd_pr__nfet_01v8 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ joins the diode in the low range, a tenth of the conductance
xm_chsw vch rangeb ch_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ch_ia1 vb vch ch_ia vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ coupling corner near f0/20
xm_ch_ia2 ch_ia vch g_ia vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ch_ib1 vb vch ch_ib vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ch_ib2 ch_ib vch g_ib vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ch_qa1 vb vch ch_qa vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ch_qa2 ch_qa vch g_qa vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ch_qb1 vb vch ch_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ch_qb2 ch_qb vch g_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ch_dy1 vb vch ch_dy vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ch_dy2 ch_dy vch g_dy vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ch_da1 vb vch ch_da vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ch_da2 ch_da vch g_da vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input coupling, top plates on the network
* a sits tens of mv off y over mismatch, so every input is coupled
xc_ia yp g_ia sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 $ 300 ff, the gate keeps 0.86 of the swing at 200 khz
xc_ib yn g_ib sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xc_qa ap g_qa sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xc_qb yp g_qb sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
cp_ia g_ia vss 15f $ estimate, bottom plate
cp_ib g_ib vss 15f $ estimate, bottom plate
cp_qa g_qa vss 15f $ estimate, bottom plate
cp_qb g_qb vss 15f $ estimate, bottom plate

* dummy inputs, so y- and a- carry what the second coupled input puts on y+ and a+
* each gate is a follower on one unit, so its source moves with it as the degenerated
* pair's source does, and it draws about 30 na
xc_dy yn g_dy sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xc_da an g_da sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
cp_dy g_dy vss 15f $ estimate, bottom plate
cp_da g_da vss 15f $ estimate, bottom plate
xm_dy vss g_dy s_dy s_dy sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_dys s_dy psmall vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_da vss g_da s_da s_da sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_das s_da psmall vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* transconductors, i = v / r with r about four times 2 nut / gm
* each input device has its own well, so the body effect does not scale the transconductance
xm_tia1 ti_a pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 ua
xm_tib1 ti_b pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_ia x_i g_ia ti_a ti_a sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four times the area of 8/1, same w/l
xm_ib d_ib g_ib ti_b ti_b sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr_i ti_a ti_b vss sky130_fd_pr__res_high_po w=1 l=859.4 $ 280 kohm, 1 um wide for matching
xm_tqa1 tq_a pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_tqb1 tq_b pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_qa x_q g_qa tq_a tq_a sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_qb d_qb g_qb tq_b tq_b sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr_q tq_a tq_b vss sky130_fd_pr__res_high_po w=1 l=859.4

* second output of each pair taken out of the first, so x carries 2 v / r
* standard vt at l = 4: an lvt mirror at l = 2 gained 2 % over the 90 mv between its diode and x
xm_dibd d_ib d_ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_dibm x_i d_ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_dqbd d_qb d_qb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_dqbm x_q d_qb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* dc servo of each cell input, a slow integrator that holds the mean of x at mid
* the pair, the mirror and the tails leave up to 2 % of the 2 ua at x, which would
* otherwise add to j. the correction source works against a fixed sink, and its gate
* sits near the level of the servo's own diode, so the servo pair sees equal drains.
xm_vti vtail_i ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ igm/40, loop corner near f0/10 with 2 pf
xm_vhi vhigh_i ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ ten times in the high range
xm_vsi vtail_i range vhigh_i vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_vtq vtail_q ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_vhq vhigh_q ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=5 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm_vsq vtail_q range vhigh_q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_via va_i x_i vtail_i vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_vib cs_i mid vtail_i vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_vid va_i va_i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_vim cs_i va_i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* while en is low each servo cap is held at a replica of its correction source, so cs starts near
* its working level after a supply ramp. charged by the tail alone, cs took about 1 ms at code 0
* in the low range, and the detector read full amplitude until then. the caps stay on vss, because
* a cap returned to the replica's 200 kohm let the servo cancel part of the signal above 400 khz
xm_rsi cs_ref_i cs_ref_i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm_ki
xm_rni cs_ref_i iamp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xm_ai
* each preset switch is a transmission gate. the pmos alone, its body up to 1.1 v above the
* replica level, passed a few na, and cs was still near 0.2 v when en rose 100 us after the ramp
xm_psi cs_i en cs_ref_i vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_nsi cs_i enb_d cs_ref_i vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, still on at 1 v with vdd at 1.7 v
xc_si cs_i vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xm_ki x_i cs_i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_ai x_i iamp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about iamp/8, not critical
xm_vqa va_q x_q vtail_q vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_vqb cs_q mid vtail_q vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_vqd va_q va_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_vqm cs_q va_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_rsq cs_ref_q cs_ref_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_rnq cs_ref_q iamp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_psq cs_q en cs_ref_q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_nsq cs_q enb_d cs_ref_q vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_sq cs_q vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xm_kq x_q cs_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_aq x_q iamp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* squaring cells, weak inversion, i_n i_p = ib^2 so i_n + i_p = sqrt(j^2 + 4 ib^2)
xm_sbs sb_c psmall vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ib, one unit
xm_sbc vbn vcp sb_c vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_sbn vbn vbn mid vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a larger nmos slowed the cells and raised the amplitude at 3 mhz
xm_sbp pb vss mid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ gate on vss and wide, so x sits low enough for the pair drain. lvt pmos matches worst, so four times the area
xm_pbd pb pb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drain level as in the cells. 32/4 mirrors shifted the set point by a fifth
xc_vbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xm_sin sum vbn x_i vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_sip p_i vss x_i vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm_sqn sum vbn x_q vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_sqp p_q vss x_q vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm_pid p_i p_i vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_pim pim_c p_i vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_pic sum vbn pim_c vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode: the copy loses a quarter to its drain voltage without it
xm_pqd p_q p_q vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_pqm pqm_c p_q vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_pqc sum vbn pqm_c vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* set point, five units of iamp/32 taken off the sum and one in dref
* only the excess over five units reaches the mirror, so its error counts a sixth
xm_srf1 sr_c psmall vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_srf2 sr_c psmall vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_srf3 sr_c psmall vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_srf4 sr_c psmall vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_srf5 sr_c psmall vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_src sum vcp sr_c vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_ssd sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, the proportional path needs this node fast at 3 mhz
xm_ssm ssm_c sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_ssc dsum vcp ssm_c vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_crf cr_c psmall vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_crc dref vcp cr_c vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparison of dsum with dref as a current ratio, weak inversion
xm_dsd dsum dsum vl vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ its offset moves the set point of both outputs
xm_drd dref dref vl vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_vld vl vl vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lifts the pair sources clear of their tails
* start-up preset while en is low. with no signal the cells give four units against the five of
* the set point, so the sum diode went dry and sum sat 260 mv above its working level. it then took
* two to three cycles to come back while the proportional path drove the gain to its top, and the
* outputs overshot to 3.5 times their final amplitude. two more units hold the diode near its
* working current, and dsum is held on dref
xm_sps sum enb_d sps_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_spc sps_d iamp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ iamp/16, two units
xm_dpre dsum enb_d dref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so that its leakage stays small against the unit currents at 70 c
xm_denn enb_d en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_denp enb_d en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* dac-scaled bias
xm_bias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_btl ptail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_btd ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc_bias ibias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* proportional path filter, pole near f0/4
* the cells leave a ripple at f0 on dsum that the trim turned into a second harmonic of -30 db.
* followers drive a floating cap, so only the difference is filtered and a supply ramp charges
* nothing. their current follows the dac and drops to a tenth in the low range, so the pole tracks f0.
xm_fsub vdd dsum fsub vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt and wide, a small shift keeps the pair tail out of triode
xm_fadd vdd dref fadd vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_fls fsub ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ igm/80
xm_fhs fsub_high ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=10 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ ten times in the high range
xm_fws fsub range fsub_high vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_fla fadd ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_fha fadd_high ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=10 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm_fwa fadd range fadd_high vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_fsa fsub fadd sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8 $ 0.76 pf in two antiparallel halves, one bottom plate on each side
xc_fas fadd fsub sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
cp_fsub fsub vss 20f $ estimate, bottom plate and wiring
cp_fadd fadd vss 20f $ estimate, bottom plate and wiring

* proportional pair into the trim diodes of the core, tail 5 igm
xm_ptl ptop ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm_psub prop_sub fsub ptop vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt, for the same headroom
xm_padd prop_add fadd ptop vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* dc of the proportional outputs, which also biases the trim pairs in the core
xm_xsub prop_sub ibias vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=10 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 10 igm
xm_xadd prop_add ibias vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=10 ad=23.2 as=23.2 pd=160.58 ps=160.58

* integrator pair, tail igm/80
* both drains into matched diodes and every copy cascoded, so the err current
* is zero where dsum equals dref
xm_etl etop ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the first share, the envelope still crept after 80 cycles at ss and code 255
xm_esub ea dsum etop vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the diodes. 4/16 loads gave a limit cycle at ss and code 255
xm_eadd eb dref etop vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_ead ea ea vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_ebd eb eb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_eam eam_c ea vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_eac err vcp eam_c vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_ebm ebm_c eb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_ebc en_d vcp ebm_c vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_end en_d en_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_enm enm_c en_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_enc err vb enm_c vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

cw_sum sum vss 10f $ estimate
cw_x_i x_i vss 5f $ estimate
cw_x_q x_q vss 5f $ estimate
.ends amp_detector
