* PV stack against its fitted figures
.include pv_stack.sp

xfull full 0 pv_stack light={light}
xdim dim 0 pv_stack light={0.6 * light}
vfull full 0 0
vdim dim 0 0

.control
set num_threads=1
dc vfull 0 1.1 0.5m
let p = v(full) * i(vfull)
meas dc isc find i(vfull) at=0
meas dc voc when i(vfull)=0
meas dc pmpp max p
let dp = deriv(p)
meas dc vmpp when dp=0 fall=1
let isc_100_ma = 1e3 * isc
let voc_100_mv = 1e3 * voc
let pmpp_100_uw = 1e6 * pmpp
let vmpp_100_mv = 1e3 * vmpp
print isc_100_ma voc_100_mv pmpp_100_uw vmpp_100_mv

dc vdim 0 1.1 0.5m
let p = v(dim) * i(vdim)
meas dc isc find i(vdim) at=0
meas dc voc when i(vdim)=0
meas dc pmpp max p
let dp = deriv(p)
meas dc vmpp when dp=0 fall=1
let isc_60_ma = 1e3 * isc
let voc_60_mv = 1e3 * voc
let pmpp_60_uw = 1e6 * pmpp
let vmpp_60_mv = 1e3 * vmpp
print isc_60_ma voc_60_mv pmpp_60_uw vmpp_60_mv
.endc
.end
