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

.control
set num_threads=1
save p1 p3 xc.s1 xc.s2 xc.s3 xc.s4

* Refuse a state outside the 16 combinations
if state < 0 or state > 15 or state ne floor(state)
  echo "controller_states: state $&state is not one of 0 to 15"
  quit 1
end
let vh = vdd / 2

* Run in chunks until a whole cycle has followed recovery
* The run stops once P1 and P3 have each risen twice after the last illegal instant,
* so the phase that rose last has come round once more with every latch legal. A
* state that has not done so by t_limit runs to it and fails.
* These are vector operations, because a measure that finds nothing keeps its old value.
* The output step of 0.5 ns is also the longest step. Restarting states stopped with
* "timestep too small" in the power-on wait with an output step of 10 ns.
let t_limit = 1.4u
let chunk = 25n
let tcheck = chunk
let cycled = 0
stop when time > $&tcheck
tran 0.5n $&t_limit

* Refuse a run without its vectors
* found keeps its zero when any vector is missing, because the failed line assigns nothing.
let found = 0
let found = length(v(p1) + v(p3) + v(xc.s1) + v(xc.s2) + v(xc.s3) + v(xc.s4))
if found < 1
  echo "controller_states: a latch or phase vector is missing"
  quit 1
end

while cycled < 1
  let last = length(time) - 1
  let t_now = time[last]
  if t_now ge t_limit - 1p
    break
  end
  if t_now < tcheck
    echo "controller_states: the transient stopped at $&t_now s"
    quit 1
  end

  * Find the last fall of the illegal flag and the phase rises after it
  let count = (v(xc.s1) gt vh) + (v(xc.s2) gt vh) + (v(xc.s3) gt vh) + (v(xc.s4) gt vh)
  let flag = ((count lt 0.5) + (count gt 2.5) + (v(xc.s1) gt vh) * (v(xc.s3) gt vh) + (v(xc.s2) gt vh) * (v(xc.s4) gt vh)) gt 0.5
  let later = time[1,last]
  let t_clear = vecmax(later * (flag[0,last-1] gt 0.5) * (flag[1,last] lt 0.5))
  let phase1 = v(p1)
  let phase3 = v(p3)
  let p1_rises = (phase1[0,last-1] lt vh) * (phase1[1,last] ge vh) * (later gt t_clear)
  let p3_rises = (phase3[0,last-1] lt vh) * (phase3[1,last] ge vh) * (later gt t_clear)
  let p1_count = nint(mean(p1_rises) * length(p1_rises))
  let p3_count = nint(mean(p3_rises) * length(p3_rises))
  if flag[last] lt 0.5 and p1_count ge 2 and p3_count ge 2
    let cycled = 1
    break
  end

  * Run the next chunk
  delete all
  let tcheck = tcheck + chunk
  if tcheck < t_limit
    stop when time > $&tcheck
  end
  resume
end
let t_end = time[length(time) - 1]
echo "controller_states: run ends at $&t_end s"

* Fail a run that reached the limit without a whole cycle
* A ring that runs once after recovery and then stalls has one rise of each phase.
let recovered = cycled
if cycled < 1
  echo "controller_states: no whole cycle followed recovery by $&t_limit s"
end

* Find the last illegal instant
* No latch set, three or more, or two opposite ones are illegal. Two
* neighbouring latches are the normal overlap of a transition.
let a = v(xc.s1) gt vh
let b = v(xc.s2) gt vh
let c = v(xc.s3) gt vh
let d = v(xc.s4) gt vh
let count = a + b + c + d
let illegal = ((count lt 0.5) + (count gt 2.5) + a * c + b * d) gt 0.5
let t_legal = 0
if illegal[0] > 0.5
  * Take the middle of the last step out of it, where a measure would interpolate.
  * A measure finds no crossing inside the first step, so it is not used.
  let last = length(time) - 1
  let falls = (illegal[0,last-1] gt 0.5) * (illegal[1,last] lt 0.5)
  if mean(falls) > 0
    let t_legal = (vecmax(time[0,last-1] * falls) + vecmax(time[1,last] * falls)) / 2
  else
    let recovered = 0
  end
end

* Check that it stays legal
let t_from = t_legal + 1e-9
let worst = 1
meas tran worst max illegal from=$&t_from to=$&t_end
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

* Count the phase rises after recovery and find the last phase edge
let last = length(time) - 1
let later = time[1,last]
let phase1 = v(p1)
let phase3 = v(p3)
let p1_rises = (phase1[0,last-1] lt vh) * (phase1[1,last] ge vh) * (later gt t_legal)
let p3_rises = (phase3[0,last-1] lt vh) * (phase3[1,last] ge vh) * (later gt t_legal)
let p1_count = nint(mean(p1_rises) * length(p1_rises))
let p3_count = nint(mean(p3_rises) * length(p3_rises))
let p1_edges = abs((phase1[0,last-1] ge vh) - (phase1[1,last] ge vh))
let p3_edges = abs((phase3[0,last-1] ge vh) - (phase3[1,last] ge vh))
let t_edge = vecmax(later * ((p1_edges + p3_edges) gt 0.5))
echo "controller_states: $&p1_count P1 and $&p3_count P3 rises after recovery, last phase edge at $&t_edge s"

* Check that both phases came round again and the ring still ran at the end
* The stop falls within a chunk of the rise that completed the cycle, plus one output step.
if p1_count < 2 or p3_count < 2
  let recovered = 0
end
if t_end - t_edge > chunk + 1n
  let recovered = 0
end

echo "recovered = $&recovered"
if recovered > 0
  echo "recovery_ns = $&recovery_ns"
end

* Simulator effort
rusage all
.endc
.end
