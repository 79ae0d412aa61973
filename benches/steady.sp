* Drylight-Doubler steady state
.include pv_stack.sp
.include ../ip/controller.sp
.include ../ip/doubler_body.sp

.param load_power = {load_uw * 1e-6}
.param rload = {1.44 / max(load_power, 1e-9)}
* A chunk is short (0.48 us at 200 uW, 3.2 us at 30 uW), so a run stops soon after its
* target entry of S1 instead of running on to the end of a long chunk.
.param chunk = {2 * 40e-12 * 1.2 / max(load_power, 5e-6)}
* Entries of S1 to run at least
* The loop below also waits until its window starts four entries after regulation
* engages, and runs a pump that never satisfies REG for unregulated_rises entries, so
* the count above 50 uW is only a floor. At 30 uW, 14 entries were enough in every run
* of run F that ngspice did not stop.
.param rises = {load_uw > 50 ? 12 : 14}
.csparam rload = {rload}
.csparam chunk = {chunk}
.param ref_ohm = 10k
.param enable_ohm = 1k
.csparam rises = {rises}
.csparam ref_ohm = {ref_ohm}
.csparam enable_ohm = {enable_ohm}

* Settling check and its bounds
* The deck stops at half of the measurement's 0.1 point limit, so the longer
* window that the measurement takes is settled too.
.param window_rises = 8
.param settle_pct = 0.05
.param cvin = 1n
.param max_chunks = 400
* A run whose VIN has not settled by this entry of S1 is given up, and its measurement
* refuses it. At 400 uW VIN settled at entry 36 at ss_cold, and at ff_hot, where the pump
* cannot hold VDD and VDD creeps up for the whole run, only at entry 52 (run J).
.param max_target = {load_uw > 300 ? 64 : rises + 24}
* The measurement skips six transfers after regulation engages, three entries of S1 and
* three of S3, so the window's first entry must be at least the fourth S1 entry after it.
* A run whose pump never satisfies REG is judged on its second half, which needs the six
* transfers and 16 periods, so it runs at least 24 entries.
.param skip_rises = 3
.param unregulated_rises = 24
.csparam window_rises = {window_rises}
.csparam settle_pct = {settle_pct}
.csparam cvin = {cvin}
.csparam max_chunks = {max_chunks}
.csparam max_target = {max_target}
.csparam skip_rises = {skip_rises}
.csparam unregulated_rises = {unregulated_rises}

* Macro ground
vground VSS 0 0

* PV stack with its current read
xpv pv 0 pv_stack light={light}
vpv pv VIN 0

* Reference, enable edge and load
* EN rises after an operating point with the macro off, because the running
* ring has no operating point of its own.
vref_source ref_source 0 0.6
rref ref_source VREF {ref_ohm}
venable enable_ramp 0 pwl(0 0 10n 0 11n 1)
ben en_source 0 v = v(VIN) * v(enable_ramp)
ren en_source EN {enable_ohm}
rl VDD 0 {rload}
cl VDD 0 2n

* Start near the running state
* VDD starts higher than 1.2 V by the load's charge over 0.5 us, about two thirds of the
* controller's power-on delay (the first transfer followed EN by 0.73 to 0.78 us at tt), so
* only the last third of the delay leaves a short catch-up, and VDD still dips below its
* regulated ripple before the pump starts. Half A, which delivers first, starts charged to
* 0.9 of the corner's VIN, so the first transfer is a real one.
.param vdd_start = {1.2 + load_power / 1.2 * 0.5u / 2n}
.ic v(VDD)={vdd_start} v(TOPA)={0.9 * vin}

* Power of every block
* The wire loads of the body, about 146 fF in all, are not probed, because
* every probe adds nodes and moves the "timestep too small" stops. A window
* that begins and ends at the same state leaves them at the same levels, and
* even 0.5 * 146 fF * (1.2 V)^2 = 0.1 pJ over a 1 us window is 0.1 uW.
.probe p(xps) p(xdec) p(xsu) p(xbias) p(xdivd) p(xdivi) p(xcreg) p(xcph) p(xctl) p(xhold)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Switch gates inside the power stage
* These are the flat names of the extracted power stage. The schematic's are
* xps.xa.sdg and xps.xb.sdg, with xps.shg unchanged.
set sd_node_a = xps.xa_sdg
set sd_node_b = xps.xb_sdg
set sh_node = xps.shg

save v(vdd) v(vin) i(vpv) v(ref_source) v(vref) v(en_source) v(en) v(p1) v(p3) v(sh) v(reg) v(cha) v(chb) v(done) v(topa) v(topb)
save v($sd_node_a) v($sd_node_b) v($sh_node) v(xctl.fastb)
save xps:power xdec:power xsu:power xbias:power xdivd:power xdivi:power xcreg:power xcph:power xctl:power xhold:power

