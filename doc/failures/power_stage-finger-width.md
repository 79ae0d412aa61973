# Delivery-switch driver finger over the kit's limit

The last inverter of the delivery-switch gate driver (XSDI2) had a single 12 um PMOS finger, above the kit's 10 um limit for a finger, which showed when the layout script drew it. ps_inv now takes ng, and XSDI2 is two fingers of 6 um (PMOS) and 3 um (NMOS), as drawn. The total widths are unchanged, and LVS of power_stage (commit 4baa5aa) matches.
