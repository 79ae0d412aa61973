* Drylight-Doubler re-enable under load
.include pv_stack.sp
.include ../ip/doubler.sp

* Drop and return of EN
* The drop cannot come earlier. At 400 uW the first REG request after EN ends at 4.25 us
* at tt, and at ss_cold VDD only reaches 1.20 V at 5 us (commit 92eca2b). The drop takes
* VDD to about 1.03 V at tt, and the pump's small margin over the load needs 4.7 us after
* the return to end a request there (5.2 us at ss_cold, commit 99ef1ef), so t_limit is
* only a bound.
.param t_drop = 5u
.param t_return = {t_drop + 1u}
.param t_limit = {t_return + (load_uw > 100 ? 10u : 14u)}
.csparam t_drop = {t_drop}
.csparam t_return = {t_return}
.csparam t_limit = {t_limit}
.csparam logic_half = 0.6

* Tail window for the final mean
* The run stops once its window exists. The window is tail_periods P1 periods, after
* skip_periods, from the first end of a REG request after the pump restarts. A pump that
* never ends a request stops once two windows of tail_periods periods agree within
* settle_v, and a run that reaches t_limit takes the last periods in tail_span, as
* before. At 400 uW and ff_hot no request ends and VDD still rose 4.6 mV a window at
* 16 us, so that run reaches t_limit. At 30 uW a transfer comes only every 2 us or so, so a light load
* takes three periods, skips none and checks in longer chunks.
.param tail_periods = {load_uw > 100 ? 5 : 3}
.param skip_periods = {load_uw > 100 ? 3 : 0}
.param tail_span = {load_uw > 100 ? 2u : 12u}
.param chunk = {load_uw > 100 ? 0.4u : 2u}
.param settle_v = 1m
.csparam tail_periods = {tail_periods}
.csparam skip_periods = {skip_periods}
.csparam tail_span = {tail_span}
.csparam chunk = {chunk}
.csparam settle_v = {settle_v}

* Charges read after the return
* The run goes on until this many charges have ended after EN returns, each followed by
* a rise of SH, as the measurement reads their ends. SH is high in reset, so each of its
* rises after the return ends one charge.
.param return_charges = 10
.csparam return_charges = {return_charges}

* PV stack with its current read
xpv pv 0 pv_stack light={light}
vpv pv vin 0

* Reference, enable edges and load
* EN first rises after an operating point with the macro off, as in the steady
* testbench, so the VIN decap starts from its leakage level. It falls for 1 us
* once the macro regulates.
vref_source ref_source 0 0.6
rref ref_source vref 10k
venable enable_ramp 0 pwl(0 0 10n 0 11n 1 {t_drop} 1 {t_drop + 1n} 0 {t_return} 0 {t_return + 1n} 1)
ben en_source 0 v = v(vin) * v(enable_ramp)
ren en_source en 1k
rl vdd 0 {1.44 / (max(load_uw, 1e-6) * 1e-6)}
cl vdd 0 2n

xdut vin vdd vref en 0 doubler

* Near the operating point
.ic v(vdd)=1.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vin) v(en) v(xdut.p1) v(xdut.reg)
save v(xdut.cha) v(xdut.chb) v(xdut.topa) v(xdut.topb) v(xdut.sh) v(xdut.done)

