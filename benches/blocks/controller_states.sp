* Controller recovery from forced latch states
.include ../../ip/level_shifter.sp
.include ../../ip/controller.sp

* supplies
VDD vdd 0 {vdd}
VIN vin 0 {vin}

* enable already high, REG high, DONE high, so every charge ends right after blanking
* Copies forced into two opposite states restart the power-on delay, so they resume after it.
VEN ensrc 0 {vin}
REN ensrc en 1k
VREG regsrc 0 {vdd}
RREG regsrc reg 1k
VDONE donesrc 0 {vdd}
RDONE donesrc done 1k

* state 0
XC0 vin vdd en reg done p1_0 p3_0 sh_0 cha_0 chb_0 pen_0 run_0 0 controller
CP1_0 p1_0 0 50f
CP3_0 p3_0 0 50f
CSH_0 sh_0 0 50f
CCA_0 cha_0 0 50f
CCB_0 chb_0 0 50f
CPE_0 pen_0 0 50f
.ic v(xc0.s1)=0 v(xc0.s2)=0 v(xc0.s3)=0 v(xc0.s4)=0

* state 1
XC1 vin vdd en reg done p1_1 p3_1 sh_1 cha_1 chb_1 pen_1 run_1 0 controller
CP1_1 p1_1 0 50f
CP3_1 p3_1 0 50f
CSH_1 sh_1 0 50f
CCA_1 cha_1 0 50f
CCB_1 chb_1 0 50f
CPE_1 pen_1 0 50f
.ic v(xc1.s1)=1 v(xc1.s2)=0 v(xc1.s3)=0 v(xc1.s4)=0

* state 2
XC2 vin vdd en reg done p1_2 p3_2 sh_2 cha_2 chb_2 pen_2 run_2 0 controller
CP1_2 p1_2 0 50f
CP3_2 p3_2 0 50f
CSH_2 sh_2 0 50f
CCA_2 cha_2 0 50f
CCB_2 chb_2 0 50f
CPE_2 pen_2 0 50f
.ic v(xc2.s1)=0 v(xc2.s2)=1 v(xc2.s3)=0 v(xc2.s4)=0

* state 3
XC3 vin vdd en reg done p1_3 p3_3 sh_3 cha_3 chb_3 pen_3 run_3 0 controller
CP1_3 p1_3 0 50f
CP3_3 p3_3 0 50f
CSH_3 sh_3 0 50f
CCA_3 cha_3 0 50f
CCB_3 chb_3 0 50f
CPE_3 pen_3 0 50f
.ic v(xc3.s1)=1 v(xc3.s2)=1 v(xc3.s3)=0 v(xc3.s4)=0

* state 4
XC4 vin vdd en reg done p1_4 p3_4 sh_4 cha_4 chb_4 pen_4 run_4 0 controller
CP1_4 p1_4 0 50f
CP3_4 p3_4 0 50f
CSH_4 sh_4 0 50f
CCA_4 cha_4 0 50f
CCB_4 chb_4 0 50f
CPE_4 pen_4 0 50f
.ic v(xc4.s1)=0 v(xc4.s2)=0 v(xc4.s3)=1 v(xc4.s4)=0

* state 5
XC5 vin vdd en reg done p1_5 p3_5 sh_5 cha_5 chb_5 pen_5 run_5 0 controller
CP1_5 p1_5 0 50f
CP3_5 p3_5 0 50f
CSH_5 sh_5 0 50f
CCA_5 cha_5 0 50f
CCB_5 chb_5 0 50f
CPE_5 pen_5 0 50f
.ic v(xc5.s1)=1 v(xc5.s2)=0 v(xc5.s3)=1 v(xc5.s4)=0

* state 6
XC6 vin vdd en reg done p1_6 p3_6 sh_6 cha_6 chb_6 pen_6 run_6 0 controller
CP1_6 p1_6 0 50f
CP3_6 p3_6 0 50f
CSH_6 sh_6 0 50f
CCA_6 cha_6 0 50f
CCB_6 chb_6 0 50f
CPE_6 pen_6 0 50f
.ic v(xc6.s1)=0 v(xc6.s2)=1 v(xc6.s3)=1 v(xc6.s4)=0

