* Controller recovery from a forced latch state
.include ../../ip/level_shifter.sp
.include ../../ip/controller.sp

* Latch bits of the state, S1 in bit 0 to S4 in bit 3
.param bit1 = {state - 2 * floor(state / 2)}
.param bit2 = {floor(state / 2) - 2 * floor(state / 4)}
.param bit3 = {floor(state / 4) - 2 * floor(state / 8)}
.param bit4 = {floor(state / 8) - 2 * floor(state / 16)}
.csparam state = {state}
.csparam vdd = {vdd}

* Supplies
VDD vdd 0 {vdd}
VIN vin 0 {vin}

* Enable, REG and DONE held high
* Every charge then ends right after blanking. A state with two opposite
* latches restarts the power-on delay, so it resumes only after that delay.
VEN ensrc 0 {vin}
REN ensrc en 1k
VREG regsrc 0 {vdd}
RREG regsrc reg 1k
VDONE donesrc 0 {vdd}
RDONE donesrc done 1k

* Controller and its buffer loads
XC vin vdd en reg done p1 p3 sh cha chb pen run 0 controller
CP1 p1 0 50f
CP3 p3 0 50f
CSH sh 0 50f
CCA cha 0 50f
CCB chb 0 50f
CPE pen 0 50f

* Force both sides of every latch
.ic v(xc.s1)={bit1 * vdd} v(xc.s1b)={(1 - bit1) * vdd}
.ic v(xc.s2)={bit2 * vdd} v(xc.s2b)={(1 - bit2) * vdd}
.ic v(xc.s3)={bit3 * vdd} v(xc.s3b)={(1 - bit3) * vdd}
.ic v(xc.s4)={bit4 * vdd} v(xc.s4b)={(1 - bit4) * vdd}

.options method=gear reltol=1e-4
* cap the step at 0.2 ns to keep the models clear of "timestep too small"
.tran 0.5n 1.4u 0 0.2n

.control
set num_threads=1
save p1 p3 xc.s1 xc.s2 xc.s3 xc.s4

* Refuse a state outside the 16 combinations
if state < 0 or state > 15 or state ne floor(state)
  echo "controller_states: state $&state is not one of 0 to 15"
  quit 1
end

run
let vh = vdd / 2

* Find the last illegal instant
* No latch set, three or more, or two opposite ones are illegal. Two
* neighbouring latches are the normal overlap of a transition.
let a = v(xc.s1) gt vh
let b = v(xc.s2) gt vh
let c = v(xc.s3) gt vh
let d = v(xc.s4) gt vh
let count = a + b + c + d
let illegal = ((count lt 0.5) + (count gt 2.5) + a * c + b * d) gt 0.5
let recovered = 1
let t_legal = 0
if illegal[0] > 0.5
  let t_last = -1
  meas tran t_last when illegal=0.5 fall=last
  let t_legal = t_last
  if t_last <= 0
    let recovered = 0
  end
end

* Check that it stays legal
let t_from = t_legal + 1e-9
let worst = 1
meas tran worst max illegal from=$&t_from to=1.4u
if worst > 0.5
  let recovered = 0
end

* Check that both halves then run
let t_p1 = -1
let t_p3 = -1
meas tran t_p1 when v(p1)=vh rise=1 td=$&t_legal
meas tran t_p3 when v(p3)=vh rise=1 td=$&t_legal
if t_p1 < t_legal
  let recovered = 0
end
if t_p3 < t_legal
  let recovered = 0
end
let t_both = t_p1
if t_p3 > t_p1
  let t_both = t_p3
end
let recovery_ns = 1e9 * t_both

echo "recovered = $&recovered"
if recovered > 0
  echo "recovery_ns = $&recovery_ns"
end
.endc
.end
