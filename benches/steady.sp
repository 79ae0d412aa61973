* Drylight-Doubler steady state
.include pv_stack.sp
.include ../ip/controller.sp
.include ../ip/doubler_body.sp

.param load_power = {load_uw * 1e-6}
.param rload = {1.44 / max(load_power, 1e-9)}
.param chunk = {25 * 40e-12 * 1.2 / max(load_power, 5e-6)}
.param rises = {load_uw > 50 ? 30 : 12}
.csparam rload = {rload}
.csparam chunk = {chunk}
.csparam rises = {rises}

* Macro ground
vground VSS 0 0

* PV stack with its current read
xpv pv 0 pv_stack light={light}
vpv pv VIN 0

* Reference, enable edge and load
* EN rises after an operating point with the macro off, because the running
* ring has no operating point of its own.
vref_source ref_source 0 0.6
rref ref_source VREF 10k
venable enable_ramp 0 pwl(0 0 10n 0 11n 1)
ben en_source 0 v = v(VIN) * v(enable_ramp)
ren en_source EN 1k
rl VDD 0 {rload}
cl VDD 0 2n

* Near the operating point
.ic v(VDD)=1.2

* Block powers
.probe p(xbias) p(xdivd) p(xdivi) p(xcreg) p(xcph) p(xctl)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vin) i(vpv) v(p1) v(p3) v(reg) v(cha) v(chb) v(done) v(topa) v(topb) xbias:power xdivd:power xdivi:power xcreg:power xcph:power xctl:power

* Run until enough transfers, a chunk at a time
* The 0.2 ns step limit is needed: with longer steps ngspice stalls with
* "timestep too small" at the controller's state changes.
let transfers = 0
let tcheck = chunk
stop when time > $&tcheck
tran 1n 5m 0 0.2n
let count = 0
while count < 200
  meas tran transfers when v(p1)=0.6 rise=$&rises
  if transfers > 0
    break
  end
  delete all
  let tcheck = tcheck + chunk
  stop when time > $&tcheck
  resume
  let count = count + 1
end

* Export for the period measurements
let ipv = i(vpv)
let iphase = xcph:power / v(vdd)
let load_ohm = 0 * time + rload
wrdata steady.dat vdd vin ipv p1 p3 reg cha chb done topa topb iphase load_ohm xbias:power xdivd:power xdivi:power xcreg:power xcph:power xctl:power
.endc
.end