* state 7
XC7 vin vdd en reg done p1_7 p3_7 sh_7 cha_7 chb_7 pen_7 run_7 0 controller
CP1_7 p1_7 0 50f
CP3_7 p3_7 0 50f
CSH_7 sh_7 0 50f
CCA_7 cha_7 0 50f
CCB_7 chb_7 0 50f
CPE_7 pen_7 0 50f
.ic v(xc7.s1)=1 v(xc7.s2)=1 v(xc7.s3)=1 v(xc7.s4)=0

* state 8
XC8 vin vdd en reg done p1_8 p3_8 sh_8 cha_8 chb_8 pen_8 run_8 0 controller
CP1_8 p1_8 0 50f
CP3_8 p3_8 0 50f
CSH_8 sh_8 0 50f
CCA_8 cha_8 0 50f
CCB_8 chb_8 0 50f
CPE_8 pen_8 0 50f
.ic v(xc8.s1)=0 v(xc8.s2)=0 v(xc8.s3)=0 v(xc8.s4)=1

* state 9
XC9 vin vdd en reg done p1_9 p3_9 sh_9 cha_9 chb_9 pen_9 run_9 0 controller
CP1_9 p1_9 0 50f
CP3_9 p3_9 0 50f
CSH_9 sh_9 0 50f
CCA_9 cha_9 0 50f
CCB_9 chb_9 0 50f
CPE_9 pen_9 0 50f
.ic v(xc9.s1)=1 v(xc9.s2)=0 v(xc9.s3)=0 v(xc9.s4)=1

* state 10
XC10 vin vdd en reg done p1_10 p3_10 sh_10 cha_10 chb_10 pen_10 run_10 0 controller
CP1_10 p1_10 0 50f
CP3_10 p3_10 0 50f
CSH_10 sh_10 0 50f
CCA_10 cha_10 0 50f
CCB_10 chb_10 0 50f
CPE_10 pen_10 0 50f
.ic v(xc10.s1)=0 v(xc10.s2)=1 v(xc10.s3)=0 v(xc10.s4)=1

* state 11
XC11 vin vdd en reg done p1_11 p3_11 sh_11 cha_11 chb_11 pen_11 run_11 0 controller
CP1_11 p1_11 0 50f
CP3_11 p3_11 0 50f
CSH_11 sh_11 0 50f
CCA_11 cha_11 0 50f
CCB_11 chb_11 0 50f
CPE_11 pen_11 0 50f
.ic v(xc11.s1)=1 v(xc11.s2)=1 v(xc11.s3)=0 v(xc11.s4)=1

* state 12
XC12 vin vdd en reg done p1_12 p3_12 sh_12 cha_12 chb_12 pen_12 run_12 0 controller
CP1_12 p1_12 0 50f
CP3_12 p3_12 0 50f
CSH_12 sh_12 0 50f
CCA_12 cha_12 0 50f
CCB_12 chb_12 0 50f
CPE_12 pen_12 0 50f
.ic v(xc12.s1)=0 v(xc12.s2)=0 v(xc12.s3)=1 v(xc12.s4)=1

* state 13
XC13 vin vdd en reg done p1_13 p3_13 sh_13 cha_13 chb_13 pen_13 run_13 0 controller
CP1_13 p1_13 0 50f
CP3_13 p3_13 0 50f
CSH_13 sh_13 0 50f
CCA_13 cha_13 0 50f
CCB_13 chb_13 0 50f
CPE_13 pen_13 0 50f
.ic v(xc13.s1)=1 v(xc13.s2)=0 v(xc13.s3)=1 v(xc13.s4)=1

