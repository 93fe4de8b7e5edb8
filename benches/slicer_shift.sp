OVEQ slicer_shift: frequency with the slicer gated off and on
.include ../spice/oveq.spice
.param code=0 range_hi=0
.param ten=2u ncycles=60
.param fest={(range_hi > 0.5 ? 1.35e6 : 1.35e5) * pwr((10+code)/138, 0.95)}
.csparam tstop={ten + ncycles/fest}
.csparam tmax={1/(100*fest)}
.include drive.spice
.param twake={ten}
.include wake_steps.spice
.control
save i_p i_n

* slicer off (ovr high), then on (ovr low, en high)
* both counted over cycles 40 to 55, after the start-up has settled, because a window that
* overlaps it reads the slicer's kick at enable as a frequency shift
tran $&tmax $&tstop 0 $&tmax
let vi = v(i_p)-v(i_n)
meas tran off_t1 when vi=0 rise=40
meas tran off_t2 when vi=0 rise=55
let freq_off = 15/(off_t2-off_t1)
set freq_off_text = "$&freq_off"
alterparam ovr_level=0
reset
tran $&tmax $&tstop 0 $&tmax
let vi = v(i_p)-v(i_n)
meas tran on_t1 when vi=0 rise=40
meas tran on_t2 when vi=0 rise=55
let freq_on = 15/(on_t2-on_t1)
let shift = 100*(freq_on/$freq_off_text - 1)
echo "shift_pct = $&shift"
.endc
.end
