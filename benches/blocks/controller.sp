* Controller sequence and timing
.include ../../ip/level_shifter.sp
.include ../../ip/controller.sp

* supplies
VDD vdd 0 {vdd}
VIN vin 0 {vin}

* enable from the VIN domain
* EN drops for 1 us at 9.02 us, after the other figures' windows, so the restart from a
* charged power-on node is timed as well.
.param t_drop = 9.02u
.param t_return = {t_drop + 1u}
.csparam t_drop = {t_drop}
.csparam t_return = {t_return}
VEN ensrc 0 PWL(0 0 100n 0 101n {vin} {t_drop} {vin} {t_drop + 1n} 0 {t_return} 0 {t_return + 1n} {vin})
REN ensrc en 1k

* phase comparator stand-in: DONE follows PEN by 30 ns
* DONE is cut from 5 us to 6 us to force the time-out.
EPEN pencopy 0 pen 0 1
TDLY pencopy 0 pendly 0 z0=1k td=30n
RDLY pendly 0 1k
VDEN doneen 0 PWL(0 1 5u 1 5.001u 0 6u 0 6.001u 1)
BDONE donesrc 0 V={vdd}*(v(pendly) > {vdd}/2 ? 1 : 0)*(v(pen) > {vdd}/2 ? 1 : 0)*v(doneen)
RDONE donesrc done 1k
CDONE done 0 0.5p

* regulation request: high, then low from 6 us to 7 us, then 20 ns pulses at 10 MHz
VREGA rega 0 PWL(0 1 6u 1 6.001u 0)
VREGB regb 0 PULSE(0 1 7u 1n 1n 20n 100n)
BREG regsrc 0 V={vdd}*min(v(rega) + v(regb), 1)
RREG regsrc reg 1k
CREG reg 0 0.5p

XDUT vin vdd en reg done p1 p3 sh cha chb pen run 0 controller

* power-stage buffer inputs and the start-up switch gate
CP1 p1 0 50f
CP3 p3 0 50f
CSH sh 0 50f
CCHA cha 0 50f
CCHB chb 0 50f
CPEN pen 0 50f
CRUN run 0 100f

* rshunt of 1 TOhm only helps the models past "timestep too small"
.options method=gear reltol=1e-4 rshunt=1e12
.csparam supply = {vdd}
.tran 0.2n 10.32u

.control
set num_threads=1
save v(p1) v(p3) v(sh) v(pen) v(run) v(en) v(cha) v(chb) i(vdd) v(vdd) v(xdut.pgx) v(xdut.por)

* power-good trips from DC sweeps of VDD
* A trip is where pgx crosses VDD/2. Falling, it stops the pump (pg_trip_v), and
* rising, it lets the power-on delay start. The sweeps run ahead of the transient,
* the falling one from the corner's supply, because at ss_cold an operating point
* at other supplies fails and ngspice then crashes. The rising one starts at 0.1 V,
* where every device is off and pgx follows VDD.
dc VDD $&supply 0 -1m
let pg_margin = v(xdut.pgx) - 0.5 * v(vdd)
let pg_trip_v = -1
meas dc pg_trip_v when pg_margin=0 cross=1
set pg_fall = "$&pg_trip_v"

dc VDD 0.1 $&supply 1m
let pg_margin = v(xdut.pgx) - 0.5 * v(vdd)
let pg_trip_rise_v = -1
meas dc pg_trip_rise_v when pg_margin=0 cross=1

* Check both trips
* Each sweep has its own plot, so the falling trip is carried over as a variable.
* The hysteresis can only raise the rising trip, so one below the falling trip by
* more than a sweep step is an error too.
let pg_fall = $pg_fall
if pg_fall <= 0 or pg_trip_rise_v <= 0 or pg_trip_rise_v < pg_fall - 1m
  echo "controller: error, a power-good trip was not found or lies below the falling one"
  quit 1
end

run
let vh = supply / 2

* release
meas tran t_en when v(en)=vh rise=1
meas tran t_run when v(run)=vh rise=1
let release_us = (t_run - t_en)*1e6
if t_run < t_en
  echo "release failed"
  let release_us = -1
end

* hold-off and sharing in the first window
meas tran t_p1r when v(p1)=vh rise=1 td=4u
meas tran t_p1f when v(p1)=vh fall=1 td=t_p1r
meas tran t_shr when v(sh)=vh rise=1 td=t_p1f
meas tran t_shf when v(sh)=vh fall=1 td=t_shr
let holdoff_ns = (t_p1f - t_p1r)*1e9
let sharing_ns = (t_shf - t_shr)*1e9

* time-out with DONE cut
meas tran t_pnr when v(pen)=vh rise=1 td=5.2u
meas tran t_pnf when v(pen)=vh fall=1 td=t_pnr
let timeout_ns = (t_pnf - t_pnr)*1e9

