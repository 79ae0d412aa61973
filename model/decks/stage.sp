* Power stage parameters of the doubler model
.include header.spice
.include cells.spice
.include ip/power_stage_wells.sp

* supplies
* VDD is held at the regulated 1.2 V. VIN comes through 2 ohm with 1 nF of bench
* decoupling, and the stage's VIN, VDRV and VDD pins each have their own sensor.
.param vreg = 1.2
vdd vdd 0 {vreg}
vsource vin_source 0 {vin}
rsource vin_source vin 2
cdecouple vin 0 1n
ren vin en 1k
vsense_vin vin vin_stage 0
vsense_vdrv vin vdrv 0
vsense_vdd vdd vdd_stage 0

* stage under test
xps vin_stage vdrv vdd_stage cha chb p3 p1 p3 p1 p1 p3 sh en sense topa topb 0 power_stage
xpsw topa topb vdd_stage vdrv vin_stage 0 power_stage_wells
csense sense 0 5f

* phase schedule
* A pinned transfer pair first (S1 from 15 ns, S3 from 73 ns), then a free S1 from
* 131 ns and its S2. The S4 before the pinned S1 holds sharing off, so B's bottom plate
* rises from ground there. Every edge takes 1 ns through 100 ohm.
vp1 p1_source 0 pwl(0 0 15n 0 16n {vreg} 60n {vreg} 61n 0 131n 0 132n {vreg} 176n {vreg} 177n 0)
vp3 p3_source 0 pwl(0 {vreg} 5n {vreg} 6n 0 73n 0 74n {vreg} 118n {vreg} 119n 0)
vsh sh_source 0 pwl(0 0 62n 0 63n {vreg} 71n {vreg} 72n 0 120n 0 121n {vreg} 129n {vreg} 130n 0
+ 178n 0 179n {vreg} 187n {vreg} 188n 0)
rp1 p1_source p1 100
rp3 p3_source p3 100
rsh sh_source sh 100

* charge signals
* In the pinned pair each charge pulse is fixed. In the free S1 CHA falls once A's top
* plate stands 0.9 VIN above its bottom plate, latched on a 1 pF node with a 0.3 ns
* time constant and armed 2 ns after P1. The trigger reads the plates' difference
* because the pull-down's drop lifts TOPA while current flows and lets it fall back
* about 45 mV once the switch opens.
vcha_fixed cha_fixed 0 pwl(0 0 32n 0 33n 1 42n 1 43n 0)
vchb_fixed chb_fixed 0 pwl(0 0 90n 0 91n 1 100n 1 101n 0)
vcha_window cha_window 0 pwl(0 0 131n 0 132n 1 176n 1 177n 0)
vcha_arm cha_arm 0 pwl(0 0 133n 0 133.5n 1)
bdone done 0 i = -3.3m * (1 - v(done)) * (v(cha_arm) * 0.5 * (1 + tanh((v(topa) - v(xps.bota) - 0.9 * v(vin)) / 5m))
+ + 0.5 * (1 + tanh((v(done) - 0.5) / 50m)))
cdone done 0 1p
rdone done 0 1g
bcha cha_source 0 v = {vreg} * (v(cha_fixed) + v(cha_window) * (1 - v(done)))
bchb chb_source 0 v = {vreg} * v(chb_fixed)
rcha cha_source cha 100
rchb chb_source chb 100

* top-plate pins
* Until 126 ns each top plate is held at its bottom plate plus a set voltage through
* 100 S, so the flying capacitors carry no charge and the switches none: VIN across a
* charging half, VDD - VIN across a delivering half. The set voltage moves only while
* the half's bottom plate is pulled down and its switches are open, and over 10 ns,
* since the flying capacitor's charge then goes through the pull-down. At release A
* holds VDD - VIN and B 0.9 VIN, as after a delivery and a charge.
vpin_gain pin_gain 0 pwl(0 100 124n 100 126n 0)
vka_vin ka_vin 0 pwl(0 -1 20n -1 30n 1 46n 1 56n -1)
vka_vdd ka_vdd 0 pwl(0 1 20n 1 30n 0 46n 0 56n 1)
vkb_vin kb_vin 0 pwl(0 -1 78n -1 88n 1 104n 1 114n 0.9)
vkb_vdd kb_vdd 0 pwl(0 1 78n 1 88n 0 104n 0 114n 0)
bpin_a topa 0 i = v(pin_gain) * (v(topa) - v(xps.bota) - v(ka_vin) * v(vin) - v(ka_vdd) * {vreg})
bpin_b topb 0 i = v(pin_gain) * (v(topb) - v(xps.botb) - v(kb_vin) * v(vin) - v(kb_vdd) * {vreg})

