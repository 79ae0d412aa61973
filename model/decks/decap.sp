* VIN decap series resistance of the doubler model
.include header.spice
.include cells.spice

* decap with EN high at the corner's VIN
* The charge pulses repeat at a few MHz, where the MOS capacitors' channels still
* look like a resistance in series with the capacitance.
vsource vin 0 dc {vin} ac 1
xdecap vin vin 0 decap_vin

.control
set num_threads=1
ac lin 3 1meg 10meg
let z = -1 / i(vsource)
let r_ohm = real(z)
let c_nf = real(-1 / (2 * pi * frequency * imag(z)) * 1e9)
print frequency r_ohm c_nf
let r_decap_ohm = r_ohm[2]
let c_decap_nf = c_nf[2]
if r_decap_ohm <= 0 or c_decap_nf <= 0
  echo "decap: error, the impedance was not read"
  quit 1
end
print r_decap_ohm c_decap_nf
.endc
.end
