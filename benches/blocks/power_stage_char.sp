* Power stage characterisation

.include ../../ip/power_stage.sp
.include ../../ip/power_stage_wells.sp

* Supplies
* VDD is held by the source. VIN comes through 2 ohm with 1 nF of bench
* decoupling, and each stage's pins are fed through its own 0 V current sensors.
Vdd vdd 0 {vdd}
Vin vsrc 0 {vin}
Rin vsrc vin 2
Cin vin 0 1n
Ren vin en 1k

* Phase sources
* A 200 ns cycle as the doubler runs it: P1 (A's bottom down, B's up and
* delivering), SH, P3, SH, with 1 ns edges through 100 ohm. A charges during P1
* and B during P3. SH1 shares once a cycle, for the stage that counts its gate energy.
Vp1 p1s 0 pulse(0 {vdd} 1n 1n 1n 86n 200n)
Vp3 p3s 0 pulse(0 {vdd} 101n 1n 1n 86n 200n)
Vsh shs 0 pulse(0 {vdd} 90n 1n 1n 8n 100n)
Vsh1 sh1s 0 pulse(0 {vdd} 90n 1n 1n 8n 200n)
Vcha chas 0 pulse(0 {vdd} 4n 1n 1n 76n 200n)
Vchb chbs 0 pulse(0 {vdd} 104n 1n 1n 76n 200n)
Vlow lows 0 0
Vhigh highs 0 {vdd}
Rp1 p1s p1 100
Rp3 p3s p3 100
Rsh shs sh 100
Rsh1 sh1s sh1 100
Rcha chas cha 100
Rchb chbs chb 100
Rlow lows low 100
Rhigh highs high 100

* Stage that transfers, for the switch resistances
Vi1 vin vin1 0
Vr1 vin vdrv1 0
Vd1 vdd vdd1 0
xrun vin1 vdrv1 vdd1 cha chb p3 p1 p3 p1 p1 p3 sh en sense1 topa1 topb1 0 power_stage
xw1 topa1 topb1 vdd1 vdrv1 vin1 0 power_stage_wells
Cs1 sense1 0 5f

* Stage with floating top plates and sharing held off, for the bottom-plate
* charge and the bottom drivers' gate energy
Vi2 vin vin2 0
Vr2 vin vdrv2 0
Vd2 vdd vdd2 0
xbottom vin2 vdrv2 vdd2 low low low low p3 p1 p1 p3 low en sense2 topa2 topb2 0 power_stage
xw2 topa2 topb2 vdd2 vdrv2 vin2 0 power_stage_wells
Cs2 sense2 0 5f

* Stage whose A half charges and B half delivers, for the charge switch's
* bootstrap and the delivery switch's gate, once a cycle each. A's bottom plate is
* held down and B's held up at VDRV, so neither floats above VIN, where its pull-up,
* held off from VIN, would conduct.
Vi3 vin vin3 0
Vr3 vin vdrv3 0
Vd3 vdd vdd3 0
xgates vin3 vdrv3 vdd3 cha low low p1 low high high low low en sense3 topa3 topb3 0 power_stage
xw3 topa3 topb3 vdd3 vdrv3 vin3 0 power_stage_wells
Cs3 sense3 0 5f

* Stage that only shares, once a cycle, for the sharing switch's gate, with
* both bottom plates held down
Vi4 vin vin4 0
Vr4 vin vdrv4 0
Vd4 vdd vdd4 0
xshare vin4 vdrv4 vdd4 low low low low low low high high sh1 en sense4 topa4 topb4 0 power_stage
xw4 topa4 topb4 vdd4 vdrv4 vin4 0 power_stage_wells
Cs4 sense4 0 5f

* Start values for the plates that float at the operating point
* Without them the operating point can fail when only the netlist's order changes.
* A floating top plate that is lifted must stay below VDD, where the delivery
* switch, held off, does not leak, and one left idle starts at VIN, so that the
* VH rail is defined.
.ic v(topa1)={vin} v(topb1)={vin} v(xrun.bota)=0 v(xrun.botb)=0
.ic v(topa2)=0 v(topb2)=0 v(xbottom.bota)=0 v(xbottom.botb)=0
.ic v(topa3)={vin} v(topb3)={vdd} v(xgates.bota)=0 v(xgates.botb)={vin}
.ic v(topa4)={vin} v(topb4)={vin} v(xshare.bota)=0 v(xshare.botb)=0

