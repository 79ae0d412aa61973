* Bias current reference
.subckt bias NBIAS VDD VSS

* beta-multiplier core
XMN1 NBIAS NBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 $ mirror unit, long for matching
XMN2 PB NBIAS SOURCE VSS sg13_lv_nmos w=2u l=2u ng=1 m=4 $ four units, weak inversion
XRS SOURCE VSS VSS rhigh w=0.5u l=24u b=1 $ about 160 kOhm for 0.38 uA a branch at tt
XMP1 NBIAS PB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 $ wide enough to run from 0.8 V
XMP2 PB PB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 $ matches XMP1

* start-up
* The pull-up is a 100 um long PMOS, so it sources only tens of nA that MK sinks once the core runs.
XMW KICK VSS VDD VDD sg13_lv_pmos w=0.15u l=100u ng=1 $ weak pull-up
XMK KICK NBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 $ one mirror unit, far above the pull-up
XMS PB KICK VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 $ pulls PB low while the core is off

* estimated wire load to both comparators
CWIRE NBIAS VSS 20f
.ends bias