* state 14
XC14 vin vdd en reg done p1_14 p3_14 sh_14 cha_14 chb_14 pen_14 run_14 0 controller
CP1_14 p1_14 0 50f
CP3_14 p3_14 0 50f
CSH_14 sh_14 0 50f
CCA_14 cha_14 0 50f
CCB_14 chb_14 0 50f
CPE_14 pen_14 0 50f
.ic v(xc14.s1)=0 v(xc14.s2)=1 v(xc14.s3)=1 v(xc14.s4)=1

* state 15
XC15 vin vdd en reg done p1_15 p3_15 sh_15 cha_15 chb_15 pen_15 run_15 0 controller
CP1_15 p1_15 0 50f
CP3_15 p3_15 0 50f
CSH_15 sh_15 0 50f
CCA_15 cha_15 0 50f
CCB_15 chb_15 0 50f
CPE_15 pen_15 0 50f
.ic v(xc15.s1)=1 v(xc15.s2)=1 v(xc15.s3)=1 v(xc15.s4)=1

.options method=gear reltol=1e-4
.csparam vdd = {vdd}
* cap the step at 0.2 ns to keep the models clear of "timestep too small"
.tran 0.5n 1.4u 0 0.2n

.control
set num_threads=1
let vh = vdd/2
let recovered = 0
let recovery_ns = 0
save p1_0 p3_0 xc0.s1 xc0.s2 xc0.s3 xc0.s4
save p1_1 p3_1 xc1.s1 xc1.s2 xc1.s3 xc1.s4
save p1_2 p3_2 xc2.s1 xc2.s2 xc2.s3 xc2.s4
save p1_3 p3_3 xc3.s1 xc3.s2 xc3.s3 xc3.s4
save p1_4 p3_4 xc4.s1 xc4.s2 xc4.s3 xc4.s4
save p1_5 p3_5 xc5.s1 xc5.s2 xc5.s3 xc5.s4
save p1_6 p3_6 xc6.s1 xc6.s2 xc6.s3 xc6.s4
save p1_7 p3_7 xc7.s1 xc7.s2 xc7.s3 xc7.s4
save p1_8 p3_8 xc8.s1 xc8.s2 xc8.s3 xc8.s4
save p1_9 p3_9 xc9.s1 xc9.s2 xc9.s3 xc9.s4
save p1_10 p3_10 xc10.s1 xc10.s2 xc10.s3 xc10.s4
save p1_11 p3_11 xc11.s1 xc11.s2 xc11.s3 xc11.s4
save p1_12 p3_12 xc12.s1 xc12.s2 xc12.s3 xc12.s4
save p1_13 p3_13 xc13.s1 xc13.s2 xc13.s3 xc13.s4
save p1_14 p3_14 xc14.s1 xc14.s2 xc14.s3 xc14.s4
save p1_15 p3_15 xc15.s1 xc15.s2 xc15.s3 xc15.s4
run

* check every copy
* A copy is illegal with no latch set, with three or more, or with two opposite ones.
* Two neighbouring latches are the normal overlap of a transition and resolve by themselves.

* copy 0
let a = v(xc0.s1) gt vh
let b = v(xc0.s2) gt vh
let c = v(xc0.s3) gt vh
let d = v(xc0.s4) gt vh
let pa = v(p1_0)
let pb = v(p3_0)
let count = a + b + c + d
let illegal = ((count lt 0.5) + (count gt 2.5) + a*c + b*d) gt 0.5
let ok = 1
let tleg = 0
if illegal[0] > 0.5
  let tl = -1
  meas tran tl when illegal=0.5 fall=last
  let tleg = tl
  if tl <= 0
    let ok = 0
  end
end
let tfrom = tleg + 1e-9
let worst = 1
meas tran worst max illegal from=$&tfrom to=1.4u
if worst > 0.5
  let ok = 0
end
let tp1 = -1
let tp3 = -1
meas tran tp1 when pa=vh rise=1 td=$&tleg
meas tran tp3 when pb=vh rise=1 td=$&tleg
if tp1 < tleg
  let ok = 0
end
if tp3 < tleg
  let ok = 0
end
if ok > 0
  let recovered = recovered + 1
