# vin_divider: string tapped at the wrong end

The first netlist of the gated input divider put nine units between VIN and VTH and one unit below it, so VTH sat at 0.1 VIN (85 mV at 0.85 V) instead of 0.9 VIN. The phase comparator then saw SENSE above VTH from the moment it was enabled and ended every charge state at once. The cause was a swapped string, since VTH is the fraction of VIN across the lower part of the divider. The fix places one unit between VIN and VTH and nine units plus the EN switch below it. VTH/VIN is now 0.90003 at tt (`vth_ratio`, comparator testbench, commit cb97973), and the comparator testbench prints it at every corner to catch this again.
