* Controller parameters of the doubler model
.include header.spice
.include cells.spice
.include ip/controller.sp

* supplies
vdd vdd 0 1.2
vin vin 0 {vin}
vlogic vdd_logic 0 1.2

* enable from the VIN domain
ven en_source 0 pwl(0 0 10n 0 11n {vin})
ren en_source en 1k

* start the power-on node charged
* A short EN drop leaves this node charged, so the latches leave reset a few ns after EN
* instead of after the power-on delay of 0.6 to 1 us that a discharged node takes.
.ic v(xctl.por)=1.2

* count the transfers
* Each flag is set by the half that follows the previous flag's half, so the chain counts
* transfers from the first S1 entry: flag1 in S1, flag2 in the next S3, up to flag7.
bflag1 0 flag1 i={(v(p1) > 0.6 ? 1m : 0) * (1.2 - v(flag1))}
bflag2 0 flag2 i={(v(p3) > 0.6 && v(flag1) > 0.6 ? 1m : 0) * (1.2 - v(flag2))}
bflag3 0 flag3 i={(v(p1) > 0.6 && v(flag2) > 0.6 ? 1m : 0) * (1.2 - v(flag3))}
bflag4 0 flag4 i={(v(p3) > 0.6 && v(flag3) > 0.6 ? 1m : 0) * (1.2 - v(flag4))}
bflag5 0 flag5 i={(v(p1) > 0.6 && v(flag4) > 0.6 ? 1m : 0) * (1.2 - v(flag5))}
bflag6 0 flag6 i={(v(p3) > 0.6 && v(flag5) > 0.6 ? 1m : 0) * (1.2 - v(flag6))}
bflag7 0 flag7 i={(v(p1) > 0.6 && v(flag6) > 0.6 ? 1m : 0) * (1.2 - v(flag7))}
cflag1 flag1 0 1p
cflag2 flag2 0 1p
cflag3 flag3 0 1p
cflag4 flag4 0 1p
cflag5 flag5 0 1p
cflag6 flag6 0 1p
cflag7 flag7 0 1p
rflag1 flag1 0 1g
rflag2 flag2 0 1g
rflag3 flag3 0 1g
rflag4 flag4 0 1g
rflag5 flag5 0 1g
rflag6 flag6 0 1g
rflag7 flag7 0 1g

* time the wait in the fourth S3
bwait 0 wait i={v(flag6) > 0.6 ? 6u : 0}
cwait wait 0 1p
rwait wait 0 1g

* make DONE 25 ns after PEN, except in the third S1
* The timer ramps while PEN is high and empties at once when it falls, so DONE never
* carries a delayed copy of the previous PEN into the next charge.
btimer 0 timer i={v(pen) > 0.6 ? 48u : -10m * v(timer)}
ctimer timer 0 1p
rtimer timer 0 1g
bdone done_second_source 0 v={v(timer) > 1.2 && v(pen) > 0.6 && !(v(flag5) > 0.6 && v(flag6) < 0.6) ? 0 : 1.2}
rdone_second done_second_source done_second 2k
cdone_second done_second 0 100f
xdone_p done done_second vdd_logic vdd_logic sg13_lv_pmos w=1.5u l=0.13u ng=1
xdone_n done done_second 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
cw_done done 0 5f

* hold REG low through the wait and again from the fifth S1
* REG comes from a copy of the regulation comparator's output stage.
breg reg_second_source 0 v={(v(flag6) > 0.6 && v(wait) < 1.2) || v(flag7) > 0.6 ? 1.2 : 0}
rreg_second reg_second_source reg_second 2k
creg_second reg_second 0 100f
xreg_p reg reg_second vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1
xreg_n reg reg_second 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
cw_reg reg 0 5f

xctl vin vdd en reg done p1 p3 sh cha chb pen run 0 controller

* load the outputs like the power stage, comparators and start-up
* The phase and sharing loads are the charge that the extracted stage draws on each edge
* at tt, plus the body's route estimates to the stage (34.5, 33, 15, 15 and 5.3 fF).
cp1 p1 0 112.5f
cp3 p3 0 101f
cch_a cha 0 52f
cch_b chb 0 50f
csh sh 0 34.3f
cpen pen 0 15f
crun run 0 8f

.control
set num_threads=1
save p1 p3 cha chb pen done reg i(vdd) i(vin)
tran 0.5n 1.6u
rusage traniter tranpoints tranrejected trantime