end
let tns = tp1*1e9
if tp3 < tp1
  let tns = tp3*1e9
end
echo "recovery_ns_0 = $&tns"
if tns > recovery_ns
  let recovery_ns = tns
end

* copy 1
let a = v(xc1.s1) gt vh
let b = v(xc1.s2) gt vh
let c = v(xc1.s3) gt vh
let d = v(xc1.s4) gt vh
let pa = v(p1_1)
let pb = v(p3_1)
let count = a + b + c + d
let illegal = ((count lt 0.5) + (count gt 2.5) + a*c + b*d) gt 0.5
let ok = 1
let tleg = 0
if illegal[0] > 0.5
  let tl = -1
  meas tran tl when illegal=0.5 fall=last
  let tleg = tl
  if tl <= 0
    let ok = 0
  end
end
let tfrom = tleg + 1e-9
let worst = 1
meas tran worst max illegal from=$&tfrom to=1.4u
if worst > 0.5
  let ok = 0
end
let tp1 = -1
let tp3 = -1
meas tran tp1 when pa=vh rise=1 td=$&tleg
meas tran tp3 when pb=vh rise=1 td=$&tleg
if tp1 < tleg
  let ok = 0
end
if tp3 < tleg
  let ok = 0
end
if ok > 0
  let recovered = recovered + 1
end
let tns = tp1*1e9
if tp3 < tp1
  let tns = tp3*1e9
end
echo "recovery_ns_1 = $&tns"
if tns > recovery_ns
  let recovery_ns = tns
end

* copy 2
let a = v(xc2.s1) gt vh
let b = v(xc2.s2) gt vh
let c = v(xc2.s3) gt vh
let d = v(xc2.s4) gt vh
let pa = v(p1_2)
let pb = v(p3_2)
let count = a + b + c + d
let illegal = ((count lt 0.5) + (count gt 2.5) + a*c + b*d) gt 0.5
let ok = 1
let tleg = 0
if illegal[0] > 0.5
  let tl = -1
  meas tran tl when illegal=0.5 fall=last
  let tleg = tl
  if tl <= 0
    let ok = 0
  end
end
let tfrom = tleg + 1e-9
let worst = 1
meas tran worst max illegal from=$&tfrom to=1.4u
if worst > 0.5
  let ok = 0
end
let tp1 = -1
let tp3 = -1
meas tran tp1 when pa=vh rise=1 td=$&tleg
meas tran tp3 when pb=vh rise=1 td=$&tleg
if tp1 < tleg
  let ok = 0
end
if tp3 < tleg
  let ok = 0
end
if ok > 0
  let recovered = recovered + 1
end
let tns = tp1*1e9
if tp3 < tp1
  let tns = tp3*1e9
end
echo "recovery_ns_2 = $&tns"
if tns > recovery_ns
  let recovery_ns = tns
end

* copy 3
let a = v(xc3.s1) gt vh
let b = v(xc3.s2) gt vh
let c = v(xc3.s3) gt vh
let d = v(xc3.s4) gt vh
let pa = v(p1_3)
let pb = v(p3_3)
let count = a + b + c + d
let illegal = ((count lt 0.5) + (count gt 2.5) + a*c + b*d) gt 0.5
let ok = 1
let tleg = 0
if illegal[0] > 0.5
  let tl = -1
  meas tran tl when illegal=0.5 fall=last
  let tleg = tl
  if tl <= 0
    let ok = 0
  end
end
let tfrom = tleg + 1e-9
let worst = 1
meas tran worst max illegal from=$&tfrom to=1.4u
if worst > 0.5
  let ok = 0
end
let tp1 = -1
let tp3 = -1
meas tran tp1 when pa=vh rise=1 td=$&tleg
meas tran tp3 when pb=vh rise=1 td=$&tleg
if tp1 < tleg
  let ok = 0
end
if tp3 < tleg
  let ok = 0
end
if ok > 0
  let recovered = recovered + 1
end
let tns = tp1*1e9
if tp3 < tp1
  let tns = tp3*1e9
