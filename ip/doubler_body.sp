* Drylight-Doubler block instances
* Shared by the doubler subcircuit and by the steady testbench, which places these
* instances at its top level so that ngspice can probe each block's pin power.

* Bias and dividers
xbias NBIAS VDD VSS bias
xdivd VDD HALF VSS vdd_divider
xdivi VIN VTH ENH VSS vin_divider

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
xdec VIN ENH VSS decap_vin

* Floorplan of the routes to the power stage
* The controller (about 40 by 30 um) is placed below the stage's bottom edge, 100 to 140 um
* from its left edge, with the phase comparator beside it at 140 to 160 um and the other
* schematic blocks to its left. The stage's pins are metal3 tracks in its channel, 14 to 27 um
* above that edge. Each route runs in a bus at 1 um pitch, 4 um below the edge, and rises to
* its tracks across the stage's nmos row. Magic with the kit's extraction rules gives 0.125 and
* 0.149 fF/um for a 0.3 um Metal3 and Metal4 wire in such a bus, so every route takes
* 0.15 fF/um, the figure of the controller's own estimates.

* Controller to the stage, driven from VDD
cw_p1 P1 VSS 34.5f $ 230 um at 0.15 fF/um, bus from DNA to SDB with three taps
cw_p3 P3 VSS 33f $ 220 um at 0.15 fF/um, bus from SDA to DNB with three taps
cw_sh SH VSS 5.3f $ 35 um at 0.15 fF/um, straight up into the channel
cw_cha CHA VSS 15f $ 100 um at 0.15 fF/um, to the right end of the SCA track
cw_chb CHB VSS 15f $ 100 um at 0.15 fF/um, to the left end of the SCB track

* Phase comparator to the stage
* SENSE is charged from the top plates through the sense switches, so its route loads VIN.
cw_sense SENSE VSS 3.3f $ 22 um at 0.15 fF/um, straight up to the SENSE track

* Estimated wire loads between schematic blocks
cw_done DONE VSS 5f
cw_reg REG VSS 5f
cw_pen PEN VSS 5f
cw_half HALF VSS 5f
cw_vth VTH VSS 5f
cw_nbias NBIAS VSS 10f
cw_run RUN VSS 5f

* EN held through short drops
* Placed last, so that the mismatch draws of the blocks above keep their order.
xhold VIN EN ENH VSS enable_hold
