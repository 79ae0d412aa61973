* Bias start-up after a slow supply ramp
.include ../ip/bias.sp

* ramp the supply
vsupply vdd 0 pwl(0 0 100u {vdd} 200u {vdd})

* start one reference from the ramp alone
xramp nbias_ramp vdd 0 bias
xcopy_ramp drain_ramp nbias_ramp 0 0 sg13_lv_nmos w=2u l=2u ng=1
vread_ramp vread drain_ramp 0
xload_ramp vdd nbias_ramp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=20

* force the other one from above
* A 2 uA pulse into NBIAS at 120 us lifts the core above its operating point, so it settles back from above.
xforced nbias_forced vdd 0 bias
xcopy_forced drain_forced nbias_forced 0 0 sg13_lv_nmos w=2u l=2u ng=1
vread_forced vread drain_forced 0
xload_forced vdd nbias_forced 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=20
iforce 0 nbias_forced pwl(0 0 120u 0 120.01u 2u 122u 2u 122.01u 0)

* read both copies into the supply
vreadout vread 0 {vdd}

.csparam supply_level = {vdd}
.options method=gear reltol=1e-4
.control
set num_threads=1
set numdgt=5
save i(vread_ramp) i(vread_forced)
echo "biasstart: 200 us transient, supply ramp then a forcing pulse"
tran 20n 200u

* compare the two copies
meas tran iramp avg i(vread_ramp) from=180u to=200u
meas tran iforced avg i(vread_forced) from=180u to=200u
meas tran iforced_min min i(vread_forced) from=122.01u to=200u

* check the recovery from the pulse
let recovery_level = 1.01 * iforced
meas tran recovery_time when i(vread_forced)=$&recovery_level fall=last
let low_time = 80e-6 / supply_level
meas tran ilow find i(vread_ramp) at=$&low_time
meas tran iforced_peak max i(vread_forced) from=120u to=122.01u
let current_ua = iramp * 1e6
let forced_ua = iforced * 1e6
let current_ratio = iramp / iforced
let undershoot_pct = 100 * (iforced - iforced_min) / iforced
let kick_ratio = iforced_peak / iforced
let low_supply_ua = ilow * 1e6
let recovery_us = (recovery_time - 122.01e-6) * 1e6
print current_ua forced_ua current_ratio undershoot_pct kick_ratio recovery_us low_supply_ua
.endc
.end