end
echo "recovery_ns_3 = $&tns"
if tns > recovery_ns
  let recovery_ns = tns
end

* copy 4
let a = v(xc4.s1) gt vh
let b = v(xc4.s2) gt vh
let c = v(xc4.s3) gt vh
let d = v(xc4.s4) gt vh
let pa = v(p1_4)
let pb = v(p3_4)
let count = a + b + c + d
let illegal = ((count lt 0.5) + (count gt 2.5) + a*c + b*d) gt 0.5
let ok = 1
let tleg = 0
if illegal[0] > 0.5
  let tl = -1
  meas tran tl when illegal=0.5 fall=last
  let tleg = tl
  if tl <= 0
    let ok = 0
  end
end
let tfrom = tleg + 1e-9
let worst = 1
meas tran worst max illegal from=$&tfrom to=1.4u
if worst > 0.5
  let ok = 0
end
let tp1 = -1
let tp3 = -1
meas tran tp1 when pa=vh rise=1 td=$&tleg
meas tran tp3 when pb=vh rise=1 td=$&tleg
if tp1 < tleg
  let ok = 0
end
if tp3 < tleg
  let ok = 0
end
if ok > 0
  let recovered = recovered + 1
end
let tns = tp1*1e9
if tp3 < tp1
  let tns = tp3*1e9
end
echo "recovery_ns_4 = $&tns"
if tns > recovery_ns
  let recovery_ns = tns
end

* copy 5
let a = v(xc5.s1) gt vh
let b = v(xc5.s2) gt vh
let c = v(xc5.s3) gt vh
let d = v(xc5.s4) gt vh
let pa = v(p1_5)
let pb = v(p3_5)
let count = a + b + c + d
let illegal = ((count lt 0.5) + (count gt 2.5) + a*c + b*d) gt 0.5
let ok = 1
let tleg = 0
if illegal[0] > 0.5
  let tl = -1
  meas tran tl when illegal=0.5 fall=last
  let tleg = tl
  if tl <= 0
    let ok = 0
  end
end
let tfrom = tleg + 1e-9
let worst = 1
meas tran worst max illegal from=$&tfrom to=1.4u
if worst > 0.5
  let ok = 0
end
let tp1 = -1
let tp3 = -1
meas tran tp1 when pa=vh rise=1 td=$&tleg
meas tran tp3 when pb=vh rise=1 td=$&tleg
if tp1 < tleg
  let ok = 0
end
if tp3 < tleg
  let ok = 0
end
if ok > 0
  let recovered = recovered + 1
end
let tns = tp1*1e9
if tp3 < tp1
  let tns = tp3*1e9
end
echo "recovery_ns_5 = $&tns"
if tns > recovery_ns
  let recovery_ns = tns
end

* copy 6
let a = v(xc6.s1) gt vh
let b = v(xc6.s2) gt vh
let c = v(xc6.s3) gt vh
let d = v(xc6.s4) gt vh
let pa = v(p1_6)
let pb = v(p3_6)
let count = a + b + c + d
let illegal = ((count lt 0.5) + (count gt 2.5) + a*c + b*d) gt 0.5
let ok = 1
let tleg = 0
if illegal[0] > 0.5
  let tl = -1
  meas tran tl when illegal=0.5 fall=last
  let tleg = tl
  if tl <= 0
    let ok = 0
  end
end
let tfrom = tleg + 1e-9
let worst = 1
meas tran worst max illegal from=$&tfrom to=1.4u
if worst > 0.5
  let ok = 0
end
let tp1 = -1
let tp3 = -1
meas tran tp1 when pa=vh rise=1 td=$&tleg
meas tran tp3 when pb=vh rise=1 td=$&tleg
if tp1 < tleg
  let ok = 0
end
if tp3 < tleg
  let ok = 0
end
if ok > 0
  let recovered = recovered + 1
end
let tns = tp1*1e9
if tp3 < tp1
  let tns = tp3*1e9
