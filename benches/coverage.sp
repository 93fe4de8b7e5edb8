OVEQ coverage: frequency at the code range ends
.include ../spice/oveq.spice
.param code=0 range_hi=0
.param ten=2u ncycles=25
.param fest={(range_hi > 0.5 ? 1.35e6 : 1.35e5) * pwr((10+code)/138, 0.95)}
.csparam tstop={ten + ncycles/fest}
.csparam tmax={1/(100*fest)}
.include drive.spice
.control
save i_p i_n q_p
tran $&tmax $&tstop 0 $&tmax
let vi = v(i_p)-v(i_n)
let vq = v(q_p)-v(i_p)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vi vq
.endc
.end
