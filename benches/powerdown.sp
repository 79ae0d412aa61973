* Drylight-Doubler power-down current
.include pv_stack.sp
.include ../ip/doubler.sp

.param load_uw = 200

* PV stack with its current read
xpv pv 0 pv_stack light={light}
vpv pv vin 0

* Reference, enable held low, load
vref_source ref_source 0 0.6
rref ref_source vref 10k
ren en 0 1k
rl vdd 0 {1.44 / (load_uw * 1e-6)}
cl vdd 0 2n

xdut vin vdd vref en 0 doubler

.ic v(vdd)=0

.control
set num_threads=1
save v(vdd) v(vin) i(vpv)
tran 10n 60u
meas tran iin_avg avg i(vpv) from=40u to=60u
meas tran vdd_avg avg v(vdd) from=40u to=60u
meas tran vin_avg avg v(vin) from=40u to=60u
let iin_ua = 1e6 * iin_avg
let vdd_v = vdd_avg
let vin_v = vin_avg
print iin_ua vdd_v vin_v
.endc
.end
