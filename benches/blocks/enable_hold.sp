* Enable hold through a short drop

.include ../../ip/enable_hold.sp
.include ../../ip/vin_divider.sp
.include ../../ip/decap_vin.sp

* Supply through 10 ohm, the hold on a source of its own
Vsupply supply 0 {vin}
Rsupply supply vin 10
Vhold vin vin_hold 0

* EN up at 1 us, down for 1 us at 6 us, up again, and down at 20 us for good
Vramp ramp 0 pwl(0 0 1u 0 1.001u 1 6u 1 6.001u 0 7u 0 7.001u 1 20u 1 20.001u 0)
Ben en_source 0 v = v(vin) * v(ramp)
Ren en_source en 1k

* The hold with its loads
xhold vin_hold en enh 0 enable_hold
xdivider vin vth enh 0 vin_divider
xdecap vin enh 0 decap_vin

.control
set num_threads=1
save v(vin) v(en) v(enh) v(vth) i(vhold) v(xdecap.enb)
tran 2n 40u

* Read the edges against half of VIN
echo "enable_hold: EN up at 1 us, dropped from 6 to 7 us, down at 20 us"
let half = 0.5 * v(vin)[0]
meas tran rise_s trig v(en) val=$&half rise=1 targ v(enh) val=$&half rise=1
meas tran hold_s trig v(en) val=$&half fall=2 targ v(enh) val=$&half fall=1
meas tran vth_return find v(vth) at=7.02u
meas tran vin_return find v(vin) at=7.02u
meas tran switch_gate find v(xdecap.enb) at=7.02u
meas tran idd_on avg i(vhold) from=3u to=5.9u
meas tran idd_off avg i(vhold) from=35u to=40u
if rise_s <= 0 or hold_s <= 0 or vin_return <= 0
  echo "enable_hold: error, a measure failed"
  quit 1
end

* Figures
let rise_ns = rise_s * 1e9
let hold_us = hold_s * 1e6
let vth_return_ratio = vth_return / vin_return
let switch_gate_v = switch_gate
let idd_on_na = idd_on * 1e9
let idd_off_na = idd_off * 1e9
print rise_ns hold_us vth_return_ratio switch_gate_v idd_on_na idd_off_na
.endc
.end
