# Routes to the drawn power stage had no wire load

When the macro's benches moved to the merged extraction of the drawn power stage, the body dropped its wire estimates on P1, P3 and SH (20 fF each), CHA and CHB (15 fF each) and SENSE (10 fF), together with the estimates of the stage's own nets. The extraction ends at the stage's pins, though, and the routes from the schematic controller and the phase comparator to those pins were then in no netlist. P1 and P3 each join three pins of the stage that lie up to 175 um apart along its channel, so their routes are the longest in the macro. The omission left about 160 fJ a cycle out of every macro figure (about 0.9 uW at 400 uW and tt) and made the P1, P3 and SH edges through the controller's stacked drivers slightly fast.

The body now states a floorplan, with the controller and the phase comparator placed below the stage's channel edge and the routes in a bus at 1 um pitch. Each route gets one capacitor from its length at 0.15 fF/um. Magic with the kit's extraction rules gives 0.125 fF/um for a 0.3 um Metal3 wire and 0.149 fF/um for a Metal4 wire in such a bus, against 0.066 fF/um for a lone Metal3 wire.

| Route | Length | Load |
|---|---|---|
| P1 | 230 um | 34.5 fF |
| P3 | 220 um | 33 fF |
| CHA | 100 um | 15 fF |
| CHB | 100 um | 15 fF |
| SH | 35 um | 5.3 fF |
| SENSE | 22 um | 3.3 fF |

The controller charges the first five from VDD. SENSE is charged from the top plates through the sense switches, so its load falls on VIN.

`signoff sim` of steady at tt, 400 uW and 100% light on commit 21c45a8 gave 63.64% efficiency against 63.78% in run K, with the mean VDD at 1.2001 V and the control power 1.05 uW higher (25.18 uW).
