* wien_core: current-mode wien network of inverter transconductors
* r1, r2 and the gain stage are built from one 6 um finger, so their trip points agree
* and the gain is a ratio of unit counts; finger counts (nf) are those that layout/wien_core.py draws
.subckt wien_core vdd vdda vss ap an yp yn range en trim_add trim_sub ihold qsp qsn c1p c1n c2ap c2an c2yp c2yn

* control inverters
xm_rbn rangeb range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_rbp rangeb range vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_ebn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ebp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* r2, diode-connected at y
xm_r2pn yp yp vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.35 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 8.4 um2 for phase matching, inversion coefficient near 0.2 at code 255
xm_r2pp yp yp vdda vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ l = 1 and the well on vdd keep the lvt pmos saturated, 0.3 v or more across it at ff and 70 c
xm_r2nn yn yn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.35 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm_r2np yn yn vdda vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* r1, diode-connected at a
xm_r1pn ap ap vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one 6 um unit, 0.25 g2; output conductance at a brings g1 near 0.35 g2
xm_r1pp ap ap vdda vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm_r1nn an an vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm_r1np an an vdda vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* gain stage, cross-coupled so that k g2 vy adds into a
xm_gpn ap yn vss vss sky130_fd_pr__nfet_01v8 w=66 l=0.35 nf=11 ad=19.14 as=19.14 pd=133.58 ps=133.58 $ k0 = 2.75, 11 units against the 4 of r2
xm_gpp ap yn vdda vdd sky130_fd_pr__pfet_01v8_lvt w=66 l=1 nf=11 ad=19.14 as=19.14 pd=133.58 ps=133.58
xm_gnn an yp vss vss sky130_fd_pr__nfet_01v8 w=66 l=0.35 nf=11 ad=19.14 as=19.14 pd=133.58 ps=133.58
xm_gnp an yp vdda vdd sky130_fd_pr__pfet_01v8_lvt w=66 l=1 nf=11 ad=19.14 as=19.14 pd=133.58 ps=133.58

* trim current sources, a quarter of the loop's split into each pair tail
xm_tad trim_add trim_add vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ four units against one, so each side gets an eighth
xm_tas add_top trim_add vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_tam tam_d trim_add vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_tsd trim_sub trim_sub vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm_tss sub_top trim_sub vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_tsm tam_d trim_sub vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_trd trim_dc trim_dc tam_d vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ four trim pair devices at their current density, so xm_tam sees the drain voltage of xm_tas
xm_tdc trim_dc trim_dc vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_tkp ap trim_dc vss vss sky130_fd_pr__nfet_01v8 w=8.16 l=2 ad=2.366 as=2.366 pd=16.9 ps=16.9 $ an eighth of the split on each side, 2 % wider for the lower drain voltage at a than at trim_dc
xm_tkn an trim_dc vss vss sky130_fd_pr__nfet_01v8 w=8.16 l=2 ad=2.366 as=2.366 pd=16.9 ps=16.9

* trim pairs, pmos only: an nmos half would need its sources below 0.1 v at ff and 70 c
xm_app ap yn add_top vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ l = 1 keeps their output conductance at a small, about 1.6 i_r2 per side spans k by 0.8
xm_anp an yp add_top vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_spp ap yp sub_top vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_snp an yn sub_top vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* quadrature compensation, -gc (va - vy) into y
* driven from the quadrature sense outputs (qsp = -2 (va+ - vy+)), not from a, because an
* inverter from a into y closes a common-mode loop through the gain stage with gain above one
xm_csp comp_top rangeb vdda vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_csn comp_bot range vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* high range: each half is two parallel pairs of series units at the channel lengths of the network,
* so gc tracks g2 over the corners. units of twice the length matched no better and let the phase
* move 3.5 deg between the slow and fast corners
xm_cpna1 yp qsn cpn_a vss sky130_fd_pr__nfet_01v8 w=1.36 l=0.35 ad=0.3944 as=0.3944 pd=3.3 ps=3.3 $ gc set by the quadrature bench near 200 khz
xm_cpna2 cpn_a qsn comp_bot vss sky130_fd_pr__nfet_01v8 w=1.36 l=0.35 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
xm_cpnb1 yp qsn cpn_b vss sky130_fd_pr__nfet_01v8 w=1.36 l=0.35 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
xm_cpnb2 cpn_b qsn comp_bot vss sky130_fd_pr__nfet_01v8 w=1.36 l=0.35 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
xm_cppa1 yp qsn cpp_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.55 l=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ n to p balance puts no dc into y at tt, and as much either way at sf and fs
xm_cppa2 cpp_a qsn comp_top vdd sky130_fd_pr__pfet_01v8_lvt w=1.55 l=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xm_cppb1 yp qsn cpp_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.55 l=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xm_cppb2 cpp_b qsn comp_top vdd sky130_fd_pr__pfet_01v8_lvt w=1.55 l=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xm_cnna1 yn qsp cnn_a vss sky130_fd_pr__nfet_01v8 w=1.36 l=0.35 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
xm_cnna2 cnn_a qsp comp_bot vss sky130_fd_pr__nfet_01v8 w=1.36 l=0.35 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
xm_cnnb1 yn qsp cnn_b vss sky130_fd_pr__nfet_01v8 w=1.36 l=0.35 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
xm_cnnb2 cnn_b qsp comp_bot vss sky130_fd_pr__nfet_01v8 w=1.36 l=0.35 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
xm_cnpa1 yn qsp cnp_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.55 l=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xm_cnpa2 cnp_a qsp comp_top vdd sky130_fd_pr__pfet_01v8_lvt w=1.55 l=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xm_cnpb1 yn qsp cnp_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.55 l=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xm_cnpb2 cnp_b qsp comp_top vdd sky130_fd_pr__pfet_01v8_lvt w=1.55 l=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68

* low range: one long device of each type a half. cy is about the same against ten times the c2,
* so a few percent of g2 does, and at that size the trip point of a long device does no harm
xm_clt clow_top range vdda vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_clb clow_bot rangeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_clpn yp qsn clow_bot vss sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ set by the quadrature bench near 200 khz
xm_clpp yp qsn clow_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_clnn yn qsp clow_bot vss sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_clnp yn qsp clow_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* high-range capacitors
xc_c1p ap vss sky130_fd_pr__cap_mim_m3_1 w=30.8 l=30.8 $ 1.9 pf, with the node capacitance at a the two outputs come out equal
xc_c1n an vss sky130_fd_pr__cap_mim_m3_1 w=30.8 l=30.8
xc_c2p yp ap sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5 $ 1.62 pf, top plate first: the bottom plate on a keeps y light
xc_c2n yn an sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5

* low-range switches, on both plates so the idle bank hangs nothing on a or y
xm_s1p ap rangeb c1p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 60 ohm against 40 kohm of c1 at 200 khz
xm_s1n an rangeb c1n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_s2ap ap rangeb c2ap vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_s2an an rangeb c2an vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_s2yp yp rangeb c2yp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_s2yn yn rangeb c2yn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* enable hold, y+ shorted to y- and a fixed current out of a+
xm_hy yp enb yn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 kohm kills the loop gain while en is low
xm_hd ihold ihold vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_hpm hold_p ihold vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice ihold, so the network rings out at about two thirds of its final amplitude
xm_hnm hold_n ihold vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_hps ap enb hold_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_hns an vss hold_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, balances a-

* dummy output loads
xc_dyn yn vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ second mixer load on y+ (i_p and q_n)
xc_dan an vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ matches the q_p load on a+
.ends wien_core
