* VIN decoupling capacitor

.subckt decap_vin VIN EN VSS

* Enable inverter in the VIN domain
XIP ENB EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
XIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Power-down switch
* The 1 nF of thin oxide tunnels about 4.7 uA at ff and 50 C with VIN at open
* circuit, so it is cut off while EN is low. About 5 ohm on, small beside the
* 24 ohm of the cells, so the charge pulses still come from the capacitor.
XSW CAP ENB VIN VIN sg13_lv_pmos w=800u l=0.13u ng=80

* Thin-oxide PMOS in inversion, about 1 nF at VIN 0.85 V
XC CAP VSS CAP CAP sg13_lv_pmos w=10u l=10u ng=1 m=832
.ends decap_vin
