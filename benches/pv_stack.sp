* Two stacked indoor PV cells
* One junction for the two-cell stack, so N, EG and XTI are twice a silicon cell's.
* Photocurrent follows light and is held over temperature.

* Junction of the stack
* This is the SPICE diode's equation, with its scaling of IS over temperature from
* TNOM, written as a source. The diode element stopped a trapezoidal run of the
* enable bench at ss_cold and 400 uW with "timestep too small", where the source runs on.
.param stack_is = 1.27n
.param stack_n = 2.66
.param stack_eg = 2.24
.param stack_xti = 6
.param stack_tnom = 27
.func stack_ratio() {(temper + 273.15) / (stack_tnom + 273.15)}
.func stack_vte() {stack_n * 8.6173303e-5 * (temper + 273.15)}
.func stack_is_t() {stack_is * exp((stack_ratio() - 1) * stack_eg / stack_vte() + stack_xti / stack_n * ln(stack_ratio()))}

.subckt pv_stack VIN VSS light=1
iph VSS junction dc {1.707m*light}
bstack junction VSS i = stack_is_t() * (exp(v(junction, VSS) / stack_vte()) - 1)
rshunt junction VSS 1.46k
rseries junction VIN 24
.ends pv_stack

* The same stack with its light stepped down at t_down and back at t_up
.subckt pv_stack_stepped VIN VSS light=1 dim=0.6 t_down=20u t_up=40u
iph VSS junction pwl(0 {1.707m*light} {t_down} {1.707m*light} {t_down + 1n} {1.707m*dim} {t_up} {1.707m*dim} {t_up + 1n} {1.707m*light})
bstack junction VSS i = stack_is_t() * (exp(v(junction, VSS) / stack_vte()) - 1)
rshunt junction VSS 1.46k
rseries junction VIN 24
.ends pv_stack_stepped
