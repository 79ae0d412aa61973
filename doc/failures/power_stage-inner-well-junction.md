# Well junctions on the power stage's inner nets

The generated well netlist held only the flying capacitors' wells on TOPA and TOPB. The other drawn n-wells were missing, among them the VH well of both delivery switches (31.8 by 11.2 um), whose rail otherwise couples only to moving nodes and was kicked from 1.18 to 1.38 V at each turn-off of a delivery switch.

The wells on VDD, VIN and VDRV are ports of the stage, so the layout script now writes them as isolbox instances beside TOPA and TOPB. VH, VHT and the two bootstrap wells have no port. An isolbox on vh, added to the merged extraction, was refused by signoff's pex check ("isolbox: 1 in the layout, 0 in the schematic"), because the project's extraction must match the schematic device for device, and a port only for a junction would change the stage's ports.

These four wells are therefore written as capacitors to VSS that tools/merge_extracted.py adds to the extraction. Each is the kit's isolbox outer junction (area, sidewall and corner terms at zero xd) for the drawn rectangle, linearised at 1.2 V of reverse bias, the lowest level of these nets while the pump runs. VH gets 47.9 fF, VHT 11.1 fF and each bootstrap well 14.0 fF. At 1.4 V the same junctions are about 3% smaller, and their leakage, a few pA, is left out.

A first attempt to rebuild the merged netlist in the planted layout fault's build (make extracted) failed the fault outright, because signoff's extraction stops on a layout that does not match. The fault keeps make gds, and Magic's LVS of the drawn layout catches it.
