# comparator: phase comparator ends the charge near full

The steady run at 400 uW and tt on commit 5d7efe6 ended every charge at 0.987 VIN (charge_end_ratio). The top plate crossed 0.9 VIN 10 ns after charge entry, but DONE came 12 ns later. About 2 ns of that was SENSE lagging the top plate, because the 9 um2 input pair loads the 1 um sense switch, and the rest was the first and second stages slewing on 3 uA. The phase comparator instance now runs four times the current with a 2 um by 0.5 um pair and 0.3 um loads, which gives DONE 2.5 ns after the crossing and a charge end of 0.949 VIN (steady at 400 uW, tt, commit 79195be). It is enabled only during the charge, so its mean current stays within its budget. The regulation comparator keeps its own sizes through the cell's default parameters.
