* Drylight-Doubler overload and recovery
.include pv_stack.sp
.include ../ip/doubler.sp

* The macro regulates within about 1.5 us of EN (this bench at ff_hot on commit
* 125c301, outside CI). A burst of 1.5 mW for 3.5 us then pulls VDD more than the
* brown-out detector's offset below VIN, so the controller resets and the start-up switch
* holds VDD near VIN until the burst ends. Outside CI, on the circuits of commit f69a531,
* VDD fell to 0.699 V at tt, 0.785 V at ss_cold and 0.608 V at ff_hot, the detector reset
* the controller at every corner, and VDD came back to 1.2036, 1.2047 and 1.2013 V. A 1.5 us
* burst (run H) pulled VDD only to 0.725 to 0.825 V, from where the pump came back by
* itself. The review's 700 uW for 10 us goes deeper still, but each us of an overload
* costs several minutes of simulation. The 10 us after the release hold the climb back
* and a tail of transfers.
.param t_over = 2u
.param t_back = 5.5u
.param t_stop = {t_back + 10u}
.csparam t_stop = {t_stop}
.csparam t_over = {t_over}
.csparam t_back = {t_back}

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
rl vdd 0 {1.44 / 200u}
rover vdd over {1.44 / 1.3m}
sover over 0 over_control 0 load_switch
vover over_control 0 pwl(0 0 {t_over} 0 {t_over + 10n} 1 {t_back} 1 {t_back + 10n} 0)
.model load_switch sw (vt=0.5 vh=0.1 ron=1 roff=1e12)
cl vdd 0 2n

xdut vin vdd vref en 0 doubler

.ic v(vdd)=1.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vin) v(xdut.p1) v(xdut.p3) v(xdut.reg) v(xdut.run)
tran 10n $&t_stop
meas tran vdd_lowest min v(vdd) from={t_over} to={t_back}
let lowest_v = vdd_lowest
print lowest_v
let p1 = v(xdut.p1)
let p3 = v(xdut.p3)
let reg = v(xdut.reg)
let t_enable_col = 0 * time + t_back
wrdata overload.dat vdd p1 p3 reg t_enable_col

* Simulator effort
rusage all
.endc
.end
