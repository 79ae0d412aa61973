* Bias current reference
.subckt bias NBIAS VDD VSS

* beta-multiplier core
XMN1 NBIAS NBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 $ mirror unit, long for matching
XMN2 PB NBIAS SOURCE VSS sg13_lv_nmos w=2u l=2u ng=1 m=4 $ four units, weak inversion
XRS SOURCE VSS VSS rhigh w=0.5u l=24u b=1 $ about 160 kOhm for 0.38 uA a branch at tt
XMP1 NBIAS PB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 $ wide enough to run from 0.8 V
XMP2 PB PB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 $ matches XMP1

* start-up
* The pull-up is ten 10 um PMOS in series, 100 um in all, so it sources only tens of nA that MK
* sinks once the core runs. The model is valid to 10 um, so one long device is not used.
XMW1 KICK VSS WEAK1 VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ longest valid unit
XMW2 WEAK1 VSS WEAK2 VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ same unit
XMW3 WEAK2 VSS WEAK3 VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ same unit
XMW4 WEAK3 VSS WEAK4 VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ same unit
XMW5 WEAK4 VSS WEAK5 VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ same unit
XMW6 WEAK5 VSS WEAK6 VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ same unit
XMW7 WEAK6 VSS WEAK7 VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ same unit
XMW8 WEAK7 VSS WEAK8 VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ same unit
XMW9 WEAK8 VSS WEAK9 VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ same unit
XMW10 WEAK9 VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ same unit
XMK KICK NBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 $ one mirror unit, far above the pull-up
XMS PB KICK VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 $ pulls PB low while the core is off

* estimated wire loads
* The core and the start-up devices sit beside the row of ten stack units, about 110 um
* long. A core net runs about 10 um of Metal1 (1.5 fF), PB about 13 um (2 fF), and each
* stack node joins two neighbours over about 2 um (0.3 fF). NBIAS runs to both comparators.
CWIRE NBIAS VSS 20f
CWKICK KICK VSS 1.5f
CWPB PB VSS 2f
CWSOURCE SOURCE VSS 1.5f
CWWEAK1 WEAK1 VSS 0.3f
CWWEAK2 WEAK2 VSS 0.3f
CWWEAK3 WEAK3 VSS 0.3f
CWWEAK4 WEAK4 VSS 0.3f
CWWEAK5 WEAK5 VSS 0.3f
CWWEAK6 WEAK6 VSS 0.3f
CWWEAK7 WEAK7 VSS 0.3f
CWWEAK8 WEAK8 VSS 0.3f
CWWEAK9 WEAK9 VSS 0.3f
.ends bias
