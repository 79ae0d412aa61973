# decap_vin: raising EN pulls VIN down onto the decap

With EN low the 1 nF decap leaks through its own gate to about 0.33 V. In the steady run at 400 uW and tt on commit 5d7efe6, the 800 um switch connected it within nanoseconds of EN, and VIN, with EN behind it, fell from 0.94 V to 0.50 V. The switch gate now falls through about 65 kOhm, and a 2.4 pF capacitor from the decap back to the gate limits its rise, so the recharge stays under 1 mA and the switch is fully on about 1.5 us after EN. The same run on commit 79195be saw VIN fall no lower than 0.74 V.
