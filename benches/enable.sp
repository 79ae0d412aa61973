* Drylight-Doubler re-enable under load
.include pv_stack.sp
.include ../ip/doubler.sp

* The macro regulates at 400 uW within about 4.3 us of EN (run C), and the 1 us drop
* takes about 0.17 V from VDD (333 uA into 2 nF), which the pump's margin over the
* load refills within a few us of the power-on delay.
.param t_drop = 5u
.param t_return = {t_drop + 1u}
.param t_stop = {t_return + (load_uw > 100 ? 10u : 14u)}
.csparam t_drop = {t_drop}
.csparam t_return = {t_return}
.csparam t_stop = {t_stop}
.csparam logic_half = 0.6

* Tail window for the final mean
* At 30 uW a transfer comes only every 2 us or so, so a light load runs 4 us longer and
* takes three periods from the last 12 us.
.param tail_periods = {load_uw > 100 ? 5 : 3}
.param tail_span = {load_uw > 100 ? 2u : 12u}
.csparam tail_periods = {tail_periods}
.csparam tail_span = {tail_span}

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
save v(vdd) v(vin) v(en) v(xdut.p1)

* Run through the drop and the return
echo "enable: EN up at 10 ns, down for 1 us from t_drop, run to t_stop"
tran 10n $&t_stop

* Find the lowest VIN and VDD after each enable
let first_end = t_return - 1.2u
let vin_first_min = -1
let vin_return_min = -1
let vdd_return_min = -1
let vin_before = -1
meas tran vin_first_min min v(vin) from=20n to=$&first_end
meas tran vin_return_min min v(vin) from=$&t_return to=$&t_stop
meas tran vdd_return_min min v(vdd) from=$&t_return to=$&t_stop
meas tran vin_before avg v(vin) from=$&first_end to=$&t_drop
if vin_first_min <= 0 or vin_return_min <= 0 or vdd_return_min <= 0 or vin_before <= 0
  echo "enable: error, a VIN or VDD measure failed"
  quit 1
end

* Average VDD over whole P1 periods at the end of the run
echo "enable: averaging VDD over $&tail_periods P1 periods in the last $&tail_span s"
let tail_start = t_stop - tail_span
let last_rise = tail_periods + 1
let period_start = -1
let period_stop = -1
let vdd_final = -1
meas tran period_start when v(xdut.p1)=$&logic_half rise=1 from=$&tail_start
meas tran period_stop when v(xdut.p1)=$&logic_half rise=$&last_rise from=$&tail_start
if period_start < tail_start or period_stop <= period_start
  echo "enable: error, fewer than $&last_rise P1 rises in the tail"
  quit 1
end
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
.endc
.end
