* Drylight-Doubler load steps
.include pv_stack.sp
.include ../ip/doubler.sp

* The load steps up once the pump regulates and back down 6 us later. The error is read
* from regulation onwards and through the whole response to the step down.
.param load_power = 80u
.param t_up = 2u
.param t_down = {t_up + 6u}
.param t_stop = {t_down + 3u}
.csparam t_up = {t_up}
.csparam t_down = {t_down}
.csparam t_stop = {t_stop}

* Transfers that must follow VDD's return to regulation after the step down
.param back_transfers = 2
.csparam back_transfers = {back_transfers}

* PV stack
xpv pv 0 pv_stack light={light}
vpv pv vin 0

* Reference and enable edge
vref_source ref_source 0 0.6
rref ref_source vref 10k
venable enable_ramp 0 pwl(0 0 10n 0 11n 1)
ben en_source 0 v = v(vin) * v(enable_ramp)
ren en_source en 1k

* Load: 80 uW, plus 240 uW between the steps
rl vdd 0 {1.44 / load_power}
rstep vdd stepped {1.44 / 240u}
sstep stepped 0 step_control 0 load_switch
vstep step_control 0 pwl(0 0 {t_up} 0 {t_up + 10n} 1 {t_down} 1 {t_down + 10n} 0)
.model load_switch sw (vt=0.5 vh=0.1 ron=1 roff=1e12)
cl vdd 0 2n

xdut vin vdd vref en 0 doubler

* Start near the running state
* As in the steady bench, VDD starts higher by the load's charge over 0.5 us of the
* power-on delay, and half A, which delivers first, starts charged to 0.9 VIN.
.ic v(vdd)={1.2 + load_power / 1.2 * 0.5u / 2n} v(xdut.topa)={0.9 * vin}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.reg) v(xdut.p1) v(xdut.p3)
tran 10n $&t_stop

* Edges of the transfers and of REG
* Vector operations rather than measures, because a measure that finds nothing keeps
* its old value. A time of 1 s or more means none was found.
let last = length(time) - 1
let later = time[1,last]
let supply = v(vdd)
let phase1 = v(xdut.p1)
let phase3 = v(xdut.p3)
let request = v(xdut.reg)
let starts = (phase1[0,last-1] lt 0.6) * (phase1[1,last] ge 0.6) + (phase3[0,last-1] lt 0.6) * (phase3[1,last] ge 0.6)
let reg_rise = (request[0,last-1] lt 0.6) * (request[1,last] ge 0.6)
let reg_fall = (request[0,last-1] ge 0.6) * (request[1,last] lt 0.6)

* Regulation engages at the first end of a REG request after the first transfer
let t_begin = vecmin(later + 1 - starts)
let t_engaged = vecmin(later + 1 - reg_fall * (later gt t_begin))

* Back in regulation after the step down
* The last request of the heavy load ends, VDD falls back to the regulation point,
* and the pump answers the next request with transfers.
let t_quiet = vecmin(later + 1 - reg_fall * (later gt t_down))
let t_returned = vecmin(later + 1 - reg_rise * (later gt t_quiet))
let answered = starts * (later gt t_returned)
let back = mean(answered) * length(answered)

* Largest error from regulation onwards
let window = time ge t_engaged
let vdd_high = vecmax(supply - 10 * (1 - window))
let vdd_low = vecmin(supply + 10 * (1 - window))
let t_high = vecmin(time + 1 - (supply eq vdd_high) * window)
let t_low = vecmin(time + 1 - (supply eq vdd_low) * window)
let high_mv = 1e3 * (vdd_high - 1.2)
let low_mv = 1e3 * (1.2 - vdd_low)
let error_mv = high_mv
if low_mv > high_mv
  let error_mv = low_mv
end
let engaged_us = 1e6 * t_engaged
let high_us = 1e6 * t_high
let low_us = 1e6 * t_low
let returned_us = 1e6 * t_returned

* Refuse a run that misses part of the response
if t_engaged ge t_up
  echo "loadstep: the pump did not regulate before the step up"
else
  if back lt back_transfers
    echo "loadstep: $&back transfers after VDD returned to regulation after the step down, need $&back_transfers"
  else
    meas tran vdd_before avg v(vdd) from=$&t_engaged to=$&t_up
    let before_v = vdd_before
    print error_mv high_mv low_mv before_v
  end
end
print engaged_us high_us low_us returned_us

* Waveforms for review
let reg = v(xdut.reg)
let p1 = v(xdut.p1)
let p3 = v(xdut.p3)
wrdata loadstep.dat vdd reg p1 p3

* Simulator effort
rusage all
.endc
.end
