* Enable hold
.subckt enable_hold VIN EN ENH VSS

* invert EN
XMIP enb EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1
XMIN enb EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* charge the hold node while EN is high
XMCH hold enb VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 $ a few ns into XCH at VIN 0.63 V

* bleed it while EN is low
* EN falling leaves ENH high for 2 to 4 us, longer than the short drops that leave the
* controller's power-on delay charged, so the divider and the decap switch ride through them.
XMBL bleed enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XRB1 hold bleed1 VSS rhigh w=0.5u l=160u b=0 $ four in series, about 2 MOhm at typical sheet
XRB2 bleed1 bleed2 VSS rhigh w=0.5u l=160u b=0
XRB3 bleed2 bleed3 VSS rhigh w=0.5u l=160u b=0
XRB4 bleed3 bleed VSS rhigh w=0.5u l=160u b=0
XCH hold VSS cap_cmim w=37u l=37u $ about 2 pF

* square the output
XMSP holdb hold VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1
XMSN holdb hold VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMOP ENH holdb VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
XMON ENH holdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* estimated wire loads
CWHOLD hold VSS 2f
CWHOLDB holdb VSS 1f
CWENH ENH VSS 5f
.ends enable_hold