end
echo "recovery_ns_6 = $&tns"
if tns > recovery_ns
  let recovery_ns = tns
end

* copy 7
let a = v(xc7.s1) gt vh
let b = v(xc7.s2) gt vh
let c = v(xc7.s3) gt vh
let d = v(xc7.s4) gt vh
let pa = v(p1_7)
let pb = v(p3_7)
let count = a + b + c + d
let illegal = ((count lt 0.5) + (count gt 2.5) + a*c + b*d) gt 0.5
let ok = 1
let tleg = 0
if illegal[0] > 0.5
  let tl = -1
  meas tran tl when illegal=0.5 fall=last
  let tleg = tl
  if tl <= 0
    let ok = 0
  end
end
let tfrom = tleg + 1e-9
let worst = 1
meas tran worst max illegal from=$&tfrom to=1.4u
if worst > 0.5
  let ok = 0
end
let tp1 = -1
let tp3 = -1
meas tran tp1 when pa=vh rise=1 td=$&tleg
meas tran tp3 when pb=vh rise=1 td=$&tleg
if tp1 < tleg
  let ok = 0
end
if tp3 < tleg
  let ok = 0
end
if ok > 0
  let recovered = recovered + 1
end
let tns = tp1*1e9
if tp3 < tp1
  let tns = tp3*1e9
end
echo "recovery_ns_7 = $&tns"
if tns > recovery_ns
  let recovery_ns = tns
end

* copy 8
let a = v(xc8.s1) gt vh
let b = v(xc8.s2) gt vh
let c = v(xc8.s3) gt vh
let d = v(xc8.s4) gt vh
let pa = v(p1_8)
let pb = v(p3_8)
let count = a + b + c + d
let illegal = ((count lt 0.5) + (count gt 2.5) + a*c + b*d) gt 0.5
let ok = 1
let tleg = 0
if illegal[0] > 0.5
  let tl = -1
  meas tran tl when illegal=0.5 fall=last
  let tleg = tl
  if tl <= 0
    let ok = 0
  end
end
let tfrom = tleg + 1e-9
let worst = 1
meas tran worst max illegal from=$&tfrom to=1.4u
if worst > 0.5
  let ok = 0
end
let tp1 = -1
let tp3 = -1
meas tran tp1 when pa=vh rise=1 td=$&tleg
meas tran tp3 when pb=vh rise=1 td=$&tleg
if tp1 < tleg
  let ok = 0
end
if tp3 < tleg
  let ok = 0
end
if ok > 0
  let recovered = recovered + 1
end
let tns = tp1*1e9
if tp3 < tp1
  let tns = tp3*1e9
end
echo "recovery_ns_8 = $&tns"
if tns > recovery_ns
  let recovery_ns = tns
end

* copy 9
let a = v(xc9.s1) gt vh
let b = v(xc9.s2) gt vh
let c = v(xc9.s3) gt vh
let d = v(xc9.s4) gt vh
let pa = v(p1_9)
let pb = v(p3_9)
let count = a + b + c + d
let illegal = ((count lt 0.5) + (count gt 2.5) + a*c + b*d) gt 0.5
let ok = 1
let tleg = 0
if illegal[0] > 0.5
  let tl = -1
  meas tran tl when illegal=0.5 fall=last
  let tleg = tl
  if tl <= 0
    let ok = 0
  end
end
let tfrom = tleg + 1e-9
let worst = 1
meas tran worst max illegal from=$&tfrom to=1.4u
if worst > 0.5
  let ok = 0
end
let tp1 = -1
let tp3 = -1
meas tran tp1 when pa=vh rise=1 td=$&tleg
meas tran tp3 when pb=vh rise=1 td=$&tleg
if tp1 < tleg
  let ok = 0
end
if tp3 < tleg
  let ok = 0
end
if ok > 0
  let recovered = recovered + 1
end
let tns = tp1*1e9
if tp3 < tp1
  let tns = tp3*1e9
end
echo "recovery_ns_9 = $&tns"
if tns > recovery_ns
  let recovery_ns = tns
