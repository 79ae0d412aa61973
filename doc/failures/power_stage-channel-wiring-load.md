# Power stage gate energy raised by the routing channel

The first layout that passed DRC and LVS gave 2.17 pJ of gate and bootstrap energy per transfer at tt on its extracted netlist (power_stage_char, commit 256edaf), against 1.56 pJ on the schematic and the 1.9 pJ row. Its channel held one metal3 track a net, 45 um high, so every pin's wire crossed most of the other tracks, and the logic nets of each half carried 450 to 530 fF of wiring. The tracks are now packed, so nets whose spans do not overlap share a track, half B is mirrored so each half's drivers end beside their switches, and each bootstrap capacitor sits beside its own half. The channel is 17 um high, the wiring of each half's logic is 340 to 370 fF, and the figure at tt is 1.84 pJ (commit f187de0).

Those figures came from a bench whose gate-energy stage left its bottom plates floating, which let the flying capacitors' tunnelling current and a pull-up held off from VIN draw charge from VDD. With the bottom plates held as in operation (commit b2f9366) the figure at tt is 1.16 pJ on the schematic and 1.44 pJ extracted.
