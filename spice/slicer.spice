* slicer: ac-coupled self-biased inverters from A+ and A- to a vdd-level clock
.subckt slicer vdd vss ap an on clk

* enable
xm_onb_p onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_onb_n onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias branch
xm_bias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_bias_en pbias on nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_bias_n nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two diodes across vdd, 0.6 ua at tt
xm_bias_up pbias on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_bias_dn nbias onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wake-up delay
* the ramp itself drives the shorts, so they open slowly and their channel charge returns to y
* instead of landing on x; run follows only near 0.5 v, once the shorts are off
xm_ramp_up ramp on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ramp_dn ramp nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the bias current
xc_ramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xm_run_p run ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, trips only once the short is open
xm_run_n run ramp vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm_hold_p hold run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_hold_n hold run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trip-point preset
* kick falls more than ten times faster than ramp, so the followers lift x and y above the trip point and
* let go well before the shorts open; the inverters then settle from above, where the input device is
* strong, instead of being charged from 0 v by the head current
xm_kick_up kick on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_kick_dn kick nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ full bias current, twice the ramp's
xc_kick kick vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ a sixth of the ramp cap
xm_lift_sw lift onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, little leakage while off
cw_kick kick vss 1f $ estimate
cw_lift lift vss 1f $ estimate

* swap control
xm_swap_p1 swap_mid onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_swap_p2 swap run swap_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_swap_n1 swap onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_swap_n2 swap run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_norm_p norm swap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_norm_n norm swap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_cross_p cross norm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_cross_n cross norm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* coupling, plus side
* while the shorts are closed, one half of each coupling capacitor hangs on the opposite A node, so the
* charge held at release carries no sample of the sine; that half returns to its own node afterwards
xc_fix_p ap xp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc_swap_p kp xp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xm_norm_sp kp norm ap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_cross_sp kp cross an vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cp_fix_p xp vss 2.5f $ estimate, bottom plate
cp_swap_p xp vss 2.5f $ estimate, bottom plate
cw_xp xp vss 1f $ estimate
cw_kp kp vss 1f $ estimate

* coupling, minus side
xc_fix_n an xn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc_swap_n kn xn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xm_norm_sn kn norm an vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_cross_sn kn cross ap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cp_fix_n xn vss 2.5f $ estimate, bottom plate
cp_swap_n xn vss 2.5f $ estimate, bottom plate
cw_xn xn vss 1f $ estimate
cw_kn kn vss 1f $ estimate

* self-biased inverter, plus side
xm_head_p yp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_in_p yp xp fp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_load_p yp yp fp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets a gain near 20
xm_neut_p yn xp yn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ cancels the differential miller load on xp
xm_foot_p fp on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_short_p xp ramp sp yp sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, on down to a lower ramp; isolated pwell on yp, so xp leaks only to yp
xm_gate_p sp on yp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_lift_p lift kick yp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follower, lets go near trip plus vth
xm_park_p yp onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_load_p xp vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ swamps the miller change between on and off
cw_yp yp vss 1f $ estimate

* self-biased inverter, minus side
xm_head_n yn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_in_n yn xn fn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_load_n yn yn fn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets a gain near 20
xm_neut_n yp xn yp vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ cancels the differential miller load on xn
xm_foot_n fn on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_short_n xn ramp sn yn sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, on down to a lower ramp; isolated pwell on yn, so xn leaks only to yn
xm_gate_n sn on yn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_lift_n lift kick yn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follower, lets go near trip plus vth
xm_park_n yn onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_load_n xn vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ swamps the miller change between on and off
cw_yn yn vss 1f $ estimate

* offset servo
* after release x follows a+ - a- down to dc, so a network offset beyond the swing would park the
* inverters on one side. a follower of tens of pa from y back to x lets x drift to where y spends
* half of each cycle on either side of it, at 0.1 mv/us to 0.3 mv/us, while a 20 khz sine keeps its swing
xm_sv_n sv_src nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_sv_pd sv_src sv_src vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_sv_pc sv_bias sv_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_sv_nd sv_bias sv_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.4 na at tt
xm_st_p st_p sv_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 70 pa at tt
xm_sa_p sd_p yp st_p vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the servo's offset shifts y whole. pair and mirror give 5.8 mv sd, and at 2 to 3 um2 still settle in tens of us
xm_sb_p xp xp st_p vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sm_p sd_p sd_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_so_p xp sd_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_st_n st_n sv_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_sa_n sd_n yn st_n vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sb_n xn xn st_n vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sm_n sd_n sd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_so_n xn sd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* differential decision
* the input pair drains only into diodes, so no high-gain node reaches yp and yn through the gate-drain overlap
xm_tail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_pair_n up_in yn tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_pair_p down_in yp tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_up_d up_in up_in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong inversion, for matching
xm_up_m up_mid up_in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_up_pd up_mid up_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_up_pm decide up_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_down_d down_in down_in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_down_m decide down_in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_park_d decide hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held low until release, so the clock leaves it with at most one clean edge
cw_decide decide vss 1f $ estimate

* second gain stage
xm_amp_n amp decide vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_amp_p amp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_park_a amp on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_amp amp vss 1f $ estimate

* output
xm_lvl_p level amp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_lvl_n level amp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_buf_p buf level vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_buf_n buf level vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_out_p1 out_mid hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm_out_p2 clk buf out_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm_out_n1 clk hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_out_n2 clk buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_clk clk vss 2f $ estimate

.ends
