* VIN decoupling capacitor

.subckt decap_vin VIN EN VSS

* Switch gate drive in the VIN domain
* With EN low the capacitor leaks down to about 0.33 V, and a hard turn-on would pull
* VIN down to it. The gate therefore falls through a resistor, and XCM feeds the
* capacitor's rise back to the gate, which limits the recharge to well under 1 mA for
* about 1 us. The switch is fully on about 1.5 us after EN. The pull-up stays strong,
* so EN low opens the switch at once.
XIP ENB EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
XIN ENB EN PULL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRP PULL VSS VSS rhigh w=0.5u l=20u b=0 $ about 65 kOhm, sets the slope with XCM
XCM ENB CAP cap_cmim w=40u l=40u $ about 2.4 pF, bottom plate on CAP

* Power-down switch
* The 1 nF of thin oxide tunnels about 4.7 uA at ff and 50 C with VIN at open
* circuit, so it is cut off while EN is low. About 5 ohm on, small beside the
* 24 ohm of the cells, so the charge pulses still come from the capacitor.
XSW CAP ENB VIN VIN sg13_lv_pmos w=800u l=0.13u ng=80

* Thin-oxide PMOS in inversion, about 1 nF at VIN 0.85 V
XC CAP VSS CAP CAP sg13_lv_pmos w=10u l=10u ng=1 m=832
.ends decap_vin
