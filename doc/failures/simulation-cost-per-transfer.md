# A transfer costs about 1,650 time points, and the controller holds less than half of them

The sign-off's macro runs are counts of transfers, and each transfer costs about the same number of accepted time points whatever the load. Cutting the count of transfers a run needs (the near-state start, the window check, the shorter overload, load-step and enable schedules) has gone as far as the steady measurement's settling rules allow: a steady run at 30 or 200 uW now holds 28 transfers, of which the measurement needs six to skip and 16 periods to average. The remaining lever is the cost of one transfer.

## Where the points of a transfer go

The run is the steady deck of commit e56c91f at tt, 200 uW and 100% light, with the sign-off's options, run by hand on one thread for the first 3 us with every node saved. It took 22,567 accepted and 9,196 rejected time points and 97,795 Newton iterations. Of the accepted points after 1.5 us, 48% are steps under 10 ps and 35% steps of 10 to 50 ps.

One regulated transfer, from the sharing entry at 2,290.5 ns to the next at 2,484.9 ns, holds 1,664 accepted points. Consecutive steps under 50 ps fall into these bursts:

| Burst | Points | Length | What moves |
| --- | --- | --- | --- |
| sharing entry | 347 | 3.3 ns | gob, the S1 and S2 latches, the decode, the timers' reset, the phase drivers |
| sharing drivers of the power stage | 102 | 2.0 ns | SH driver, SD delay |
| charge entry | 414 | 4.3 ns | shb, goa, the S2 and S3 latches, the decode, the time-out node, the bottom-plate drivers |
| lift of the delivering half | 145 | 2.1 ns | bootstrap lift chain, SD gate |
| end of charge | 250 | 2.5 ns | phase comparator, DONE, the time-out node, end, CH, PEN |
| charge-switch and gate delays after the end | 65 | 1.7 ns | the power stage's delay cells |
| hold-off | 25 | 0.9 ns | hnode, holdb, hold |
| REG before gob | 17 | 0.6 ns | REG, the gob stack |

About 300 further points are longer steps between the bursts. Within a burst the step stays near 10 ps, so a burst costs in proportion to its length, which is the depth of the logic cascade that it holds: each stage adds 5 to 15 points. The power stage's own delay cells and drivers, which set its dead times and are drawn, hold about 350 of the points. The controller and the comparators hold the rest.

## A leaner charge-entry gate

The controller decoded the charge entry as goa = shok and RUN and holdb, from a NAND3 and an inverter, with shok the inverse of shb. The same function is goa = not (shb or rst or hold), one NOR3 on signals that already exist, which takes two inverter stages out of the charge-entry cascade and four devices out of the controller (181 to 177 PSP instances). On the same 3 us deck:

| Controller | Accepted points | Rejected points | Newton iterations | Points a transfer (entries 6 to 13) | Mean VDD after 1.5 us |
| --- | --- | --- | --- | --- | --- |
| commit e56c91f | 22,567 | 9,196 | 97,795 | 1,662 | 1.19908 V |
| NOR3 charge-entry gate | 21,918 | 8,890 | 94,825 | 1,612 | 1.19921 V |

The gate saves 2.9% of the points and 3.0% of the iterations, and the controller keeps it. With it, the controller bench (`make blocks`, commit f4fc3f7) met its four rows at tt, ss_cold and ff_hot, with no order error, the wait held, a break before make of 0.419 to 0.802 ns and 140 to 226 transitions. The hold-off was 51.5, 67.6 and 40.7 ns and the sharing delay 11.1, 15.2 and 8.5 ns at those corners.

## What this leaves

No other pair of stages in the controller merges as freely. gob = hold and end and REG and shb would need inverters on REG and shb to become a NOR, the hold-off and time-out need their inverters to sharpen slow RC ramps (the stall of the hold-off ramp is recorded in the notes on the simulator stops), and the power stage's delay cells are drawn. Merges of this kind therefore give a few percent each, and a sign-off three times cheaper would need a controller and drivers with about half the stages in series in each transfer.