* find the edges
* Transfers run S3 (the first after reset), then S1, S3, S1 and S3 at the steady rate,
* S1 with DONE cut, S3 waiting for REG, and S1 waiting to the end of the run.
let level = 0.6
foreach edge p1_rise_1 p1_rise_2 p1_rise_3 p1_rise_4 p3_rise_2 p3_rise_3 p3_rise_4 p1_fall_1 p1_fall_2 p3_fall_2 p3_fall_3 p3_fall_4 cha_rise_1 cha_rise_2 cha_rise_3 chb_rise_2 chb_rise_3 cha_fall_1 cha_fall_2 cha_fall_3 cha_fall_4 chb_fall_2 chb_fall_3 chb_fall_4 pen_rise_2 pen_rise_3 pen_rise_4 pen_rise_5 done_rise_2 done_rise_3 done_rise_4 done_rise_5 reg_fall_1 reg_rise_1
  let $edge = -1
end
foreach count 1 2 3 4
  meas tran p1_rise_$count when v(p1)=level rise=$count
end
foreach count 2 3 4
  meas tran p3_rise_$count when v(p3)=level rise=$count
  meas tran p3_fall_$count when v(p3)=level fall=$count
  meas tran chb_fall_$count when v(chb)=level fall=$count
end
foreach count 1 2
  meas tran p1_fall_$count when v(p1)=level fall=$count
end
foreach count 1 2 3
  meas tran cha_rise_$count when v(cha)=level rise=$count
end
foreach count 1 2 3 4
  meas tran cha_fall_$count when v(cha)=level fall=$count
end
foreach count 2 3
  meas tran chb_rise_$count when v(chb)=level rise=$count
end
foreach count 2 3 4 5
  meas tran pen_rise_$count when v(pen)=level rise=$count
  meas tran done_rise_$count when v(done)=level rise=$count
end
meas tran reg_fall_1 when v(reg)=level fall=1
meas tran reg_rise_1 when v(reg)=level rise=1

* refuse a missing edge or a transfer out of order
let failed = 0
foreach edge p1_rise_1 p1_rise_2 p1_rise_3 p1_rise_4 p3_rise_2 p3_rise_3 p3_rise_4 p1_fall_1 p1_fall_2 p3_fall_2 p3_fall_3 p3_fall_4 cha_rise_1 cha_rise_2 cha_rise_3 chb_rise_2 chb_rise_3 cha_fall_1 cha_fall_2 cha_fall_3 cha_fall_4 chb_fall_2 chb_fall_3 chb_fall_4 pen_rise_2 pen_rise_3 pen_rise_4 pen_rise_5 done_rise_2 done_rise_3 done_rise_4 done_rise_5 reg_fall_1 reg_rise_1
  if $edge < 0
    echo "controller: error, edge $edge was not found"
    let failed = 1
  end
end
if failed > 0
  quit 1
end
if p1_rise_1 > p3_rise_2 or p3_rise_2 > p1_rise_2 or p1_rise_2 > p3_rise_3 or p3_rise_3 > p1_rise_3 or p1_rise_3 > p3_rise_4 or p3_rise_4 > p1_rise_4
  echo "controller: error, the halves did not alternate"
  quit 1
end

* steady transfers
let t_entry_ns = (cha_rise_1 - p1_rise_1 + chb_rise_2 - p3_rise_2 + cha_rise_2 - p1_rise_2 + chb_rise_3 - p3_rise_3) / 4 * 1e9
let t_entry_pen_ns = (pen_rise_2 - p1_rise_1 + pen_rise_3 - p3_rise_2 + pen_rise_4 - p1_rise_2 + pen_rise_5 - p3_rise_3) / 4 * 1e9
let t_share_ns = (p3_rise_2 - p1_fall_1 + p1_rise_2 - p3_fall_2 + p3_rise_3 - p1_fall_2 + p1_rise_3 - p3_fall_3) / 4 * 1e9
let t_state_ns = (p1_fall_1 - p1_rise_1 + p3_fall_2 - p3_rise_2 + p1_fall_2 - p1_rise_2 + p3_fall_3 - p3_rise_3) / 4 * 1e9
let t_done_ns = (cha_fall_1 - done_rise_2 + chb_fall_2 - done_rise_3 + cha_fall_2 - done_rise_4 + chb_fall_3 - done_rise_5) / 4 * 1e9
let done_first = done_rise_2 - p1_rise_1
let done_first = done_first - (done_first - (done_rise_3 - p3_rise_2)) * (done_rise_3 - p3_rise_2 lt done_first)
let done_first = done_first - (done_first - (done_rise_4 - p1_rise_2)) * (done_rise_4 - p1_rise_2 lt done_first)
let done_first = done_first - (done_first - (done_rise_5 - p3_rise_3)) * (done_rise_5 - p3_rise_3 lt done_first)
let end_last = cha_fall_1 - p1_fall_1
let end_last = end_last - (end_last - (chb_fall_2 - p3_fall_2)) * (chb_fall_2 - p3_fall_2 gt end_last)
let end_last = end_last - (end_last - (cha_fall_2 - p1_fall_2)) * (cha_fall_2 - p1_fall_2 gt end_last)
let end_last = end_last - (end_last - (chb_fall_3 - p3_fall_3)) * (chb_fall_3 - p3_fall_3 gt end_last)