* count edges while REG is low
meas tran p1_before find v(p1) at=6.2u
meas tran p3_before find v(p3) at=6.2u
meas tran p1_after find v(p1) at=6.99u
meas tran p3_after find v(p3) at=6.99u
meas tran sh_low max v(sh) from=6.2u to=6.99u
let wait_held = 1
if abs(p1_after - p1_before) > vh
  let wait_held = 0
end
if abs(p3_after - p3_before) > vh
  let wait_held = 0
end
if sh_low > vh
  let wait_held = 0
end

* break-before-make gaps and order from release to the EN drop
* Last edges bound the loop, so every measure inside it finds its edge.
let t_enf = -1
meas tran t_enf when v(en)=vh fall=1
if t_enf < t_run
  echo "controller: error, the EN drop was not found"
  quit 1
end
meas tran l_shf when v(sh)=vh fall=last
meas tran l_shr when v(sh)=vh rise=last
meas tran l_p1r when v(p1)=vh rise=last
meas tran l_p1f when v(p1)=vh fall=last
meas tran l_p3r when v(p3)=vh rise=last
meas tran l_p3f when v(p3)=vh fall=last
let gap_ns = 1e3
let order_errors = 0
let transitions = 0
let start = t_run
let previous_half = 0
let k = 0
while k < 150
  let k = k + 1
  if start >= l_shf
    break
  end
  meas tran tf when v(sh)=vh fall=1 td=$&start
  if tf >= l_p1r
    break
  end
  if tf >= l_p3r
    break
  end
  meas tran tr1 when v(p1)=vh rise=1 td=$&tf
  meas tran tr3 when v(p3)=vh rise=1 td=$&tf
  let next = tr1
  let last_fall = l_p1f
  let half = 1
  if tr3 < tr1
    let next = tr3
    let last_fall = l_p3f
    let half = 3
  end
  if half = previous_half
    let order_errors = order_errors + 1
  end
  let previous_half = half
  if next >= last_fall
    break
  end
  if next >= l_shr
    break
  end
  if next >= t_enf
    break
  end
  let gap = (next - tf)*1e9
  if gap < gap_ns
    let gap_ns = gap
  end
  if next = tr1
    meas tran pf when v(p1)=vh fall=1 td=$&next
  else
    meas tran pf when v(p3)=vh fall=1 td=$&next
  end
  if pf >= t_enf
    break
  end
  meas tran tsr when v(sh)=vh rise=1 td=$&next
  if tsr < pf
    let order_errors = order_errors + 1
  end
  let gap = (tsr - pf)*1e9
  if gap < gap_ns
    let gap_ns = gap
  end
  let transitions = transitions + 2
  let start = pf
end

* supply current at 10 MHz half cycles
meas tran idd_avg avg i(vdd) from=7.2u to=9u
let idd_ua = -idd_avg*1e6

* stop and restart across the EN drop
* The pump must stop with the latches in reset, sharing on, until EN returns, and
* restart without the power-on delay, since VDD stays up.
let t_runf = -1
let t_enr = -1
let t_runr = -1
let t_resume = -1
meas tran t_runf when v(run)=vh fall=1 td=$&t_enf
meas tran t_enr when v(en)=vh rise=1 td=$&t_enf
if t_runf < t_enf or t_enr < t_runf
  echo "controller: error, RUN did not fall with EN"
  quit 1
end
meas tran t_runr when v(run)=vh rise=1 td=$&t_enr
let t_held = t_runf + 50n
let drop_p1 = 2
let drop_p3 = 2
let drop_sh = -1
let por_drop_v = -1
meas tran drop_p1 max v(p1) from=$&t_held to=$&t_enr
meas tran drop_p3 max v(p3) from=$&t_held to=$&t_enr
meas tran drop_sh min v(sh) from=$&t_held to=$&t_enr
meas tran por_drop_v find v(xdut.por) at=$&t_enr
let drop_reset = 1
if drop_p1 > vh or drop_p3 > vh or drop_sh < vh
  let drop_reset = 0
end
let stop_ns = (t_runf - t_enf)*1e9
let restart_ns = -1
let t_p1_back = 1
let t_p3_back = 1
if t_runr > t_enr
  meas tran t_p1_back when v(p1)=vh rise=1 td=$&t_runr
  meas tran t_p3_back when v(p3)=vh rise=1 td=$&t_runr
  let t_resume = t_p1_back
  if t_p3_back < t_resume
    let t_resume = t_p3_back
  end
end
if t_resume > t_runr and t_resume < 1 and t_runr > t_enr
  let restart_ns = (t_runr - t_enr)*1e9
end

echo "release_us = $&release_us"
echo "holdoff_ns = $&holdoff_ns"
echo "sharing_ns = $&sharing_ns"
echo "timeout_ns = $&timeout_ns"
echo "gap_ns = $&gap_ns"
echo "transitions = $&transitions"
echo "order_errors = $&order_errors"
echo "wait_held = $&wait_held"
echo "idd_ua = $&idd_ua"
echo "stop_ns = $&stop_ns"
echo "drop_reset = $&drop_reset"
echo "por_drop_v = $&por_drop_v"
echo "restart_ns = $&restart_ns"
.endc
.end
