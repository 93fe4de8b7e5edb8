* search: secant search of the code for a target frequency, then the measured run
* the deck sets target, range_hi, the number of search runs (search_runs) and of cycles in the last run (final_cycles)
.param ten=2u code=0
.param f128={range_hi > 0.5 ? 1.35e6 : 1.35e5}
.csparam target={target}
.csparam f128={f128}
.csparam ten={ten}
.csparam final_cycles={final_cycles}
.csparam search_runs={search_runs}
.csparam vsupply={vdd}
.include drive.spice
.control
save i_p i_n q_p xdut.err xdut.iloop vsup#branch

* first guess from f = f128 ((10 + code) / 138)^0.95
let slope = 0.95
let code_now = floor(138*exp(ln(target/f128)/slope) - 10 + 0.5)
if code_now < 0
  let code_now = 0
end
if code_now > 255
  let code_now = 255
end

* runs of 25 cycles, each moving the code by the secant of log f against log (10 + code)
let run = 0
let code_last = -1
let freq_last = 0
while run < search_runs
  alterparam code = $&code_now
  reset
  let fguess = f128*exp(slope*ln((10+code_now)/138))
  let tstop = ten + 25/fguess
  let tmax = 1/(100*fguess)
  tran $&tmax $&tstop 0 $&tmax
  let vi = v(i_p)-v(i_n)
  meas tran search_t1 when vi=0 rise=10
  meas tran search_t2 when vi=0 rise=20
  let freq_now = 10/(search_t2-search_t1)
  echo "search: code $&code_now freq $&freq_now"
  if code_last >= 0
    if code_last <> code_now
      let slope = ln(freq_now/freq_last)/ln((10+code_now)/(10+code_last))
    end
  end
  let code_last = code_now
  let freq_last = freq_now
  let code_now = floor((10+code_now)*exp(ln(target/freq_now)/slope) - 10 + 0.5)
  if code_now < 0
    let code_now = 0
  end
  if code_now > 255
    let code_now = 255
  end
  let run = run + 1
end

* measured run
alterparam code = $&code_now
reset
let fguess = target
let tstop = ten + final_cycles/fguess
let tmax = 1/(100*fguess)
tran $&tmax $&tstop 0 $&tmax
let tlast = ten + 0.6*final_cycles/target
let tend = ten + final_cycles/target
let vi = v(i_p)-v(i_n)
let vq = v(q_p)-v(i_p)
let trim = v(xdut.err)-v(xdut.iloop)
meas tran trim_v avg trim from=$&tlast to=$&tend
meas tran supply_a avg vsup#branch from=$&tlast to=$&tend
let power = -1000*supply_a*vsupply
echo "code = $&code_now"
echo "power_mw = $&power"
set wr_singlescale
set wr_vecnames
wrdata wave.txt vi vq
.endc
