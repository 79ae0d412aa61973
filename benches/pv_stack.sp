* Two stacked indoor PV cells
* One diode for the two-cell stack, so N, EG and XTI are twice a silicon cell's.
* Photocurrent follows light and is held over temperature.
.subckt pv_stack VIN VSS light=1
iph VSS junction dc {1.707m*light}
dstack junction VSS pv_diode
rshunt junction VSS 1.46k
rseries junction VIN 24
.model pv_diode d (is=1.27n n=2.66 eg=2.24 xti=6 tnom=27)
.ends pv_stack

* The same stack with its light stepped down at t_down and back at t_up
.subckt pv_stack_stepped VIN VSS light=1 dim=0.6 t_down=20u t_up=40u
iph VSS junction pwl(0 {1.707m*light} {t_down} {1.707m*light} {t_down + 1n} {1.707m*dim} {t_up} {1.707m*dim} {t_up + 1n} {1.707m*light})
dstack junction VSS pv_diode
rshunt junction VSS 1.46k
rseries junction VIN 24
.model pv_diode d (is=1.27n n=2.66 eg=2.24 xti=6 tnom=27)
.ends pv_stack_stepped