end

* copy 10
let a = v(xc10.s1) gt vh
let b = v(xc10.s2) gt vh
let c = v(xc10.s3) gt vh
let d = v(xc10.s4) gt vh
let pa = v(p1_10)
let pb = v(p3_10)
let count = a + b + c + d
let illegal = ((count lt 0.5) + (count gt 2.5) + a*c + b*d) gt 0.5
let ok = 1
let tleg = 0
if illegal[0] > 0.5
  let tl = -1
  meas tran tl when illegal=0.5 fall=last
  let tleg = tl
  if tl <= 0
    let ok = 0
  end
end
let tfrom = tleg + 1e-9
let worst = 1
meas tran worst max illegal from=$&tfrom to=1.4u
if worst > 0.5
  let ok = 0
end
let tp1 = -1
let tp3 = -1
meas tran tp1 when pa=vh rise=1 td=$&tleg
meas tran tp3 when pb=vh rise=1 td=$&tleg
if tp1 < tleg
  let ok = 0
end
if tp3 < tleg
  let ok = 0
end
if ok > 0
  let recovered = recovered + 1
end
let tns = tp1*1e9
if tp3 < tp1
  let tns = tp3*1e9
end
echo "recovery_ns_10 = $&tns"
if tns > recovery_ns
  let recovery_ns = tns
end

* copy 11
let a = v(xc11.s1) gt vh
let b = v(xc11.s2) gt vh
let c = v(xc11.s3) gt vh
let d = v(xc11.s4) gt vh
let pa = v(p1_11)
let pb = v(p3_11)
let count = a + b + c + d
let illegal = ((count lt 0.5) + (count gt 2.5) + a*c + b*d) gt 0.5
let ok = 1
let tleg = 0
if illegal[0] > 0.5
  let tl = -1
  meas tran tl when illegal=0.5 fall=last
  let tleg = tl
  if tl <= 0
    let ok = 0
  end
end
let tfrom = tleg + 1e-9
let worst = 1
meas tran worst max illegal from=$&tfrom to=1.4u
if worst > 0.5
  let ok = 0
end
let tp1 = -1
let tp3 = -1
meas tran tp1 when pa=vh rise=1 td=$&tleg
meas tran tp3 when pb=vh rise=1 td=$&tleg
if tp1 < tleg
  let ok = 0
end
if tp3 < tleg
  let ok = 0
end
if ok > 0
  let recovered = recovered + 1
end
let tns = tp1*1e9
if tp3 < tp1
  let tns = tp3*1e9
end
echo "recovery_ns_11 = $&tns"
if tns > recovery_ns
  let recovery_ns = tns
end

* copy 12
let a = v(xc12.s1) gt vh
let b = v(xc12.s2) gt vh
let c = v(xc12.s3) gt vh
let d = v(xc12.s4) gt vh
let pa = v(p1_12)
let pb = v(p3_12)
let count = a + b + c + d
let illegal = ((count lt 0.5) + (count gt 2.5) + a*c + b*d) gt 0.5
let ok = 1
let tleg = 0
if illegal[0] > 0.5
  let tl = -1
  meas tran tl when illegal=0.5 fall=last
  let tleg = tl
  if tl <= 0
    let ok = 0
  end
end
let tfrom = tleg + 1e-9
let worst = 1
meas tran worst max illegal from=$&tfrom to=1.4u
if worst > 0.5
  let ok = 0
end
let tp1 = -1
let tp3 = -1
meas tran tp1 when pa=vh rise=1 td=$&tleg
meas tran tp3 when pb=vh rise=1 td=$&tleg
if tp1 < tleg
  let ok = 0
end
if tp3 < tleg
  let ok = 0
end
if ok > 0
  let recovered = recovered + 1
end
let tns = tp1*1e9
if tp3 < tp1
  let tns = tp3*1e9
end
echo "recovery_ns_12 = $&tns"
if tns > recovery_ns
  let recovery_ns = tns
end

