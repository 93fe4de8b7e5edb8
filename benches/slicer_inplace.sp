OVEQ slicer_inplace: slicer edges against sine cycles on the running oscillator
.include ../spice/oveq.spice
.include edge_count.spice
.param code=128 range_hi=0
.param ten=2u
.param fest={(range_hi > 0.5 ? 1.35e6 : 1.35e5) * pwr((10+code)/138, 0.95)}

* slicer gated on 40 cycles after enable, once the amplitude has settled; cycles counted from
* the fifth after that for ten cycles
.param twake={ten + 40/fest} ncount=10
.csparam twake={twake}
.csparam topen={twake + 5/fest}
.csparam ncount={ncount}
.csparam tstop={twake + (ncount + 7)/fest}
.csparam tmax={1/(100*fest)}
.include drive.spice
.param ovr_level=0 tslicer={twake}
.include wake_steps.spice
xcount slicer_clk count edge_count

.control
save q_p xdut.an count
tran $&tmax $&tstop 0 $&tmax
let va = v(q_p)-v(xdut.an)
meas tran va_mean avg va from=$&topen to=$&tstop
meas tran va_pp pp va from=$&topen to=$&tstop
let vac = va - va_mean

* whole sine cycles between rising crossings of A+ - A- about its mean; the slicer's clock
* rises near the falling crossing, half a cycle from either end
meas tran cycle_open when vac=0 rise=1 from=$&topen
let nclose = ncount + 1
meas tran cycle_close when vac=0 rise=$&nclose from=$&topen
meas tran count_open find v(count) at=cycle_open
meas tran count_close find v(count) at=cycle_close
let edges = floor(count_close - count_open + 0.5)
if edges < 0
  let edges = edges + 64
end
let edge_error = edges - ncount
let freq_khz = 1e-3*ncount/(cycle_close - cycle_open)
let dc_a_mv = 1e3*va_mean
let vpp_a_mv = 1e3*va_pp
echo "edge_error = $&edge_error"
echo "freq_khz = $&freq_khz"
echo "dc_a_mv = $&dc_a_mv"
echo "vpp_a_mv = $&vpp_a_mv"
.endc
.end
