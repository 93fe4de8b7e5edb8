* oveq: quadrature sine source, top level
.subckt oveq vdd vss en range code7 code6 code5 code4 code3 code2 code1 code0 ovr iref clk_ref i_p i_n q_p q_n done

* bias and rail
xdac vdd vss iref code7 code6 code5 code4 code3 code2 code1 code0 irail itrim ihold idet iloop igm bias_dac
xrail vdd vss irail vdda rail_fb rail_fb replica_rail

* wien network
xcore vdd vdda vss q_p an i_p i_n range en trim_add trim_sub ihold qsp qsn c1p c1n c2ap c2an c2yp c2yn wien_core
xbank vss c1p c1n c2ap c2an c2yp c2yn cap_bank_low

* amplitude loop
xdet vdd vdda vss q_p an i_p i_n range igm err trim_add trim_sub qsp qsn amp_detector
xloop vdd vss err range en itrim iloop idet trim_add trim_sub amp_loop

* slicer, on from enable until the search logic takes over
* with ovr high the code comes from the pins and the slicer stays off
xslc vdd vss q_p an slicer_on slicer_clk slicer
xenb en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
xson en_b ovr vss vss vdd vdd slicer_on sky130_fd_sc_hd__nor2_1
xclk slicer_clk vss vss vdd vdd clk_load sky130_fd_sc_hd__inv_1
xref clk_ref vss vss vdd vdd ref_load sky130_fd_sc_hd__inv_1
xtie vss vss vdd vdd tie_hi done sky130_fd_sc_hd__conb_1

* q_n is the same node as i_p, brought out on its own pin
rw_qn i_p q_n sky130_fd_pr__res_generic_m1 w=0.5 l=20
.ends oveq
