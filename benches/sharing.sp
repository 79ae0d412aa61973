* Bottom-plate charge with and without sharing

.include ../ip/power_stage.sp
.include ../ip/power_stage_wells.sp
.include ../ip/decap_vin.sp
.include pv_stack.sp

* Supply and phase sources
* A 200 ns cycle: DNA with UPB, SH, DNB with UPA, SH, with 1 ns between edges.
Vdd vdd 0 {vdd}
Vp1 p1s 0 pulse(0 {vdd} 1n 1n 1n 86n 200n)
Vsh shs 0 pulse(0 {vdd} 90n 1n 1n 8n 100n)
Vp3 p3s 0 pulse(0 {vdd} 101n 1n 1n 86n 200n)
Vlow low 0 0
Rp1 p1s p1 100
Rsh shs sh 100
Rp3 p3s p3 100
Rlow low off 100

* Stage with sharing
xpv1 vin1 0 pv_stack light={light}
xdc1 vin1 en1 0 decap_vin
Ren1 vin1 en1 1k
Vq1 vin1 vdrv1 0
xshare vin1 vdrv1 vdd off off off off p3 p1 p1 p3 sh en1 sense1 topa1 topb1 0 power_stage
xwells1 topa1 topb1 vdd vdrv1 vin1 0 power_stage_wells
Csense1 sense1 0 5f

* Stage with its sharing switch held open
xpv2 vin2 0 pv_stack light={light}
xdc2 vin2 en2 0 decap_vin
Ren2 vin2 en2 1k
Vq2 vin2 vdrv2 0
xnoshare vin2 vdrv2 vdd off off off off p3 p1 p1 p3 off en2 sense2 topa2 topb2 0 power_stage
xwells2 topa2 topb2 vdd vdrv2 vin2 0 power_stage_wells
Csense2 sense2 0 5f

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vq1) i(vq2) vin1 vin2
tran 1n 2.4u

* Average the VDRV charge over the last six cycles
echo "sharing: integrating VDRV charge over six cycles after settling"
let qs = 0
let qn = 0
meas tran qs integ i(vq1) from=1.2u to=2.4u
meas tran qn integ i(vq2) from=1.2u to=2.4u
if qs <= 0 or qn <= 0
  echo "sharing: error, a charge measure failed or read no charge"
  quit 1
end
let q_share_pc = qs / 6 * 1e12
let q_noshare_pc = qn / 6 * 1e12
let charge_ratio = q_share_pc / q_noshare_pc
print q_share_pc q_noshare_pc charge_ratio
.endc
.end
