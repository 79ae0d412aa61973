* Comparator delay, power-up and supply current
.include ../../ip/bias.sp
.include ../../ip/comparator.sp
.include ../../ip/vdd_divider.sp
.include ../../ip/vin_divider.sp

* set the sweep
* The first run ramps the divider supply to find the trip point, the second steps it around that point.
.param rail_base = 1.24
.param rail_span = 0.08
.param step_scale = 0
.csparam supply_level = {vdd}
.csparam input_level = {vin}

* supply the blocks
vbias vdd_bias 0 {vdd}
vreg vdd_reg 0 {vdd}
vphase vdd_phase 0 {vdd}
vpowerup vdd_powerup 0 {vdd}
vlogic vdd_logic 0 {vdd}
vin vin 0 {vin}
xbias nbias vdd_bias 0 bias

* drive the regulation comparator
vbase rail_base 0 {rail_base}
vramp rail_ramp rail_base pwl(0 0 1u 0 41u {-rail_span})
vstep rail rail_ramp pwl(0 {0.02*step_scale} 1u {0.02*step_scale} 1.001u {-0.01*step_scale} 2u {-0.01*step_scale} 2.001u {-0.02*step_scale} 3u {-0.02*step_scale} 3.001u {0.01*step_scale})
xdivider rail half 0 vdd_divider
vref vref_source 0 0.6
rref vref_source vref 10k
xreg vref half out_reg vdd_reg nbias vdd_reg 0 comparator

* drive the phase comparator
* The top plate rises at 20 mV/ns from 0.14 V through VTH and stops at VIN. SENSE follows
* through a copy of the power stage's sense switch, its gate at the bootstrapped level.
xdivider_phase vin vth_phase vin 0 vin_divider
vpen pen 0 pwl(0 0 2.5u 0 2.5002u {vdd})
vtop top 0 pwl(0 0.14 2.5u 0.14 {2.5u + (vin - 0.14) / 0.02 * 1n} {vin})
vboot boot 0 {1.85 * vdd}
xsense top boot sense 0 sg13_hv_nmos w=1u l=0.45u ng=1
xclamp sense 0 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xother 0 0 sense 0 sg13_hv_nmos w=1u l=0.45u ng=1
cwire_sense sense 0 30f
xphase sense vth_phase out_phase pen nbias vdd_phase 0 comparator current=4 pair_width=2u pair_length=0.5u load_length=0.3u

* enable with INP above INN
xdivider_powerup vin vth_powerup vin 0 vin_divider
vhigh high_source 0 {0.9 * vin + 0.05}
rhigh_source high_source high 10k
ven_powerup en_powerup 0 pwl(0 0 3.5u 0 3.5002u {vdd})
xpowerup high vth_powerup out_powerup en_powerup nbias vdd_powerup 0 comparator current=4 pair_width=2u pair_length=0.5u load_length=0.3u

* load the outputs like the controller
xload_reg_p load_reg out_reg vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1
xload_reg_n load_reg out_reg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xload_phase_p load_phase out_phase vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1
xload_phase_n load_phase out_phase 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xload_powerup_p load_powerup out_powerup vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1
xload_powerup_n load_powerup out_powerup 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
cwire_reg out_reg 0 5f
cwire_phase out_phase 0 5f
cwire_powerup out_powerup 0 5f

.options method=gear reltol=1e-4
.control
set num_threads=1
set numdgt=5
save v(out_reg) v(half) v(vref) v(rail) v(out_phase) v(sense) v(top) v(vth_phase) v(out_powerup) v(pen) v(en_powerup) i(vreg) i(vphase) i(vbias)
let switch_level = supply_level / 2

* find the trip point
echo "comparator: ramping the divider supply to find the trip point"
tran 2n 42u
meas tran trip_time when v(out_reg)=$&switch_level rise=1
meas tran rail_trip find v(rail) at=$&trip_time
meas tran half_trip find v(half) at=$&trip_time
meas tran vref_trip find v(vref) at=$&trip_time
let offset_mv = (half_trip - vref_trip) * 1000

* step around the trip point
echo "comparator: stepping 5 mV past the trip point, ramping SENSE, enabling"
alterparam rail_base = $&rail_trip
alterparam rail_span = 0
alterparam step_scale = 1
reset
tran 0.1n 4u
meas tran rise_time when v(out_reg)=$&switch_level rise=1 from=1u
meas tran fall_time when v(out_reg)=$&switch_level fall=1 from=3u
meas tran ireg_low avg i(vreg) from=0.8u to=1u
meas tran ireg_high avg i(vreg) from=2.8u to=3u
meas tran ibias avg i(vbias) from=0.8u to=1u
meas tran half_before find v(half) at=0.999u
meas tran half_early find v(half) at=1.004u
meas tran half_late find v(half) at=1.9u
meas tran rail_before find v(rail) at=0.999u
let delay_rise_ns = (rise_time - 1.0005e-6) * 1e9
let delay_fall_ns = (fall_time - 3.0005e-6) * 1e9
let delay_ns = delay_rise_ns
if delay_fall_ns > delay_ns
  let delay_ns = delay_fall_ns
end
let idd_low_ua = -ireg_low * 1e6
let idd_high_ua = -ireg_high * 1e6
let idd_ua = idd_low_ua
if idd_high_ua > idd_ua
  let idd_ua = idd_high_ua
end
let bias_ua = -ibias * 1e6
let half_ratio = half_before / rail_before
let half_follow_pct = 100 * (half_early - half_before) / (half_late - half_before)

let offset_mv = tran1.offset_mv

* measure the phase comparator
meas tran cross_time when v(sense)=v(vth_phase) rise=1 from=2.5u
meas tran top_time when v(top)=v(vth_phase) rise=1 from=2.5u
meas tran phase_time when v(out_phase)=$&switch_level rise=1 from=2.5u
meas tran iphase_off avg i(vphase) from=2.2u to=2.5u
let settled = 2.5u + 5n
meas tran iphase_on avg i(vphase) from=$&settled to=$&cross_time
let early_end = cross_time - 1n
meas tran false_high_v max v(out_phase) from=2.5u to=$&early_end
meas tran vth_ratio_v find v(vth_phase) at=2.4u
let ramp_delay_ns = (phase_time - cross_time) * 1e9
let top_delay_ns = (phase_time - top_time) * 1e9
let idd_off_ua = -iphase_off * 1e6
let phase_on_ua = -iphase_on * 1e6
let vth_ratio = vth_ratio_v / input_level

* measure the power-up
meas tran powerup_time when v(out_powerup)=$&switch_level rise=1 from=3.5u
let powerup_ns = (powerup_time - 3.5001e-6) * 1e9

print offset_mv delay_rise_ns delay_fall_ns delay_ns ramp_delay_ns top_delay_ns powerup_ns false_high_v
print idd_low_ua idd_high_ua idd_ua idd_off_ua phase_on_ua bias_ua
print half_ratio half_follow_pct vth_ratio
.endc
.end