* Run in chunks until VIN has settled after enough transfers
* The window is the last window_rises entries of S1, ending at entry number
* target. A window whose VIN decap energy is too large moves target on by one
* A-B pair of transfers, and a new chunk runs once target lies beyond the run.
let tcheck = chunk
let target = rises
let chunks = 0
let settled = 0
let drift_pct = -1
stop when time > $&tcheck
tran 10n 5m
while chunks < max_chunks
  let transfers = -1
  meas tran transfers when v(p1)=0.6 rise=$&target
  if transfers > 0

    * Find where regulation engages, as the measurement does
    * These are vector operations rather than measures, because a measure that finds
    * nothing keeps its old value. A time of 1 s or more means none was found.
    let last = length(time) - 1
    let later = time[1,last]
    let phase1 = v(p1)
    let phase3 = v(p3)
    let request = v(reg)
    let p1_rise = (phase1[0,last-1] lt 0.6) * (phase1[1,last] ge 0.6)
    let p3_rise = (phase3[0,last-1] lt 0.6) * (phase3[1,last] ge 0.6)
    let t_begin = vecmin(later + 1 - p1_rise - p3_rise)
    let reg_end = (request[0,last-1] ge 0.6) * (request[1,last] lt 0.6) * (later gt t_begin)
    let t_engaged = vecmin(later + 1 - reg_end)
    let pv_power = v(vin) * i(vpv)

    * Try windows from window_rises entries upwards
    * Regulation can settle into a cycle of several requests, over which VIN repeats
    * only every few entries, so a window of a fixed count may never settle. Each
    * longer window starts one entry earlier, as the measurement's search does.
    let span = window_rises
    while span < target
      let window_start = target - span
      let t_first = -1
      meas tran t_first when v(p1)=0.6 rise=$&window_start
      if t_first <= 0
        echo "steady: error, no S1 entry $&window_start"
        quit 1
      end

      * Hold the window clear of the transfers that the measurement skips
      let early = p1_rise * (later gt t_engaged) * (later lt t_first)
      let early_entries = mean(early) * length(early)
      let clear = early_entries ge skip_rises
      if t_engaged ge 1
        let clear = target ge unregulated_rises
      end
      if clear eq 0
        echo "steady: S1 entry $&target, a window of $&span entries begins $&early_entries entries after regulation"
        break
      end

      let e_in = -1
      meas tran e_in integ pv_power from=$&t_first to=$&transfers
      if e_in <= 0
        echo "steady: error, no input energy over the window"
        quit 1
      end
      meas tran vin_first find v(vin) at=$&t_first
      meas tran vin_last find v(vin) at=$&transfers
      let drift_pct = 100 * 0.5 * cvin * abs(vin_last^2 - vin_first^2) / e_in
      if drift_pct < settle_pct
        let settled = 1
        break
      end
      let span = span + 1
    end
    echo "steady: S1 entry $&target, last window $&span entries, VIN decap energy $&drift_pct % of the input"
    if settled
      break
    end
    let target = target + 1
    if target > max_target
      echo "steady: VIN did not settle by S1 entry $&max_target"
      break
    end
  else
    delete all
    let tcheck = tcheck + chunk
    stop when time > $&tcheck
    resume
    let chunks = chunks + 1

    * Stop at once when the transient has given up
    let t_now = time[length(time) - 1]
    if t_now < tcheck
      echo "steady: the transient stopped at $&t_now s"
      break
    end
  end
end
if chunks >= max_chunks
  echo "steady: VIN did not settle within $&max_chunks chunks"
end

* Export for the period measurements
* The VREF and EN inputs are written as the power that the bench delivers
* into those nets, so the measurement can close the balance on them.
let ipv = i(vpv)
let iphase = xcph:power / v(vdd)
let load_ohm = 0 * time + rload
let settled_flag = 0 * time + settled
let input_ref = v(vref) * (v(ref_source) - v(vref)) / ref_ohm
let input_enable = v(en) * (v(en_source) - v(en)) / enable_ohm
let sd_gate_a = v($sd_node_a)
let sd_gate_b = v($sd_node_b)
let sh_gate = v($sh_node)
let fastb = v(xctl.fastb)
wrdata steady.dat vdd vin ipv p1 p3 sh reg cha chb done topa topb sd_gate_a sd_gate_b sh_gate fastb iphase load_ohm settled_flag input_ref input_enable xps:power xdec:power xsu:power xbias:power xdivd:power xdivi:power xcreg:power xcph:power xctl:power xhold:power
.endc
.end
