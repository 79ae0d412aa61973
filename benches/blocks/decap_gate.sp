* VIN decoupling gate current

.include ../pv_stack.sp
.include ../../ip/decap_vin.sp

* Cells at open circuit
* The unloaded stack sets VIN, so the corner's temperature sets it too.
xcells cells 0 pv_stack light=1
Bramp ramp 0 v = v(cells) * min(time / 1e-7, 1)

* Supplies through 10 ohm, EN high on one unit and low on the other
Vsrc1 ramp src1 0
Rsrc1 src1 vin1 10
xon vin1 ramp 0 decap_vin

Vsrc2 ramp src2 0
Rsrc2 src2 vin2 10
Ven2 en2 0 0
xoff vin2 en2 0 decap_vin

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(cells) i(vsrc1) i(vsrc2)
tran 5n 15u

* Average the supply current once the soft start has ended
echo "decap_gate: averaging supply current from 13 us to 15 us"
let ion = 0
let ioff = 0
let vopen = 0
meas tran ion avg i(vsrc1) from=13u to=15u
meas tran ioff avg i(vsrc2) from=13u to=15u
meas tran vopen avg v(cells) from=13u to=15u
if ion <= 0 or ioff <= 0 or vopen <= 0
  echo "decap_gate: error, a measure failed or read no current"
  quit 1
end
let gate_ua = ion * 1e6
let gate_off_ua = ioff * 1e6
let vin_open_v = vopen
print vin_open_v gate_ua gate_off_ua
.endc
.end
