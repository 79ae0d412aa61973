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

* filter the kickback
* The comparator's source node jumps by about 0.5 V when it is enabled and kicks VTH through the pair's gate.
* With 2 pF the kick stays near 10 mV, and VTH still settles within about 1 us of EN.
XCF VTH VSS cap_cmim w=36u l=36u $ about 2 pF against 90 kOhm

* estimated wire load
CWIRE VTH VSS 10f
.ends vin_divider
