* Doubler power stage

* Logic cells
.subckt ps_inv IN OUT VP VN wp=1u wn=0.5u l=0.13u ng=1
XP OUT IN VP VP sg13_lv_pmos w={wp} l={l} ng={ng}
XN OUT IN VN VN sg13_lv_nmos w={wn} l={l} ng={ng}
.ends ps_inv

.subckt ps_nand2 A B OUT VP VN wp=1u wn=1u
XPA OUT A VP VP sg13_lv_pmos w={wp} l=0.13u
XPB OUT B VP VP sg13_lv_pmos w={wp} l=0.13u
XNA OUT A MID VN sg13_lv_nmos w={wn} l=0.13u
XNB MID B VN VN sg13_lv_nmos w={wn} l=0.13u
.ends ps_nand2

.subckt ps_nor2 A B OUT VP VN wp=2u wn=0.5u
XPA MID A VP VP sg13_lv_pmos w={wp} l=0.13u
XPB OUT B MID VP sg13_lv_pmos w={wp} l=0.13u
XNA OUT A VN VN sg13_lv_nmos w={wn} l=0.13u
XNB OUT B VN VN sg13_lv_nmos w={wn} l=0.13u
.ends ps_nor2

* Delay of about 1 ns at tt
.subckt ps_delay IN OUT VP VN
XD1 IN MID VP VN ps_inv wp=0.6u wn=0.3u l=1.5u
XD2 MID OUT VP VN ps_inv wp=0.6u wn=0.3u l=1.5u
.ends ps_delay

* One half of the doubler
.subckt ps_half VIN VDRV VDD VH EN ENB SC SD UP DN TOP BOT SENSE VSS

* Flying capacitor
* Gate is the bottom plate, so the n-well rides on the top plate. 72 units of
* 100 um2 give 88 pF in inversion, about 78 pF over the tt swing (0.35 V to
* 0.77 V) and 59 pF over the ss_cold swing (0.16 V to 0.9 V), which dips into
* depletion.
XCF TOP BOT TOP TOP sg13_lv_pmos w=10u l=10u ng=1 m=72

* The top-plate wells' junction to the substrate is not in this cell. The
* power_stage_wells subcircuit, written from the drawn wells, hangs it on TOPA
* and TOPB at the level above.

* Charge switch
* About 50 ohm at tt mid-charge, with the gate near 1.85 VDD.
XSC VIN GATE TOP VSS sg13_hv_nmos w=100u l=0.45u ng=10

* Sense switch onto the shared SENSE net
XSN TOP GATE SENSE VSS sg13_hv_nmos w=1u l=0.45u ng=1

* Bootstrap sequencing
* LIFT rises after the gate has been connected to BOOT and falls before it is
* released, so the gate driver never conducts from a lifted BOOT to ground.
XSCD SC SCDEL VDD VSS ps_delay
XLN SC SCDEL LIFTB VDD VSS ps_nand2 wp=1u wn=1u
XLI1 LIFTB LIFT1 VDD VSS ps_inv wp=2u wn=1u
XLI2 LIFT1 LIFTX VDD VSS ps_inv wp=2u wn=1u
XLI3 LIFTX LIFT VDD VSS ps_inv wp=8u wn=4u
XGN SC SCDEL GIN VDD VSS ps_nor2 wp=2u wn=0.5u

* Bootstrap capacitor, refreshed to VDD
* Sized well above the gate load, so the lifted gate reaches about 1.85 VDD.
XCB BOOT LIFT cap_cmim w=36u l=36u
XPR BOOT GATE VDD BOOT sg13_hv_pmos w=2u l=0.4u ng=1

* Gate driver between BOOT and ground
XPG GATE GIN BOOT BOOT sg13_hv_pmos w=4u l=0.4u ng=1
XNG GATE GIN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* Delivery switch
* Its gate falls one delay after SD, so the top plate is above VDD first.
XSDD SD SDDEL VDD VSS ps_delay
XSDN SD SDDEL SDGB VDD VSS ps_nand2 wp=2u wn=2u
XSDI1 SDGB SDG1 VDD VSS ps_inv wp=2u wn=1u
* Two fingers, since a finger of the kit's lv MOS is at most 10 um wide
XSDI2 SDG1 SDG VDD VSS ps_inv wp=12u wn=6u ng=2
XSD VDD SDG TOP VH sg13_hv_pmos w=120u l=0.4u ng=12

* Bottom-plate pull-down
XDNI1 DN DN1 VDD VSS ps_inv wp=1u wn=0.5u
XDNI2 DN1 DNG VDD VSS ps_inv wp=6u wn=3u
XPD BOT DNG VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4

* Bottom-plate pull-up
* Its gate is driven from VIN, so it stays off while VDD is collapsed or EN is low.
* The gate driver sits on VIN rather than VDRV, to keep VDRV the output stage alone.
XUPN UP EN UPG VIN VSS ps_nand2 wp=3u wn=3u
XPU BOT UPG VDRV VDRV sg13_lv_pmos w=50u l=0.13u ng=10

* Power-down hold
XHD BOT ENB VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
.ends ps_half

* Power stage
.subckt power_stage VIN VDRV VDD SCA SCB SDA SDB UPA UPB DNA DNB SH EN SENSE TOPA TOPB VSS

* Halves
XA VIN VDRV VDD VH EN ENB SCA SDA UPA DNA TOPA BOTA SENSE VSS ps_half
XB VIN VDRV VDD VH EN ENB SCB SDB UPB DNB TOPB BOTB SENSE VSS ps_half

* Enable inverter in the VIN domain
XENI EN ENB VIN VSS ps_inv wp=0.5u wn=0.5u

* Sharing switch and SENSE clamp
* The sharing switch's turn-on waits one delay after SH, because the delivery
* switch's larger driver turns off later than the controller's gap at ff_hot.
* Its turn-off does not wait.
XSHD SH SHDEL VDD VSS ps_delay
XSHN SH SHDEL SH1 VDD VSS ps_nand2 wp=1u wn=1u
XSHI2 SH1 SHG VDD VSS ps_inv wp=4u wn=2u
XSW BOTA SHG BOTB VSS sg13_lv_nmos w=10u l=0.13u ng=2
XCL SENSE SHG VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* Well rail VH, the larger top plate and then the larger of that and VDD
XVH1 VHT TOPB TOPA VHT sg13_hv_pmos w=1u l=0.4u ng=1
XVH2 VHT TOPA TOPB VHT sg13_hv_pmos w=1u l=0.4u ng=1
XVH3 VH VDD VHT VH sg13_hv_pmos w=1u l=0.4u ng=1
XVH4 VH VHT VDD VH sg13_hv_pmos w=1u l=0.4u ng=1
.ends power_stage
