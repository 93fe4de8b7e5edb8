OVEQ startup: enable to 90 % of final amplitude at each range end
.include ../spice/oveq.spice
.param code=0 range_hi=0
.param ten=2u ncycles=110
.param fest={(range_hi > 0.5 ? 1.35e6 : 1.35e5) * pwr((10+code)/138, 0.95)}
.csparam tstop={ten + ncycles/fest}
.csparam tmax={1/(100*fest)}
.csparam tlast={ten + 0.8*ncycles/fest}
.csparam tend={ten + ncycles/fest}
.include drive.spice
.control
save i_p i_n q_p xdut.err xdut.iloop @m.xdut.xloop.xm_sadd.msky130_fd_pr__nfet_01v8[id] @m.xdut.xloop.xm_ssub.msky130_fd_pr__nfet_01v8[id]
tran $&tmax $&tstop 0 $&tmax
let vi = v(i_p)-v(i_n)
let vq = v(q_p)-v(i_p)
let trim = v(xdut.err)-v(xdut.iloop)
meas tran trim_v avg trim from=$&tlast to=$&tend

* integrator's share of the trim, -100 % (all to the subtracting pair) to 100 %
meas tran steer_add avg @m.xdut.xloop.xm_sadd.msky130_fd_pr__nfet_01v8[id] from=$&tlast to=$&tend
meas tran steer_sub avg @m.xdut.xloop.xm_ssub.msky130_fd_pr__nfet_01v8[id] from=$&tlast to=$&tend
let trim_pct = 100*(steer_add - steer_sub)/(steer_add + steer_sub)
echo "trim_pct = $&trim_pct"
set wr_singlescale
set wr_vecnames
wrdata wave.txt vi vq
.endc
.end
