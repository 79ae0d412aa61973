* Supply currents of the doubler model's small blocks
.include header.spice
.include cells.spice

* supplies
* Every block has a supply of its own, raised from zero over 100 ns, so that each
* current is read from a transient that started the block.
.param vreg = 1.2
vbias_supply vdd_bias 0 pwl(0 0 100n {vreg})
vcomp_supply vdd_comp 0 pwl(0 0 100n {vreg})
vdivd_supply vdd_divd 0 pwl(0 0 100n {vreg})
vdivi_supply vin_divi 0 pwl(0 0 100n {vin})
vdec060_supply vin_dec060 0 pwl(0 0 100n 0.6)
vdec080_supply vin_dec080 0 pwl(0 0 100n 0.8)
vdec100_supply vin_dec100 0 pwl(0 0 100n 1.0)
vsuvin_supply vin_su 0 pwl(0 0 100n {vin})
vsuvdd_supply vdd_su 0 pwl(0 0 100n {vreg})

* bias with both comparators' tails on NBIAS
* The regulation comparator sees HALF just above VREF and the phase comparator is
* disabled, as between charges. Their own supply is not read here.
xbias nbias vdd_bias 0 bias
cw_nbias nbias 0 10f
vref vref 0 0.6
vhalf half_in 0 0.62
vsense sense_in 0 0.5
vvth vth_in 0 0.7
xcreg vref half_in reg vdd_comp nbias vdd_comp 0 comparator
xcph sense_in vth_in done 0 nbias vdd_comp 0 comparator current=4 pair_width=2u pair_length=0.5u load_length=0.3u

* dividers
xdivd vdd_divd half 0 vdd_divider
cw_half half 0 5f
xdivi vin_divi vth vin_divi 0 vin_divider
cw_vth vth 0 5f

* VIN decoupling with EN high, at three inputs
xdec060 vin_dec060 vin_dec060 0 decap_vin
xdec080 vin_dec080 vin_dec080 0 decap_vin
xdec100 vin_dec100 vin_dec100 0 decap_vin

* start-up block with EN high and RUN high
xsu vin_su vdd_su vin_su vdd_su 0 startup

.control
set num_threads=1
set numdgt=6
save i(vbias_supply) i(vdivd_supply) i(vdivi_supply) i(vdec060_supply) i(vdec080_supply)
+ i(vdec100_supply) i(vsuvin_supply) i(vsuvdd_supply)
tran 5n 15u

* average each supply over the last microsecond
echo "currents: averaging every supply from 14 us to 15 us"
let sentinel = 12345
let ibias = sentinel
let idivd = sentinel
let idivi = sentinel
let idec060 = sentinel
let idec080 = sentinel
let idec100 = sentinel
let isuvin = sentinel
let isuvdd = sentinel
meas tran ibias avg i(vbias_supply) from=14u to=15u
meas tran idivd avg i(vdivd_supply) from=14u to=15u
meas tran idivi avg i(vdivi_supply) from=14u to=15u
meas tran idec060 avg i(vdec060_supply) from=14u to=15u
meas tran idec080 avg i(vdec080_supply) from=14u to=15u
meas tran idec100 avg i(vdec100_supply) from=14u to=15u
meas tran isuvin avg i(vsuvin_supply) from=14u to=15u
meas tran isuvdd avg i(vsuvdd_supply) from=14u to=15u
if ibias = sentinel or idivd = sentinel or idivi = sentinel or idec060 = sentinel
  echo "currents: error, a supply measure failed"
  quit 1
end
if idec080 = sentinel or idec100 = sentinel or isuvin = sentinel or isuvdd = sentinel
  echo "currents: error, a supply measure failed"
  quit 1
end

* check that each figure has settled
* The same average over the microsecond before may differ by at most 1% or 1 nA.
let early = sentinel
let unsettled = 0
foreach source vbias_supply vdivd_supply vdivi_supply vdec060_supply vdec080_supply vdec100_supply vsuvin_supply vsuvdd_supply
  let early = sentinel
  let late = sentinel
  meas tran early avg i($source) from=13u to=14u
  meas tran late avg i($source) from=14u to=15u
  if early = sentinel or late = sentinel
    echo "currents: error, a settling measure failed on $source"
    quit 1
  end
  if abs(late - early) > 0.01 * abs(late) + 1n
    echo "currents: $source still moves, $&early A before $&late A"
    let unsettled = 1
  end
end
if unsettled = 1
  echo "currents: error, a supply current has not settled"
  quit 1
end

* A source's current flows into its positive node, so a block's draw is its negative.
let i_bias_ua = -ibias * 1e6
let i_vdd_divider_ua = -idivd * 1e6
let i_vin_divider_ua = -idivi * 1e6
let i_decap_060_ua = -idec060 * 1e6
let i_decap_080_ua = -idec080 * 1e6
let i_decap_100_ua = -idec100 * 1e6
let i_startup_vin_ua = -isuvin * 1e6
let i_startup_vdd_ua = -isuvdd * 1e6
print i_bias_ua i_vdd_divider_ua i_vin_divider_ua
print i_decap_060_ua i_decap_080_ua i_decap_100_ua
print i_startup_vin_ua i_startup_vdd_ua
.endc
.end