* check that the hold-off ended each steady state
let reg_low = 0
meas tran reg_low min v(reg) from=$&p1_rise_1 to=$&p1_rise_3
if reg_low < 1.1 or done_first < 5n or end_last > -5n
  echo "controller: error, REG fell, DONE came early or the charge outlasted the hold-off in the steady transfers"
  quit 1
end

* time-out with DONE cut
let done_high = 2
meas tran done_high max v(done) from=$&p1_rise_3 to=$&cha_fall_3
if done_high > level
  echo "controller: error, DONE rose in the time-out charge"
  quit 1
end
let t_timeout_ns = (cha_fall_3 - cha_rise_3) * 1e9

* exit on REG
let t_exit_ns = (p3_fall_4 - reg_rise_1) * 1e9
let t_holdoff_ns = t_state_ns - t_exit_ns
let settled = p3_rise_4 + (t_holdoff_ns + 20) * 1e-9
if reg_fall_1 < p3_rise_4 or reg_rise_1 < settled or chb_fall_4 > reg_rise_1 or p3_fall_4 < reg_rise_1
  echo "controller: error, REG did not end the waiting S3"
  quit 1
end

* idle in S1 at the end of the run
* The hold-off node creeps to VDD for a few hundred ns, so the window starts at least 400 ns
* after the last S1 entry and its halves must agree within 1%.
let t_end = 1.6u
let idle_start = t_end - 200n
let idle_middle = t_end - 100n
let p1_idle = 0
let cha_idle = 2
let idle_first = 1
let idle_second = 1
let vin_idle = 1
meas tran p1_idle min v(p1) from=$&idle_start to=$&t_end
meas tran cha_idle max v(cha) from=$&idle_start to=$&t_end
meas tran idle_first avg i(vdd) from=$&idle_start to=$&idle_middle
meas tran idle_second avg i(vdd) from=$&idle_middle to=$&t_end
meas tran vin_idle avg i(vin) from=$&idle_start to=$&t_end
if p1_rise_4 + 400n > idle_start or p1_idle < 1.1 or cha_idle > level or cha_fall_4 > idle_start
  echo "controller: error, the controller was not waiting in S1 for the idle window"
  quit 1
end
if idle_first > 0 or idle_second > 0 or vin_idle > 0 or abs(idle_first - idle_second) > 0.01 * abs(idle_second)
  echo "controller: error, the idle current was not measured or had not settled"
  quit 1
end
let i_ctl_idle_ua = -(idle_first + idle_second) / 2 * 1e6
let i_ctl_vin_ua = -vin_idle * 1e6

* energy of four steady transfers above the idle current
let charge = 1
meas tran charge integ i(vdd) from=$&p1_rise_1 to=$&p1_rise_3
if charge > 0
  echo "controller: error, the supply charge was not measured"
  quit 1
end
let e_ctl_cycle_pj = (-charge * 1.2 - i_ctl_idle_ua * 1e-6 * 1.2 * (p1_rise_3 - p1_rise_1)) / 4 * 1e12

set numdgt=5
print t_holdoff_ns t_share_ns t_timeout_ns t_done_ns t_exit_ns t_entry_ns t_entry_pen_ns
print i_ctl_idle_ua i_ctl_vin_ua e_ctl_cycle_pj
.endc
.end
