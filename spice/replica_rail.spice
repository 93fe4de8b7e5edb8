* replica_rail: replica inverter and super-source follower with shunt feedback
.subckt replica_rail vdd vss irail vdda fb_drive fb_gate

* replica inverter
xrep_n vlt vlt vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.35 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ 67 um2, 8x the r2 inverter, its matching sets the frequency
xrep_p vlt vlt irail vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=1 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ 192 um2, 8x the r2 inverter

* follower
* xfollow and xsink copy the replica devices at the same current and drain voltages, so vdda
* settles where xfollow drops exactly what xrep_p drops.
xfollow fold vlt vdda vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=1 ad=55.68 as=55.68 pd=384.58 ps=384.58
xsink fold vlt vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.35 ad=55.68 as=55.68 pd=384.58 ps=384.58
xsink_extra fold extra_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ takes back the cascode current

* folded cascode to the pass gate
xfold fb_drive fold_bias fold vss sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdrive_load fb_drive ref_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=16 ad=37.12 as=37.12 pd=256.58 ps=256.58

* quarter-current reference
xref_n ref_low vlt vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
xref_cas ref_gate fold_bias ref_low vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xref_p ref_gate ref_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=16 ad=18.56 as=18.56 pd=128.58 ps=128.58

* reference start-up
* ref_gate and fold_bias hold each other at zero current, so xstart_pull pulls ref_gate down until
* the sensed reference current is about 40 % of its final value, whatever the corner.
xstart_copy start_sense ref_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about irail / 12, short to keep start_sense fast
xstart_sink start_sense vlt vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about irail / 30, replica length
xstart_hold vdd start_sense sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ lifts start_sense with the supply, so nothing pulls without irail
xstart_invp start_on start_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, input swings rail to rail
xstart_invn start_on start_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_pull ref_gate start_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, ref_gate carries 7200 um2 of gate

* copy of the cascode current
xextra_src extra_high ref_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=16 ad=37.12 as=37.12 pd=256.58 ps=256.58
xextra_shift extra_high extra_high extra_gate vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ brings the xextra_src drain nearer fb_drive
xextra_diode extra_gate extra_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascode bias
xbias_p fold_bias ref_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=16 ad=37.12 as=37.12 pd=256.58 ps=256.58
xbias_cas fold_bias fold_bias trip vss sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xbias_trip trip trip vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.35 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ replica density, holds fold at vlt

* pass device
xpass vdda fb_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ long, so fb_drive stays clear of vdd at ff and 70 c

* compensation
xcomp fb_drive vdd sky130_fd_pr__cap_mim_m3_1 w=78 l=78
cp_comp vdd vss 610f $ estimate, bottom plate of xcomp

* rail decoupling
xdecouple vdda vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* wire load estimates
cw_vdda vdda vss 20f $ estimate
cw_fold fold vss 5f $ estimate
cw_fb_drive fb_drive vss 5f $ estimate
cw_fb_gate fb_gate vss 5f $ estimate
cw_irail irail vss 5f $ estimate
.ends
