# comparator: supply current while disabled

The first enable scheme cut the tail with one series switch and clamped FIRST low. With EN low the comparator still drew current at tt. MIRROR drifted low, so ML2 fed the FIRST clamp, and holding MIRROR high instead opened a second path from MIRROR through M1, the floating common source node and M2 into the same clamp, because both pair gates stay biased by their inputs while the comparator is off. The fix gives each side of the pair its own enable switch between its source and the tail, so the two sources are separated while disabled and both clamps carry no current. The disabled current is now 0.18 nA at tt and 2.0 nA at ff_hot (`idd_off_ua`, comparator testbench, commit cb97973).
