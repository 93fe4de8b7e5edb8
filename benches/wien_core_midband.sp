OVEQ midband with the drawn Wien core: code 128 in each range
.include ../spice/oveq.spice
.include ../spice/bias_dac.spice
.include ../spice/replica_rail.spice
.include ../spice/cap_bank_low.spice
.include ../spice/amp_detector.spice
.include ../spice/amp_loop.spice
.include ../spice/slicer.spice
.param code=128 range_hi=0
.param ten=2u ncycles=60
.param fest={(range_hi > 0.5 ? 1.35e6 : 1.35e5) * pwr((11+code)/139, 0.95)}
.csparam tstop={ten + ncycles/fest}
.csparam tmax={1/(150*fest)}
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
