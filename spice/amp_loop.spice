* amp_loop: integrator of the detector error, steering the gain trim
.subckt amp_loop vdd vss err range en itrim imid irst trim_add trim_sub

* control inverters
xm_ebn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ebp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* steering pair, tail follows the dac current
xm_td itrim itrim vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_tt tail itrim vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ four times the trim current, so the integrator outweighs the proportional path's dc
xm_sadd trim_add imid tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moderate inversion halves the slope of the trim against err
xm_ssub trim_sub err tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair reference and reset level, 29 mv apart by a 2.2 width ratio
xm_mt imid imid mid_low vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_mb mid_low mid_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_rt irst irst rst_low vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_rb rst_low rst_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc_mid imid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ quiet pair reference

* integrator, 1 pf in the high range and 10 pf in the low range
xc_hi err vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ integral zero near a third of the proportional crossover
xm_swl err range c_low vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos passes the 1.2 v integrator level
xc_lo c_low vss sky130_fd_pr__cap_mim_m3_1 w=67 l=67
cp_lo c_low vss 0.5p $ estimate, low-range bank top plate wiring and switch

* reset to 0.3 above the nominal gain while en is low
xm_rsn err enb irst vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so leakage at 70 c stays far below the integrator current at code 0
xm_rsp err en irst vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

cw_err err vss 10f $ estimate
.ends amp_loop
