OVEQ iref_step: amplitude loop response to a step of the reference current
.include ../spice/oveq.spice
.param code=0 range_hi=0 step_pct=10
.param ten=2u ncycles=140
.param fest={(range_hi > 0.5 ? 1.35e6 : 1.35e5) * pwr((10+code)/138, 0.95)}
.param tstep={ten + 70/fest}
.csparam tstop={ten + ncycles/fest}
.csparam tmax={1/(100*fest)}
.csparam tstep={tstep}
.include drive.spice

* the step adds to the 1 ua reference of the drive
istep refsup iref pwl(0 0 {tstep} 0 {tstep+1u} {1u*step_pct/100})
.control
save i_p i_n q_p
tran $&tmax $&tstop 0 $&tmax
let tstep_us = tstep*1e6
echo "tstep_us = $&tstep_us"
let vi = v(i_p)-v(i_n)
let vq = v(q_p)-v(i_p)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vi vq
.endc
.end
