* slicer edge count, wake-up and supply current
.include ../spice/slicer.spice
.include edge_count.spice

.param vdd=1.8 fsig=20k amp_mv=22 offset_mv=0 tsettle=3u
.param period={1/fsig} ton=20u ncyc=10

* a node capacitance of 10 pF with the source resistance scaled as 1/fsig gives the same 32 deg lag
* at every frequency, so the source is raised by that divider to put amp_mv on A+ and A-
.param rnet={1e10/fsig} cnet=10p
.param lag={6.2832e10*cnet} vpeak={amp_mv*1e-3*sqrt(1+lag*lag)}

* count window of whole cycles, opened at the first positive peak of the source tsettle after enable;
* the clock rises after the falling crossing of A+, so it is low at both ends of the window
.param tstart={(ceil((ton+tsettle)*fsig-0.25)+0.25)*period}
.param tstop={tstart+ncyc*period}

vsup vdd 0 {vdd}
vload vload 0 {vdd}

* wien nodes, offset_mv apart at dc
vsp srcp 0 sin({0.4+0.5e-3*offset_mv} {vpeak} {fsig} 0 0 0)
vsn srcn 0 sin({0.4-0.5e-3*offset_mv} {vpeak} {fsig} 0 0 180)
rnp srcp ap {rnet}
rnn srcn an {rnet}
cnp ap 0 {cnet}
cnn an 0 {cnet}

* enable
von ondrive 0 pulse(0 {vdd} {ton} 1n 1n 1 2)
ron ondrive on 1k

xdut vdd 0 ap an on clk slicer
.param twake={ton}
.include wake_steps.spice

* clock load
cclk clk 0 5f
xload clk 0 0 vload vload clkload sky130_fd_sc_hd__inv_1

* rising edges
xcount clk count edge_count

* at most 50 ns a step: at 7 mV and ss the decision crosses slowly, and coarser steps let the
* clock dip for one point inside the counter's band, which it counted as a second edge
.tran {min(period/400, 25n)} {tstop+period/8} 0 {min(period/200, 50n)}
.save v(clk) v(count) i(vsup) v(xdut.hold)

.meas tran count_start find v(count) at={tstart}
.meas tran count_stop find v(count) at={tstop}
.meas tran edges param={floor(count_stop-count_start+0.5)+(count_stop < count_start ? 64 : 0)}
.meas tran edge_error param={edges-ncyc}

* wake-up ends when the output gate opens
.meas tran release when v(xdut.hold)={vdd/2} fall=1 from={ton}
.meas tran wake_us param={1e6*(release-ton)}

* first clock edge after enable, which the output gate holds back until release
.meas tran first_edge when v(clk)={vdd/2} rise=1 from={ton}
.meas tran edge_us param={1e6*(first_edge-ton)}

.meas tran isup_on avg i(vsup) from={tstart} to={tstop}
.meas tran ion_ua param={-1e6*isup_on}
.meas tran isup_off avg i(vsup) from=2u to={ton-1u}
.meas tran ioff_na param={-1e9*isup_off}

.end
