OVEQ gm over I of the R2 devices at the operating point, on the schematic
.include ../spice/oveq.spice
.param code=0 range_hi=0
.param ten=2u
.include drive.spice
.control
* 1 / (n ut) in weak inversion; the extracted core renumbers its devices, so run with --schematic
op
let r2n_gm_over_i = @m.xdut.xcore.xm_r2pn.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xcore.xm_r2pn.msky130_fd_pr__nfet_01v8[id]
let r2p_gm_over_i = @m.xdut.xcore.xm_r2pp.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(@m.xdut.xcore.xm_r2pp.msky130_fd_pr__pfet_01v8_lvt[id])
echo "r2n_gm_over_i = $&r2n_gm_over_i"
echo "r2p_gm_over_i = $&r2p_gm_over_i"
.endc
.end
