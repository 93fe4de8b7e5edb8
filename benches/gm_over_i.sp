OVEQ gm over I of the R2 devices and the output conductance at A at the operating point, on the schematic
.include ../spice/oveq.spice
.param code=0 range_hi=0
.param ten=2u
.csparam vdd_dc={vdd}
.include drive.spice
.control
* 1 / (n ut) in weak inversion; the extracted core renumbers its devices, so run with --schematic
* en is raised for the operating point, so the network sits at its oscillation bias, not in hold
alter ven dc = $&vdd_dc
op
let r2n_gm_over_i = @m.xdut.xcore.xm_r2pn.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xcore.xm_r2pn.msky130_fd_pr__nfet_01v8[id]
let r2p_gm_over_i = @m.xdut.xcore.xm_r2pp.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(@m.xdut.xcore.xm_r2pp.msky130_fd_pr__pfet_01v8_lvt[id])
echo "r2n_gm_over_i = $&r2n_gm_over_i"
echo "r2p_gm_over_i = $&r2p_gm_over_i"

* output conductance at a+ (gain stage, trim pairs, trim sink) as a share of g1 (that and r1)
let g_r1 = @m.xdut.xcore.xm_r1pn.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xm_r1pn.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xcore.xm_r1pp.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xcore.xm_r1pp.msky130_fd_pr__pfet_01v8_lvt[gds]
let g_out = @m.xdut.xcore.xm_gpn.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xcore.xm_gpp.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xdut.xcore.xm_app.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xdut.xcore.xm_spp.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xdut.xcore.xm_tkp.msky130_fd_pr__nfet_01v8[gds]
let g_2 = @m.xdut.xcore.xm_r2pn.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xm_r2pn.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xcore.xm_r2pp.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xcore.xm_r2pp.msky130_fd_pr__pfet_01v8_lvt[gds]
let out_share_pct = 100*g_out/(g_out + g_r1)
let g1_over_g2 = (g_out + g_r1)/g_2
echo "out_share_pct = $&out_share_pct"
echo "g1_over_g2 = $&g1_over_g2"
.endc
.end
