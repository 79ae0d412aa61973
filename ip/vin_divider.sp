* Gated nine-tenths input divider
.subckt vin_divider VIN VTH EN VSS

* upper unit
XRU1 VIN VTH VSS rhigh w=0.5u l=10u b=2 $ 100 kOhm unit, ten give 1 MOhm

* lower string
XRL1 VTH LOWER1 VSS rhigh w=0.5u l=10u b=2 $ same unit
XRL2 LOWER1 LOWER2 VSS rhigh w=0.5u l=10u b=2 $ same unit
XRL3 LOWER2 LOWER3 VSS rhigh w=0.5u l=10u b=2 $ same unit
XRL4 LOWER3 LOWER4 VSS rhigh w=0.5u l=10u b=2 $ same unit
XRL5 LOWER4 LOWER5 VSS rhigh w=0.5u l=10u b=2 $ same unit
XRL6 LOWER5 LOWER6 VSS rhigh w=0.5u l=10u b=2 $ same unit
XRL7 LOWER6 LOWER7 VSS rhigh w=0.5u l=10u b=2 $ same unit
XRL8 LOWER7 LOWER8 VSS rhigh w=0.5u l=10u b=2 $ same unit
XRL9 LOWER8 GATED VSS rhigh w=0.5u l=10u b=2 $ same unit

* gate the string
* EN is only VIN high (0.63 V at least), so the switch is sized to stay far below one unit.
XMG GATED EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ on resistance well under 1% of the lower string

* compensate the string
* VIN droops by 30 to 60 mV during each charge, and VTH must follow at once, so the
* capacitors divide by ten like the string. Together they still hold the kick from
* the comparator's enable to a few mV.
XCU VTH VIN cap_cmim w=35u l=35u $ 1.84 pF, bottom plate on VIN
XCL VTH VSS cap_cmim w=11u l=11u $ 0.18 pF, a ninth of XCU less the wire and gate load on VTH

* estimated wire load
CWIRE VTH VSS 10f
.ends vin_divider
