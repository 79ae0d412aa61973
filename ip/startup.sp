* Start-up switch from VIN to VDD
.subckt startup VIN VDD EN RUN VSS

* invert EN in the VIN domain
XMINP enb EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1
XMINN enb EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* enable switch, n-well on VIN
XMEN mid enb VIN VIN sg13_lv_pmos w=40u l=0.13u ng=8

* pass switch, n-well on VDD
* Its gate is low only while VDD is below VIN and the controller is in reset, so
* VDD rises all the way to VIN and a charged VDD never flows back into VIN.
XMPASS VDD gate mid VDD sg13_lv_pmos w=40u l=0.13u ng=8

* compare VDD with VIN
* A PMOS mirror between the two supplies, with equal sinks that run while EN is
* high. ABOVE rises once VDD passes VIN. About 0.1 uA in each sink.
XMREF ref ref VIN VIN sg13_lv_pmos w=1u l=1u ng=1
XMCMP above ref VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XMSR1 ref EN refs VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ two 10 um in series, 20 um is out of range
XMSR2 refs EN VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
XMSC1 above EN aboves VSS sg13_lv_nmos w=0.15u l=10u ng=1
XMSC2 aboves EN VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1

* gate high when VDD is above VIN or the pump runs
XMN1P nor1 above VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN2P gateb RUN nor1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN1N gateb above VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMN2N gateb RUN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMGP gate gateb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMGN gate gateb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* estimated wire loads
CWMID mid VSS 10f
CWGATE gate VSS 10f
CWENB enb VSS 2f
CWREF ref VSS 2f
CWABOVE above VSS 2f
CWNOR nor1 VSS 1f
CWGATEB gateb VSS 2f
CWREFS refs VSS 0.5f
CWABOVES aboves VSS 0.5f
.ends startup
