* Drylight-Doubler overload and recovery
.include pv_stack.sp
.include ../ip/doubler.sp

* A burst of 1.5 mW for 3.5 us pulls VDD more than the brown-out detector's offset below
* VIN, so the controller resets and the start-up switch holds VDD near VIN until the burst
* ends. A 1.5 us burst (run H) pulled VDD only to 0.725 to 0.825 V, from where the pump came
* back by itself. The burst starts once the pump regulates, which the measurement checks.
.param load_power = 200u
.param t_over = 1.6u
.param t_back = {t_over + 3.5u}
.csparam t_over = {t_over}
.csparam t_back = {t_back}

* Run end
* The run goes on in chunks after the release until six transfers have started after
* regulation engages again, so that the measurement's last two periods come from a
* regulating pump at every corner. It gives up 10 us after the release.
.param chunk = 0.4u
.param back_transfers = 6
.param t_limit = {t_back + 10u}
.csparam chunk = {chunk}
.csparam back_transfers = {back_transfers}
.csparam t_limit = {t_limit}

* PV stack
xpv pv 0 pv_stack light={light}
vpv pv vin 0

* Reference and enable edge
vref_source ref_source 0 0.6
rref ref_source vref 10k
venable enable_ramp 0 pwl(0 0 10n 0 11n 1)
ben en_source 0 v = v(vin) * v(enable_ramp)
ren en_source en 1k

* Load: 200 uW, plus 1.3 mW during the burst
* 1.5 mW is about twice the most that the cells give (813 uW at tt), so VDD falls.
rl vdd 0 {1.44 / load_power}
rover vdd over {1.44 / 1.3m}
sover over 0 over_control 0 load_switch
vover over_control 0 pwl(0 0 {t_over} 0 {t_over + 10n} 1 {t_back} 1 {t_back + 10n} 0)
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
save v(vdd) v(vin) v(xdut.p1) v(xdut.p3) v(xdut.reg) v(xdut.run)

* Run past the release in chunks
let tcheck = t_back + chunk
let back = 0
stop when time > $&tcheck
tran 10n $&t_limit
while tcheck < t_limit
  * Transfers after regulation engages again, as the measurement finds it
  * Vector operations rather than measures, because a measure that finds nothing keeps
  * its old value. A time of 1 s or more means none was found.
  let last = length(time) - 1
  let later = time[1,last]
  let phase1 = v(xdut.p1)
  let phase3 = v(xdut.p3)
  let request = v(xdut.reg)
  let starts = ((phase1[0,last-1] lt 0.6) * (phase1[1,last] ge 0.6) + (phase3[0,last-1] lt 0.6) * (phase3[1,last] ge 0.6)) * (later gt t_back)
  let t_begin = vecmin(later + 1 - starts)
  let reg_end = (request[0,last-1] ge 0.6) * (request[1,last] lt 0.6) * (later gt t_begin)
  let t_engaged = vecmin(later + 1 - reg_end)
  let regulated = starts * (later gt t_engaged)
  let back = mean(regulated) * length(regulated)
  if back ge back_transfers
    break
  end

  * Next chunk
  delete all
  let tcheck = tcheck + chunk
  stop when time > $&tcheck
  resume

  * Stop at once when the transient has given up
  let t_now = time[length(time) - 1]
  if t_now < tcheck
    echo "overload: the transient stopped at $&t_now s"
    break
  end
end
let t_end = time[length(time) - 1]
echo "overload: $&back transfers after regulation engaged again, run ends at $&t_end s"

* Lowest VDD in the burst
meas tran vdd_lowest min v(vdd) from=$&t_over to=$&t_back
let lowest_v = vdd_lowest
print lowest_v

* Export for the recovery measurement
let p1 = v(xdut.p1)
let p3 = v(xdut.p3)
let reg = v(xdut.reg)
let run = v(xdut.run)
let t_over_col = 0 * time + t_over
let t_back_col = 0 * time + t_back
wrdata overload.dat vdd p1 p3 reg run t_over_col t_back_col

* Simulator effort
rusage all
.endc
.end