* copy 13
let a = v(xc13.s1) gt vh
let b = v(xc13.s2) gt vh
let c = v(xc13.s3) gt vh
let d = v(xc13.s4) gt vh
let pa = v(p1_13)
let pb = v(p3_13)
let count = a + b + c + d
let illegal = ((count lt 0.5) + (count gt 2.5) + a*c + b*d) gt 0.5
let ok = 1
let tleg = 0
if illegal[0] > 0.5
  let tl = -1
  meas tran tl when illegal=0.5 fall=last
  let tleg = tl
  if tl <= 0
    let ok = 0
  end
end
let tfrom = tleg + 1e-9
let worst = 1
meas tran worst max illegal from=$&tfrom to=1.4u
if worst > 0.5
  let ok = 0
end
let tp1 = -1
let tp3 = -1
meas tran tp1 when pa=vh rise=1 td=$&tleg
meas tran tp3 when pb=vh rise=1 td=$&tleg
if tp1 < tleg
  let ok = 0
end
if tp3 < tleg
  let ok = 0
end
if ok > 0
  let recovered = recovered + 1
end
let tns = tp1*1e9
if tp3 < tp1
  let tns = tp3*1e9
end
echo "recovery_ns_13 = $&tns"
if tns > recovery_ns
  let recovery_ns = tns
end

* copy 14
let a = v(xc14.s1) gt vh
let b = v(xc14.s2) gt vh
let c = v(xc14.s3) gt vh
let d = v(xc14.s4) gt vh
let pa = v(p1_14)
let pb = v(p3_14)
let count = a + b + c + d
let illegal = ((count lt 0.5) + (count gt 2.5) + a*c + b*d) gt 0.5
let ok = 1
let tleg = 0
if illegal[0] > 0.5
  let tl = -1
  meas tran tl when illegal=0.5 fall=last
  let tleg = tl
  if tl <= 0
    let ok = 0
  end
end
let tfrom = tleg + 1e-9
let worst = 1
meas tran worst max illegal from=$&tfrom to=1.4u
if worst > 0.5
  let ok = 0
end
let tp1 = -1
let tp3 = -1
meas tran tp1 when pa=vh rise=1 td=$&tleg
meas tran tp3 when pb=vh rise=1 td=$&tleg
if tp1 < tleg
  let ok = 0
end
if tp3 < tleg
  let ok = 0
end
if ok > 0
  let recovered = recovered + 1
end
let tns = tp1*1e9
if tp3 < tp1
  let tns = tp3*1e9
end
echo "recovery_ns_14 = $&tns"
if tns > recovery_ns
  let recovery_ns = tns
end

* copy 15
let a = v(xc15.s1) gt vh
let b = v(xc15.s2) gt vh
let c = v(xc15.s3) gt vh
let d = v(xc15.s4) gt vh
let pa = v(p1_15)
let pb = v(p3_15)
let count = a + b + c + d
let illegal = ((count lt 0.5) + (count gt 2.5) + a*c + b*d) gt 0.5
let ok = 1
let tleg = 0
if illegal[0] > 0.5
  let tl = -1
  meas tran tl when illegal=0.5 fall=last
  let tleg = tl
  if tl <= 0
    let ok = 0
  end
end
let tfrom = tleg + 1e-9
let worst = 1
meas tran worst max illegal from=$&tfrom to=1.4u
if worst > 0.5
  let ok = 0
end
let tp1 = -1
let tp3 = -1
meas tran tp1 when pa=vh rise=1 td=$&tleg
meas tran tp3 when pb=vh rise=1 td=$&tleg
if tp1 < tleg
  let ok = 0
end
if tp3 < tleg
  let ok = 0
end
if ok > 0
  let recovered = recovered + 1
end
let tns = tp1*1e9
if tp3 < tp1
  let tns = tp3*1e9
end
echo "recovery_ns_15 = $&tns"
if tns > recovery_ns
  let recovery_ns = tns
end

echo "recovered = $&recovered"
echo "recovery_ns = $&recovery_ns"
.endc
.end
