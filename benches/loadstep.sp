* Drylight-Doubler load steps
.include pv_stack.sp
.include ../ip/doubler.sp

* The macro regulates within about 1.5 us of EN (the overload bench at ff_hot on commit
* 125c301, outside CI), so the error is read from 4.5 us, and each step gets 6 us.
.param t_up = 6u
.param t_down = 12u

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
rl vdd 0 {1.44 / 80u}
rstep vdd stepped {1.44 / 240u}
sstep stepped 0 step_control 0 load_switch
vstep step_control 0 pwl(0 0 {t_up} 0 {t_up + 10n} 1 {t_down} 1 {t_down + 10n} 0)
.model load_switch sw (vt=0.5 vh=0.1 ron=1 roff=1e12)
cl vdd 0 2n

xdut vin vdd vref en 0 doubler

.ic v(vdd)=1.2

.control
set num_threads=1
save v(vdd) v(xdut.reg)
tran 10n 18u
meas tran vdd_high max v(vdd) from=4.5u to=18u
meas tran vdd_low min v(vdd) from=4.5u to=18u
meas tran vdd_before avg v(vdd) from=4.5u to=6u
let high_mv = 1e3 * (vdd_high - 1.2)
let low_mv = 1e3 * (1.2 - vdd_low)
let error_mv = high_mv
if low_mv > high_mv
  let error_mv = low_mv
end
let before_v = vdd_before
print error_mv high_mv low_mv before_v

* Simulator effort
rusage all
.endc
.end