.control
set num_threads=1
set numdgt=6
save vin topa topb xps.bota xps.botb xps.xa_gate xps.xb_sdg cha p1
+ i(vsense_vin) i(vsense_vdrv) i(vsense_vdd) pin_gain ka_vin ka_vdd kb_vin kb_vdd
tran 0.1n 190n
let vreg = 1.2
let failed = 0

* lift B's bottom plate without sharing, in the pinned S1
echo "stage: bottom plate and top plate parasitics from the pinned pair"
let qbottom = -1
let vlift = -1
meas tran qbottom integ i(vsense_vdrv) from=14.5n to=19.5n
meas tran vlift avg v(vin) from=14.5n to=19.5n
if qbottom <= 0 or vlift <= 0
  let failed = 1
end

* move both top plates by the pinned S2's sharing
* The pins' charge into each top plate over its swing is that plate's parasitic.
let pina = v(pin_gain) * (v(topa) - v(xps.bota) - v(ka_vin) * v(vin) - v(ka_vdd) * vreg)
let pinb = v(pin_gain) * (v(topb) - v(xps.botb) - v(kb_vin) * v(vin) - v(kb_vdd) * vreg)
let qpina = 0
let qpinb = 0
let topa1 = -1
let topa2 = -1
let topb1 = -1
let topb2 = -1
meas tran qpina integ pina from=61.5n to=72.5n
meas tran qpinb integ pinb from=61.5n to=72.5n
meas tran topa1 find v(topa) at=61.5n
meas tran topa2 find v(topa) at=72.5n
meas tran topb1 find v(topb) at=61.5n
meas tran topb2 find v(topb) at=72.5n
if qpina >= 0 or qpinb <= 0 or topa2 - topa1 < 0.2 or topb1 - topb2 < 0.2
  let failed = 1
end

* integrate the supplies over one pinned transfer
* From before the S2 sharing ends to before the S4 sharing ends, so every driver,
* bootstrap and buffer switches on and off once.
echo "stage: gate and bootstrap charge over the pinned S3 and S4"
let qgatevdd = -1
let qgatevin = -1
let vingate = -1
meas tran qgatevdd integ i(vsense_vdd) from=70.5n to=128.5n
meas tran qgatevin integ i(vsense_vin) from=70.5n to=128.5n
meas tran vingate avg v(vin) from=70.5n to=128.5n
if qgatevdd <= 0 or qgatevin <= 0 or vingate <= 0
  let failed = 1
end

* time the free charge of A
echo "stage: charge of A and delivery of B in the free S1"
let tcharise = -1
let tchafall = -1
let ipeakc = -1
meas tran tcharise when v(cha)=0.6 rise=1 from=130n to=140n
meas tran tchafall when v(cha)=0.6 fall=1 from=134n to=176n
meas tran ipeakc max i(vsense_vin) from=$&tcharise to=176n
let halfc = ipeakc / 2
let tonc = -1
meas tran tonc when i(vsense_vin)=$&halfc rise=1 from=$&tcharise to=176n
let icf = -1
meas tran icf find i(vsense_vin) at=$&tchafall
let icfend = icf / 10
let toffc = -1
meas tran toffc when i(vsense_vin)=$&icfend fall=1 from=$&tchafall to=176n
if tcharise <= 130n or tchafall <= tcharise or ipeakc <= 0 or tonc <= tcharise or icf <= 0 or toffc <= tchafall
  let failed = 1
end