* Run through the drop and the return, in chunks after the return
echo "enable: EN up at 10 ns, down for 1 us from t_drop, at most to t_limit"
let tcheck = t_return + chunk
let window_found = 0
let running = 1
stop when time > $&tcheck
tran 10n $&t_limit
while running
  let last = length(time) - 1
  let t_now = time[last]

  * Find the restart and the end of the first request after it
  * These are vector operations, because a measure that finds nothing keeps its old
  * value. A time of 1 s or more means none was found. Rises are counted, and later
  * measured, from 10 ns before a P1 rise, where P1 is steady low, so that both count
  * the same edges whatever the rounding of the times.
  let later = time[1,last]
  let phase1 = v(xdut.p1)
  let request = v(xdut.reg)
  let p1_rise = (phase1[0,last-1] lt logic_half) * (phase1[1,last] ge logic_half)
  let reg_fall = (request[0,last-1] ge logic_half) * (request[1,last] lt logic_half)
  let t_restart = vecmin(later + 1 - p1_rise * (later gt t_return))
  let t_back = vecmin(later + 1 - reg_fall * (later gt t_restart))
  let t_settled = vecmin(later + 1 - p1_rise * (later gt t_back))
  let restart_floor = t_restart - 10n
  let settled_floor = t_settled - 10n
  let rises_back = nint(mean(p1_rise * (later gt settled_floor)) * length(p1_rise))
  let rises_restart = nint(mean(p1_rise * (later gt restart_floor)) * length(p1_rise))
  let sharing = v(xdut.sh)
  let sh_rise = (sharing[0,last-1] lt logic_half) * (sharing[1,last] ge logic_half)
  let charges_back = nint(mean(sh_rise * (later gt t_return)) * length(sh_rise))

  * Note the window after regulation once it exists
  if window_found eq 0 and rises_back ge skip_periods + tail_periods + 1
    let window_found = 1
  end

  * Note an unregulated pump once two windows agree
  if window_found eq 0 and t_back ge 1
    if rises_restart ge 2 * tail_periods + 1
      let group_end = rises_restart
      let group_mid = rises_restart - tail_periods
      let group_start = rises_restart - 2 * tail_periods
      let t_group_start = -1
      let t_group_mid = -1
      let t_group_end = -1
      meas tran t_group_start when v(xdut.p1)=$&logic_half rise=$&group_start from=$&restart_floor
      meas tran t_group_mid when v(xdut.p1)=$&logic_half rise=$&group_mid from=$&restart_floor
      meas tran t_group_end when v(xdut.p1)=$&logic_half rise=$&group_end from=$&restart_floor
      if t_group_start < restart_floor or t_group_mid <= t_group_start or t_group_end <= t_group_mid
        echo "enable: error, P1 rises after the restart not found"
        quit 1
      end
      let vdd_early = -1
      let vdd_late = -1
      meas tran vdd_early avg v(vdd) from=$&t_group_start to=$&t_group_mid
      meas tran vdd_late avg v(vdd) from=$&t_group_mid to=$&t_group_end
      if vdd_early <= 0 or vdd_late <= 0
        echo "enable: error, a group mean of VDD failed"
        quit 1
      end
      if abs(vdd_late - vdd_early) < settle_v
        let window_found = 2
      end
    end
  end

  * Stop once the window exists and the charges after the return have ended
  if window_found gt 0 and charges_back ge return_charges
    break
  end

  * Run the next chunk, unless the run has reached its limit
  if t_now ge t_limit - 1p
    let running = 0
    break
  end
  if t_now < tcheck
    echo "enable: the transient stopped at $&t_now s"
    quit 1
  end
  delete all
  let tcheck = tcheck + chunk
  if tcheck < t_limit
    stop when time > $&tcheck
  end
  resume
end
let last = length(time) - 1
let t_end = time[last]
echo "enable: run ended at $&t_end s"

* Find the lowest VIN and VDD after each enable
let first_end = t_return - 1.2u
let vin_first_min = -1
let vin_return_min = -1
let vdd_return_min = -1
let vin_before = -1
meas tran vin_first_min min v(vin) from=20n to=$&first_end
meas tran vin_return_min min v(vin) from=$&t_return to=$&t_end
meas tran vdd_return_min min v(vdd) from=$&t_return to=$&t_end
meas tran vin_before avg v(vin) from=$&first_end to=$&t_drop
if vin_first_min <= 0 or vin_return_min <= 0 or vdd_return_min <= 0 or vin_before <= 0
  echo "enable: error, a VIN or VDD measure failed"
  quit 1
end

* Pick the P1 periods of the final mean
let period_start = -1
let period_stop = -1
if window_found eq 1
  let first_rise = skip_periods + 1
  let last_rise = skip_periods + tail_periods + 1
  echo "enable: averaging VDD over $&tail_periods P1 periods from rise $&first_rise after regulation at $&t_back s"
  meas tran period_start when v(xdut.p1)=$&logic_half rise=$&first_rise from=$&settled_floor
  meas tran period_stop when v(xdut.p1)=$&logic_half rise=$&last_rise from=$&settled_floor
  let window_floor = settled_floor
end
if window_found eq 2
  echo "enable: no end of a request after the restart, averaging the last $&tail_periods settled P1 periods"
  let period_start = t_group_mid
  let period_stop = t_group_end
  let window_floor = restart_floor
end
if window_found eq 0
  echo "enable: averaging VDD over $&tail_periods P1 periods in the last $&tail_span s"
  let window_floor = t_end - tail_span
  let last_rise = tail_periods + 1
  meas tran period_start when v(xdut.p1)=$&logic_half rise=1 from=$&window_floor
  meas tran period_stop when v(xdut.p1)=$&logic_half rise=$&last_rise from=$&window_floor
end
if period_start < window_floor or period_stop <= period_start
  echo "enable: error, the P1 periods of the final mean were not found"
  quit 1
end
let vdd_final = -1
meas tran vdd_final avg v(vdd) from=$&period_start to=$&period_stop
if vdd_final <= 0
  echo "enable: error, the final VDD measure failed"
  quit 1
end

let vin_first_min_v = vin_first_min
let vin_return_min_v = vin_return_min
let vdd_return_min_v = vdd_return_min
let vin_before_v = vin_before
let vdd_final_v = vdd_final
print vin_before_v vin_first_min_v vin_return_min_v vdd_return_min_v vdd_final_v

* Export the charges after the return
let cha = v(xdut.cha)
let chb = v(xdut.chb)
let topa = v(xdut.topa)
let topb = v(xdut.topb)
let sh = v(xdut.sh)
let done = v(xdut.done)
let t_return_col = 0 * time + t_return
let return_charges_col = 0 * time + return_charges
wrdata enable.dat vin cha chb topa topb sh done t_return_col return_charges_col
.endc
.end
