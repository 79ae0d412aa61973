* VIN to VDD level shifter
.subckt level_shifter VIN VDD IN OUT OUTB VSS

* invert input in its own domain
XMINP inb IN VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1
XMINN inb IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* cross-coupled load
* Long, narrow PMOS so that a pull-down gated by VIN = 0.63 V still wins against VDD = 1.24 V.
XMLA OUTB OUT VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
XMLB OUT OUTB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1

* pull-downs
XMDA OUTB IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMDB OUT inb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* estimated wire loads
CWINB inb VSS 1.5f
CWOUT OUT VSS 3f
CWOUTB OUTB VSS 1.5f
.ends level_shifter
