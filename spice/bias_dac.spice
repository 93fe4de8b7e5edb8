* bias_dac: iref mirror, 10-unit base plus 8-bit binary pmos dac, bias copies
.subckt bias_dac vdd vss iref b7 b6 b5 b4 b3 b2 b1 b0 irail itrim ihold idet iloop igm iamp

* iref input and unit gate bias
xin iref iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=16 ad=2.03 as=2.03 pd=14.58 ps=14.58
xin_unit1 unit_gate iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=16 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ three copies of iref, so the unit gate settles three times faster
xin_unit2 unit_gate iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=16 ad=2.03 as=2.03 pd=14.58 ps=14.58
xin_unit3 unit_gate iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=16 ad=2.03 as=2.03 pd=14.58 ps=14.58
xunit_diode unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=462 l=20 nf=66 ad=133.98 as=133.98 pd=924.58 ps=924.58 $ 66 units, so one unit is iref/22

* cascode bias
xin_cas cas_bias iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcas_top cas_mid cas_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=20 nf=12 ad=24.36 as=24.36 pd=168.58 ps=168.58
xcas_diode cas_bias cas_bias cas_mid vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* bit inverters
xinv7p sw7 b7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv7n sw7 b7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv6p sw6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv6n sw6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv5p sw5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv5n sw5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv4p sw4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv4n sw4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3p sw3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv3n sw3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2p sw2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2n sw2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1p sw1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv1n sw1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv0p sw0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv0n sw0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rail dac
* every unit is one 7 um finger at l=20 (nf = units), so the narrow-width terms of the
* model are the same in every bit and the 127 to 128 step holds at the corners.
xmain_base main_base unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=20 nf=10 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ 10 units at code 0 give code 255 26.5 times its current, the range the corners need
xmain7 main7 unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=896 l=20 nf=128 ad=259.84 as=259.84 pd=1792.58 ps=1792.58
xmain6 main6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=448 l=20 nf=64 ad=129.92 as=129.92 pd=896.58 ps=896.58
xmain5 main5 unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=224 l=20 nf=32 ad=64.96 as=64.96 pd=448.58 ps=448.58
xmain4 main4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=20 nf=16 ad=32.48 as=32.48 pd=224.58 ps=224.58
xmain3 main3 unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=20 nf=8 ad=16.24 as=16.24 pd=112.58 ps=112.58
xmain2 main2 unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=20 nf=4 ad=8.12 as=8.12 pd=56.58 ps=56.58
xmain1 main1 unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmain0 main0 unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=20 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* rail switches
* standard-vt switches, because lvt ones leak tens of na at ff and 70 c.
xmain_base_sw main_sum vss main_base vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, matches the bit switches
xmain7_sw main_sum sw7 main7 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmain6_sw main_sum sw6 main6 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmain5_sw main_sum sw5 main5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmain4_sw main_sum sw4 main4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmain3_sw main_sum sw3 main3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmain2_sw main_sum sw2 main2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmain1_sw main_sum sw1 main1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain0_sw main_sum sw0 main0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rail output cascode
xmain_cas irail cas_bias main_sum vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* copy dac, same units, for the scaled outputs
xcopy_base copy_base unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=20 nf=10 ad=20.3 as=20.3 pd=140.58 ps=140.58
xcopy7 copy7 unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=896 l=20 nf=128 ad=259.84 as=259.84 pd=1792.58 ps=1792.58
xcopy6 copy6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=448 l=20 nf=64 ad=129.92 as=129.92 pd=896.58 ps=896.58
xcopy5 copy5 unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=224 l=20 nf=32 ad=64.96 as=64.96 pd=448.58 ps=448.58
xcopy4 copy4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=20 nf=16 ad=32.48 as=32.48 pd=224.58 ps=224.58
xcopy3 copy3 unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=20 nf=8 ad=16.24 as=16.24 pd=112.58 ps=112.58
xcopy2 copy2 unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=20 nf=4 ad=8.12 as=8.12 pd=56.58 ps=56.58
xcopy1 copy1 unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcopy0 copy0 unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=20 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcopy_base_sw copy_top vss copy_base vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy7_sw copy_top sw7 copy7 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcopy6_sw copy_top sw6 copy6 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy5_sw copy_top sw5 copy5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy4_sw copy_top sw4 copy4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy3_sw copy_top sw3 copy3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy2_sw copy_top sw2 copy2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcopy1_sw copy_top sw1 copy1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcopy0_sw copy_top sw0 copy0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* scaled copies of the dac current
xcopy_cas copy_sum cas_bias copy_top vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy_diode copy_sum copy_sum vss vss sky130_fd_pr__nfet_01v8 w=40 l=16 nf=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcopy_fold fold_low copy_sum vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one fifth of the dac current
xfold_cas fold_gate fold_gate fold_low vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfold_diode fold_gate fold_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=16 nf=48 ad=27.84 as=27.84 pd=192.58 ps=192.58
xtrim trim_top fold_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=16 nf=48 ad=27.84 as=27.84 pd=192.58 ps=192.58
xgm gm_top fold_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=16 nf=30 ad=17.4 as=17.4 pd=120.58 ps=120.58
xhold hold_top fold_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=16 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtrim_cas itrim cas_bias trim_top vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm_cas igm cas_bias gm_top vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold_cas ihold cas_bias hold_top vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* iref copies
xdet det_top unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=168 l=20 nf=24 ad=48.72 as=48.72 pd=336.58 ps=336.58
xloop loop_top unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=168 l=20 nf=24 ad=48.72 as=48.72 pd=336.58 ps=336.58
xdet_cas idet cas_bias det_top vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloop_cas iloop cas_bias loop_top vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp amp_top unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=154 l=20 nf=22 ad=44.66 as=44.66 pd=308.58 ps=308.58 $ 22 units, iref for the detector's set point
xamp_cas iamp cas_bias amp_top vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* unit gate start-up
* the supply ramp drags unit_gate up with vdd, and the diode current alone takes about 100 us to
* pull the dac arrays back down. xstart_pull does it while the sensed unit current is below about
* two thirds of its final value. start_sense then sits near vdd and the helper draws no current.
xstart_copy start_sense unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ about iref/3, short to keep start_sense fast
xstart_sink start_sense iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about iref/5
xstart_hold vdd start_sense sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ lifts start_sense with the supply, so nothing pulls without iref
xstart_invp start_on start_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, input swings rail to rail
xstart_invn start_on start_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_pull unit_gate start_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, the arrays slew in a few us

* fold gate start-up, released at about half the fold current
xfold_copy fold_sense fold_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about dac current / 12
xfold_sink fold_sense copy_sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about dac current / 25
xfold_hold vdd fold_sense sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as xstart_hold
xfold_invp fold_on fold_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, input swings rail to rail
xfold_invn fold_on fold_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfold_pull fold_gate fold_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weaker, fold_gate carries a twentieth of the unit gate area

* wire load estimates
cw_unit_gate unit_gate vss 20f $ estimate, net spans both dac arrays
cw_main_sum main_sum vss 10f $ estimate
cw_copy_sum copy_sum vss 10f $ estimate
cw_irail irail vss 5f $ estimate
cw_cas_bias cas_bias vss 3f $ estimate
cw_fold_gate fold_gate vss 5f $ estimate
.ends
