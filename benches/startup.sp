* Drylight-Doubler start-up from VDD at zero
.include pv_stack.sp
.include ../ip/doubler.sp

.param load_uw = 0
.param t_enable = 1u
.csparam t_enable = {t_enable}

* Length of the run
* Without load the pump transfers only every 5 to 10 us once regulating, and at
* 60% light and 30 uW the start-up settled only after 22.7 us (run A), so those runs
* take 32 us. Into 200 uW the pump runs all the time and settled after 6.6 us (run A),
* so 16 us hold the settling and a tail of continuous transfers. A row may set t_stop
* for a slower start-up: at ss and 50 C into 100 and 200 uW (make slow_hot) the pump
* climbs from about 0.8 V and settles after 13 to 20 us, and those rows take 40 us,
* which also hold several of the 5.6 us restart cycles of a pump that cannot carry its load.
.param t_stop = {load_uw > 100 ? 16u : 32u}
.csparam t_stop = {t_stop}

* PV stack
xpv pv 0 pv_stack light={light}
vpv pv vin 0

* Reference and enable edge
vref_source ref_source 0 0.6
rref ref_source vref 10k
venable enable_ramp 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} 1)
ben en_source 0 v = v(vin) * v(enable_ramp)
ren en_source en 1k

* Load, none unless a row sets one
rl vdd 0 {1.44 / (max(load_uw, 1e-6) * 1e-6)}
cl vdd 0 2n

xdut vin vdd vref en 0 doubler

.ic v(vdd)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vin) v(xdut.p1) v(xdut.p3) v(xdut.reg)
tran 10n $&t_stop
let p1 = v(xdut.p1)
let p3 = v(xdut.p3)
let reg = v(xdut.reg)
let t_enable_col = 0 * time + t_enable
wrdata startup.dat vdd p1 p3 reg t_enable_col
.endc
.end
