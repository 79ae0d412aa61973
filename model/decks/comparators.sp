* Comparator parameters of the doubler model
.include header.spice
.include cells.spice

* supplies at the regulated VDD
vbias vdd_bias 0 1.2
vreg vdd_reg 0 1.2
vphase vdd_phase 0 1.2
vlogic vdd_logic 0 1.2
vin vin 0 {vin}

* bias both comparators from one cell
xbias nbias vdd_bias 0 bias
cw_nbias nbias 0 10f

* step the divided supply across the trip point
* The control block moves vbase to the trip point that a DC sweep finds, so that HALF
* steps 4 mV past it each way, down at 1 us and up at 2 us.
.param rail_step = 8m
vbase rail_base 0 1.2
vstep rail rail_base pwl(0 {rail_step} 1u {rail_step} 1.001u {-rail_step} 2u {-rail_step} 2.001u {rail_step})
xdivd rail half 0 vdd_divider
cw_half half 0 5f
vref vref_source 0 0.6
rref vref_source vref 10k
xcreg vref half reg vdd_reg nbias vdd_reg 0 comparator

* ramp the top plate through VTH
* PEN rises at 0.3 us and the top plate crosses 0.9 VIN 25 ns later at 13 mV/ns, then
* stops 50 mV above it. The second PEN pulse at 0.7 us finds SENSE already above VTH,
* so its DONE gives the power-up time.
.param t_pen = 0.3u
.param t_lead = 25n
.param slope = 13meg
.param t_powerup = 0.7u
.param top_start = {0.9 * vin - slope * t_lead}
.param top_stop = {0.9 * vin + 0.05}
vtop top 0 pwl(0 {top_start} {t_pen} {top_start} {t_pen + (top_stop - top_start) / slope} {top_stop})
vpen pen_source 0 pwl(0 0 {t_pen} 0 {t_pen + 0.2n} 1.2 {t_pen + 200n} 1.2 {t_pen + 200.2n} 0
+ {t_powerup} 0 {t_powerup + 0.2n} 1.2 {t_powerup + 200n} 1.2 {t_powerup + 200.2n} 0)
rpen pen_source pen 1k
cw_pen pen 0 5f
xdivi vin vth vin 0 vin_divider
cw_vth vth 0 5f

* copy the sense path of the power stage
* SENSE carries the charging half's switch, the other half's switch and the clamp, both
* off, and about 20 fF of extracted wiring.
vboot boot 0 {1.85 * 1.2}
xsense top boot sense 0 sg13_hv_nmos w=1u l=0.45u ng=1
xother vdd_logic 0 sense 0 sg13_hv_nmos w=1u l=0.45u ng=1
xclamp sense 0 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
cw_sense sense 0 20f
xcph sense vth done pen nbias vdd_phase 0 comparator current=4 pair_width=2u pair_length=0.5u load_length=0.3u

* load the outputs with the controller's input gates
xload_done_p doneb done vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.13u ng=1
xload_done_n doneb done 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
cw_done done 0 5f
xload_reg_p gobb reg vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.13u ng=1
xload_reg_n gobb reg 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
cw_reg reg 0 5f

.control
set num_threads=1
set numdgt=5

* find the regulation trip point
* The sweep holds vstep at its first value, so the rail trips at vbase plus rail_step.
dc vbase 1.17 1.23 0.1m
let rail_trip = -1
let half_trip = -1
let vref_trip = -1
meas dc rail_trip find v(rail) when v(reg)=0.6 cross=1
meas dc half_trip find v(half) when v(reg)=0.6 cross=1
meas dc vref_trip find v(vref) when v(reg)=0.6 cross=1
if rail_trip < 1.1 or half_trip < 0.55 or vref_trip < 0.55
  echo "comparators: error, the regulation comparator did not trip in the supply sweep"
  quit 1
end
let offset = (half_trip - vref_trip) * 1e3
set offset = "$&offset"
set half_trip = "$&half_trip"
alter vbase = rail_trip

* run the enables and steps
save v(reg) v(half) v(vref) v(done) v(pen) v(top) v(vth) i(vreg) i(vphase)
tran 0.2n 3u
rusage traniter tranpoints tranrejected trantime
let level = 0.6
let failed = 0
let v_reg_offset_mv = $offset

* phase comparator delay
let t_top = -1
let t_done = -1
meas tran t_top when v(top)=v(vth) rise=1 from=0.3u
meas tran t_done when v(done)=level rise=1 from=0.3u
if t_top < 0.3u or t_done < t_top
  echo "comparators: error, no phase decision after the top plate crossed VTH"
  let failed = 1
end
let t_phase_ns = (t_done - t_top) * 1e9

* phase comparator current before its decision
let i_on = 1
let t_on = 0.3u + 5n
meas tran i_on avg i(vphase) from=$&t_on to=$&t_top
if i_on > 0
  echo "comparators: error, the enabled phase comparator current was not measured"
  let failed = 1
end
let i_phase_ua = -i_on * 1e6
let i_off = 1
meas tran i_off avg i(vphase) from=0.2u to=0.3u
if i_off > 0
  echo "comparators: error, the disabled phase comparator current was not measured"
  let failed = 1
end
let i_phase_off_ua = -i_off * 1e6

* phase comparator power-up
let t_pen_up = -1
let t_done_up = -1
meas tran t_pen_up when v(pen)=level rise=2
meas tran t_done_up when v(done)=level rise=2
if t_pen_up < 0.7u or t_done_up < t_pen_up
  echo "comparators: error, no phase decision after the second enable"
  let failed = 1
end
let t_phase_powerup_ns = (t_done_up - t_pen_up) * 1e9

* regulation comparator delays
let t_half_fall = -1
let t_reg_up = -1
let t_half_rise = -1
let t_reg_down = -1
meas tran t_half_fall when v(half)=$half_trip fall=1 from=0.9u
meas tran t_reg_up when v(reg)=level rise=1 from=0.9u
meas tran t_half_rise when v(half)=$half_trip rise=1 from=1.9u
meas tran t_reg_down when v(reg)=level fall=1 from=1.9u
if t_half_fall < 0.99u or t_reg_up < t_half_fall
  echo "comparators: error, REG did not rise after VDD/2 fell below VREF"
  let failed = 1
end
if t_half_rise < 1.99u or t_reg_down < t_half_rise
  echo "comparators: error, REG did not fall after VDD/2 rose above VREF"
  let failed = 1
end
let t_reg_rise_ns = (t_reg_up - t_half_fall) * 1e9
let t_reg_fall_ns = (t_reg_down - t_half_rise) * 1e9

* regulation comparator current in both output states
let i_low = 1
let i_high = 1
meas tran i_low avg i(vreg) from=0.8u to=1u
meas tran i_high avg i(vreg) from=1.8u to=2u
if i_low > 0 or i_high > 0
  echo "comparators: error, the regulation comparator current was not measured"
  let failed = 1
end
let i_reg_ua = -(i_low + i_high) / 2 * 1e6

if failed > 0
  quit 1
end
print t_phase_ns t_phase_powerup_ns i_phase_ua i_phase_off_ua
print t_reg_rise_ns t_reg_fall_ns i_reg_ua v_reg_offset_mv
.endc
.end