.options method=gear reltol=1e-4
.control
set num_threads=1
save vin vdd topa1 i(vi1) i(vd1) i(vi2) i(vr2) i(vd2) i(vd3) i(vd4)
tran 0.1n 600n 0 0.2n

* Switch resistances in the last cycle
* Each is read over 8 ns from 1 ns after its current first reaches half of its
* peak, so the window starts once the switch's gate is fully driven.
echo "power_stage_char: switch resistances from the last cycle"
let dropsc = v(vin) - v(topa1)
let dropsd = v(topa1) - v(vdd)
let delivered = -i(vd1)
let peaksc = 0
let peaksd = 0
meas tran peaksc max i(vi1) from=404n to=480n
meas tran peaksd max delivered from=501n to=580n
if peaksc <= 0 or peaksd <= 0
  echo "power_stage_char: error, a switch carried no current"
  quit 1
end
let halfsc = peaksc / 2
let halfsd = peaksd / 2
let onsc = 0
let onsd = 0
meas tran onsc when i(vi1)=$&halfsc rise=1 from=404n to=480n
meas tran onsd when delivered=$&halfsd rise=1 from=501n to=580n
let startsc = onsc + 1n
let endsc = onsc + 9n
let startsd = onsd + 1n
let endsd = onsd + 9n
let vsc = 0
let isc = 0
let vsd = 0
let isd = 0
meas tran vsc integ dropsc from=$&startsc to=$&endsc
meas tran isc integ i(vi1) from=$&startsc to=$&endsc
meas tran vsd integ dropsd from=$&startsd to=$&endsd
meas tran isd integ delivered from=$&startsd to=$&endsd
if onsc <= 404n or onsd <= 501n or vsc <= 0 or isc <= 0 or vsd <= 0 or isd <= 0
  echo "power_stage_char: error, a switch measure failed or read no current"
  quit 1
end
let r_sc_ohm = vsc / isc
let r_sd_ohm = vsd / isd
let t_sc_ns = (onsc - 404n) * 1e9
let t_sd_ns = (onsd - 501n) * 1e9

* Charge and energy over the last two cycles
echo "power_stage_char: charge and energy over the last two cycles"
let vinv = 0
let vddv = 0
let qbottom = 0
let qvdd2 = 0
let qvin2 = 0
let qvdd3 = 0
let qvdd4 = 0
meas tran vinv avg v(vin) from=200n to=600n
meas tran vddv avg v(vdd) from=200n to=600n
meas tran qbottom integ i(vr2) from=200n to=600n
meas tran qvdd2 integ i(vd2) from=200n to=600n
meas tran qvin2 integ i(vi2) from=200n to=600n
meas tran qvdd3 integ i(vd3) from=200n to=600n
meas tran qvdd4 integ i(vd4) from=200n to=600n
if vinv <= 0 or vddv <= 0 or qbottom <= 0 or qvdd2 <= 0 or qvdd3 <= 0 or qvdd4 <= 0 or qvin2 <= 0
  echo "power_stage_char: error, a charge measure failed or read no charge"
  quit 1
end

* Four lifts of the bottom plates and the gate charge of four transfers, two
* transfers' worth of charge and delivery gates, and two sharing gates.
* Leakage is left in, a fraction of a percent at ff_hot.
let q_bottom_pc = qbottom / 4 * 1e12
let c_bottom_pf = q_bottom_pc / vinv
let e_gate_vin_pj = qvin2 * vinv / 4 * 1e12
let e_gate_vdd_pj = (qvdd2 / 4 + qvdd3 / 2 + qvdd4 / 2) * vddv * 1e12
let gate_energy_pj = e_gate_vdd_pj + e_gate_vin_pj
print r_sc_ohm r_sd_ohm t_sc_ns t_sd_ns q_bottom_pc c_bottom_pf e_gate_vdd_pj e_gate_vin_pj gate_energy_pj
.endc
.end
