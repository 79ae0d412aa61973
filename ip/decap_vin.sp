* VIN decoupling capacitor

.subckt decap_vin VIN EN VSS

* Switch gate drive in the VIN domain
* With EN low the switched part leaks down to 0.2 to 0.5 V, and a hard turn-on would
* pull VIN down to it. The gate therefore falls through a resistor, and XCM feeds the
* capacitor's rise back to the gate, which limits the recharge rate. The switch is
* fully on 0.5 to 1.5 us after EN. The pull-up stays strong, so EN low opens the
* switch at once.
XIP ENB EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
XIN ENB EN PULL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRP PULL VSS VSS rhigh w=0.5u l=20u b=0 $ about 65 kOhm, sets the slope with XCM
XCM ENB CAP cap_cmim w=40u l=40u $ about 2.4 pF, bottom plate on CAP

* Power-down switch
* The thin oxide tunnels about 2.4 uA per nF at ff, 50 C and 0.7 V, so most of it is cut off
* while EN is low. About 5 ohm on, small beside the 24 ohm of the cells, so the
* charge pulses still come from the capacitor.
XSW CAP ENB VIN VIN sg13_lv_pmos w=800u l=0.13u ng=80

* PMOS in inversion, about 1 nF at VIN 0.85 V
* About 400 pF stays on VIN without the switch. The controller leaves reset and the
* first transfers start before the switched part has caught up at ss_cold, and without
* that charge on VIN their pulses pulled it below 0.5 V.
* Thin oxide gives 12.4 fF/um2 and tunnels 5.6 nA per 100 um2 at ff, 50 C and 0.831 V;
* thick oxide gives 4.2 fF/um2 there (3.8 at 0.7 V) and does not tunnel. 240 thin
* units (1.35 uA at ff_hot's open circuit) keep the off current under 2 uA with the
* switched part's 0.36 uA, and 275 thick units make up the other 92 thin units' charge
* there (92 x 12.4 / 4.2 is about 272). With 276 the transient operating point of one
* mismatch sample at ss_cold failed to converge; 275 converges in every sign-off deck.
XCF VIN VSS VIN VIN sg13_lv_pmos w=10u l=10u ng=1 m=240
XCH VIN VSS VIN VIN sg13_hv_pmos w=10u l=10u ng=1 m=275
XC CAP VSS CAP CAP sg13_lv_pmos w=10u l=10u ng=1 m=500
.ends decap_vin
