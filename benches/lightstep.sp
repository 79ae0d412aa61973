* Drylight-Doubler light steps at 30 uW
.include pv_stack.sp
.include ../ip/doubler.sp

* Schedule, the same as the model's light-step run
.param t_down = 20u
.param t_up = 40u
.param t_stop = 60u
.param t_from = 15u
.param rload = {1.44 / 30u}
.csparam t_stop = {t_stop}
.csparam t_from = {t_from}

* PV stack stepped from the row's light to 60% and back
xpv pv 0 pv_stack_stepped light={light} dim=0.6 t_down={t_down} t_up={t_up}
vpv pv vin 0

* Reference, enable edge and load
vref_source ref_source 0 0.6
rref ref_source vref 10k
venable enable_ramp 0 pwl(0 0 10n 0 11n 1)
ben en_source 0 v = v(vin) * v(enable_ramp)
ren en_source en 1k
rl vdd 0 {rload}
cl vdd 0 2n

xdut vin vdd vref en 0 doubler

* Start near the running state, half A charged
.ic v(vdd)=1.2 v(xdut.topa)={0.9 * vin}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vin)
tran 10n $&t_stop

* Largest error from 1.20 V after the start-up transient
let error = abs(v(vdd) - 1.2)
let error_mv = 0
meas tran error_peak max error from=$&t_from to=$&t_stop
if error_peak <= 0
  echo "lightstep: error, no VDD after the start"
  quit 1
end
let error_mv = error_peak * 1000
print error_mv
wrdata lightstep.dat vdd vin
.endc
.end
