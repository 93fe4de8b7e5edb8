* oveq: quadrature sine source, top level
.subckt oveq vdd vss en range code7 code6 code5 code4 code3 code2 code1 code0 ovr iref clk_ref i_p i_n q_p q_n done
xana vdd vss en range dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 slicer_on iref i_p i_n q_p q_n slicer_clk oveq_analog
xlogic vdd vss en ovr code7 code6 code5 code4 code3 code2 code1 code0 clk_ref slicer_clk
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 slicer_on done oveq_logic
.ends oveq

* analog part, with the dac code and the slicer gate from the logic
.subckt oveq_analog vdd vss en range dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 slicer_on iref i_p i_n q_p q_n slicer_clk

* bias and rail
xdac vdd vss iref dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 irail itrim ihold idet iloop igm iamp bias_dac
xrail vdd vss irail vdda rail_fb rail_fb replica_rail

* wien network
xcore vdd vdda vss q_p an i_p i_n range en trim_add trim_sub ihold qsp qsn c1p c1n c2ap c2an c2yp c2yn wien_core
xbank vss c1p c1n c2ap c2an c2yp c2yn cap_bank_low

* amplitude loop
xdet vdd vdda vss q_p an i_p i_n range en igm iamp err trim_add trim_sub qsp qsn amp_detector
xloop vdd vss err range en itrim iloop idet trim_add trim_sub amp_loop

* slicer
xslc vdd vss q_p an slicer_on slicer_clk slicer

* q_n is the same node as i_p, brought out on its own pin
rw_qn i_p q_n sky130_fd_pr__res_generic_m1 w=0.5 l=20
.ends oveq_analog

* search logic, code multiplexer and slicer gate (oveq_ctrl), simulated from its rtl by verilator
* through d_cosim; the kit's input and output cells stand at its boundary
.subckt oveq_logic vdd vss en ovr code7 code6 code5 code4 code3 code2 code1 code0 clk_ref slicer_clk
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 slicer_on done

* input cells
xin_clk clk_ref vss vss vdd vdd clk_ref_b sky130_fd_sc_hd__inv_1
xin_slc slicer_clk vss vss vdd vdd slicer_clk_b sky130_fd_sc_hd__inv_1
xin_en en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
xin_ovr ovr vss vss vdd vdd ovr_b sky130_fd_sc_hd__inv_1
xin7 code7 vss vss vdd vdd code7_b sky130_fd_sc_hd__inv_1
xin6 code6 vss vss vdd vdd code6_b sky130_fd_sc_hd__inv_1
xin5 code5 vss vss vdd vdd code5_b sky130_fd_sc_hd__inv_1
xin4 code4 vss vss vdd vdd code4_b sky130_fd_sc_hd__inv_1
xin3 code3 vss vss vdd vdd code3_b sky130_fd_sc_hd__inv_1
xin2 code2 vss vss vdd vdd code2_b sky130_fd_sc_hd__inv_1
xin1 code1 vss vss vdd vdd code1_b sky130_fd_sc_hd__inv_1
xin0 code0 vss vss vdd vdd code0_b sky130_fd_sc_hd__inv_1

* logic levels, taken from the inverted inputs
aread [clk_ref_b en_b ovr_b code7_b code6_b code5_b code4_b code3_b code2_b code1_b code0_b slicer_clk_b]
+ [~d_clk ~d_en ~d_ovr ~d_code7 ~d_code6 ~d_code5 ~d_code4 ~d_code3 ~d_code2 ~d_code1 ~d_code0 ~d_slicer] oveq_logic_in
.model oveq_logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)

actrl [d_clk d_en d_ovr d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_slicer]
+ [d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_slicer_on d_done] oveq_ctrl_cosim
.model oveq_ctrl_cosim d_cosim simulation="$ROOT/build/sv/oveq_ctrl_cosim.so"

adrive [d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_slicer_on d_done]
+ [drv7 drv6 drv5 drv4 drv3 drv2 drv1 drv0 drv_slicer_on drv_done] oveq_logic_out
.model oveq_logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* output cells
xout7 drv7 vss vss vdd vdd dac7 sky130_fd_sc_hd__buf_2
xout6 drv6 vss vss vdd vdd dac6 sky130_fd_sc_hd__buf_2
xout5 drv5 vss vss vdd vdd dac5 sky130_fd_sc_hd__buf_2
xout4 drv4 vss vss vdd vdd dac4 sky130_fd_sc_hd__buf_2
xout3 drv3 vss vss vdd vdd dac3 sky130_fd_sc_hd__buf_2
xout2 drv2 vss vss vdd vdd dac2 sky130_fd_sc_hd__buf_2
xout1 drv1 vss vss vdd vdd dac1 sky130_fd_sc_hd__buf_2
xout0 drv0 vss vss vdd vdd dac0 sky130_fd_sc_hd__buf_2
xout_slc drv_slicer_on vss vss vdd vdd slicer_on sky130_fd_sc_hd__buf_2
xout_done drv_done vss vss vdd vdd done sky130_fd_sc_hd__buf_2
.ends oveq_logic
