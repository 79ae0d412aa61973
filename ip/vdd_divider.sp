* Compensated half-supply divider
.subckt vdd_divider VDD HALF VSS

* divide by two
* Upper and lower units alternate in this list so that they are placed interleaved.
XRU1 VDD UPPER1 VSS rhigh w=0.5u l=22.5u b=3 $ 300 kOhm unit, eight give 2.4 MOhm
XRL1 HALF LOWER1 VSS rhigh w=0.5u l=22.5u b=3 $ same unit
XRU2 UPPER1 UPPER2 VSS rhigh w=0.5u l=22.5u b=3 $ same unit
XRL2 LOWER1 LOWER2 VSS rhigh w=0.5u l=22.5u b=3 $ same unit
XRU3 UPPER2 UPPER3 VSS rhigh w=0.5u l=22.5u b=3 $ same unit
XRL3 LOWER2 LOWER3 VSS rhigh w=0.5u l=22.5u b=3 $ same unit
XRU4 UPPER3 HALF VSS rhigh w=0.5u l=22.5u b=3 $ same unit
XRL4 LOWER3 VSS VSS rhigh w=0.5u l=22.5u b=3 $ same unit

* compensate the string
* Both top plates sit on HALF, so the bottom-plate parasitic falls on VDD and VSS and leaves the ratio alone.
XCU HALF VDD cap_cmim w=26u l=26u $ about 1 pF, far above the 70 fF on HALF
XCL HALF VSS cap_cmim w=26u l=26u $ equal to XCU

* estimated wire load
CWIRE HALF VSS 10f
.ends vdd_divider