* take the flying capacitance from the plate's lowest point to the end of S1
* The S3 charge at VIN over the same part of the pinned state is the drivers' share.
let vca = v(topa) - v(xps.bota)
let tlow = -1
meas tran tlow min_at v(topa) from=$&tcharise to=$&tonc
let tlowpinned = tlow - 58n
let vcstart = -1
let vcend = -1
let qcharge = -1
let qdrivers = 1
meas tran vcstart find vca at=$&tlow
meas tran vcend find vca at=175.5n
meas tran qcharge integ i(vsense_vin) from=$&tlow to=175.5n
meas tran qdrivers integ i(vsense_vin) from=$&tlowpinned to=117.5n
if tlow <= tcharise or vcstart <= 0 or vcend - vcstart < 0.1 or qcharge <= 0 or qdrivers = 1
  let failed = 1
end
let cfly = (qcharge - qdrivers) / (vcend - vcstart)

* fit the charge path to the plate's rise
* From 1 ns after the half-peak current to the charge signal's edge, the integral of
* vc' / (VIN - vc) is the elapsed time over R C.
let dropc = v(vin) - vca
let ratec = deriv(vca) / dropc
let tc1 = tonc + 1n
let lnc = -1
meas tran lnc integ ratec from=$&tc1 to=$&tchafall
if tchafall - tc1 < 1n or lnc <= 0
  let failed = 1
end

* time the free delivery of B
let tp1rise = -1
let tp1fall = -1
meas tran tp1rise when v(p1)=0.6 rise=1 from=130n to=140n
meas tran tp1fall when v(p1)=0.6 fall=1 from=170n to=180n
let tpeak = tp1rise + 20n
let delivered = -i(vsense_vdd)
let ipeakd = -1
meas tran ipeakd max delivered from=$&tp1rise to=$&tpeak
let halfd = ipeakd / 2
let tond = -1
meas tran tond when delivered=$&halfd rise=1 from=$&tp1rise to=$&tpeak
let gateoff = vreg - 0.7
let toffd = -1
meas tran toffd when v(xps.xb_sdg)=$&gateoff rise=1 from=$&tp1fall to=182n
if tp1rise <= 130n or tp1fall <= tp1rise or ipeakd <= 0 or tond <= tp1rise or toffd <= tp1fall
  let failed = 1
end

* fit the delivery path to the plate's fall
* From 1 ns after the half-peak current until the drive has fallen to a quarter.
let vcb = v(topb) - v(xps.botb)
let dropd = v(vin) + vcb - vreg
let rated = -deriv(vcb) / dropd
let td1 = tond + 1n
let dd1 = -1
meas tran dd1 find dropd at=$&td1
let ddend = dd1 / 4
let td2 = -1
meas tran td2 when dropd=$&ddend fall=1 from=$&td1 to=176n
let lnd = -1
meas tran lnd integ rated from=$&td1 to=$&td2
if dd1 <= 0 or td2 <= td1 or lnd <= 0
  let failed = 1
end

if failed = 1
  echo "stage: error, a measure failed or read out of range"
  quit 1
end

let c_fly_pf = cfly * 1e12
let r_charge_ohm = (tchafall - tc1) / (cfly * lnc)
let r_deliver_ohm = (td2 - td1) / (cfly * lnd)
let c_bottom_pf = qbottom / vlift * 1e12
let c_top_pf = (-qpina / (topa2 - topa1) + qpinb / (topb1 - topb2)) / 2 * 1e12
let e_gate_vdd_pj = qgatevdd * vreg * 1e12
let e_gate_vin_pj = qgatevin * vingate * 1e12
let t_charge_on_ns = (tonc - tcharise) * 1e9
let t_charge_off_ns = (toffc - tchafall) * 1e9
let t_deliver_on_ns = (tond - tp1rise) * 1e9
let t_deliver_off_ns = (toffd - tp1fall) * 1e9
print c_fly_pf r_charge_ohm r_deliver_ohm c_bottom_pf c_top_pf e_gate_vdd_pj e_gate_vin_pj
print t_charge_on_ns t_charge_off_ns t_deliver_on_ns t_deliver_off_ns
.endc
.end
