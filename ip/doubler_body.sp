* Drylight-Doubler block instances
* Shared by the doubler subcircuit and by the steady testbench, which places these
* instances at its top level so that ngspice can probe each block's pin power.

* Bias and dividers
xbias NBIAS VDD VSS bias
xdivd VDD HALF VSS vdd_divider
xdivi VIN VTH EN VSS vin_divider

* Comparators
xcreg VREF HALF REG VDD NBIAS VDD VSS comparator
xcph SENSE VTH DONE PEN NBIAS VDD VSS comparator current=4 pair_width=2u pair_length=0.5u load_length=0.3u

* Controller and start-up
xctl VIN VDD EN REG DONE P1 P3 SH CHA CHB PEN RUN VSS controller
xsu VIN VDD EN RUN VSS startup

* Power stage and input decoupling
.include power_stage_wells.sp
xps VIN VIN VDD CHA CHB P3 P1 P3 P1 P1 P3 SH EN SENSE TOPA TOPB VSS power_stage
xpsw TOPA TOPB VDD VIN VIN VSS power_stage_wells
xdec VIN EN VSS decap_vin

* Estimated wire loads
cw_done DONE VSS 5f
cw_reg REG VSS 5f
cw_pen PEN VSS 5f
cw_half HALF VSS 5f
cw_vth VTH VSS 5f
cw_nbias NBIAS VSS 10f
cw_run RUN VSS 5f
