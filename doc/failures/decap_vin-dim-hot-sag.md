# decap_vin: VIN sags at ff_hot and 60% light while the decap recharges

At ff_hot and 60% light the cells give about 0.77 V at open circuit and only about 0.35 mA at 0.70 V, since the shunt takes half of the photocurrent. In the first 3 us of the enable testbench at 30 uW, the switched 600 pF of decap_vin recharged from 0.47 V and pulled VIN to 0.651 V with a 32 kOhm gate resistor, 0.660 V with 45 kOhm and 0.671 V with 65 kOhm, about 0.3 us after EN. A slower soft start barely helps there, since the lowest VIN moves by 20 mV over a factor of two in the resistor, while at ss_cold it leaves the decap behind when the transfers start (0.724 V with 65 kOhm against 0.771 V with 45 kOhm, same testbench, 60% light and 30 uW). The design keeps 65 kOhm. At this corner the ordinary transfers also take VIN to about 0.69 V in the first microsecond, so no soft start of the decap alone can hold VIN above 0.70 V there. The level shifter's EN threshold at ff and 50 C is 0.40 V.
