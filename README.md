# Drylight-Doubler

Drylight-Doubler is a hard macro in IHP SG13G2 that regulates a 1.20 V supply (VDD) from two stacked indoor photovoltaic cells (VIN, 0.63 to 1.06 V). It is a 2:1 switched-capacitor doubler split into two halves that work in antiphase. Between the two transfer phases a sharing phase shorts the two bottom plates, so the half that sat at VIN hands half of its parasitic charge to the half that sat at ground. A self-timed controller of four latches runs the phases. A half stops charging when its top plate reaches 0.9 VIN, and the next transfer waits until VDD/2 falls below VREF, so the switching frequency follows the load.

Every block is a hand-written SPICE subcircuit on the kit's devices. The power stage is also drawn, by a short gdstk script, and signs off on its own with DRC, LVS and an extracted characterisation bench. Every bench of the macro simulates a merged copy of that stage's extraction, and the other blocks as schematics with estimated wire loads.

## Block diagram

```
 VIN ──┬──────────┬──────────────┬──────────────────────┬──────────── [decap_vin]
       │          │              │                      │
   [startup]  [vin_divider]  [power_stage] ───────────────────── VDD ──┬── [vdd_divider] ── HALF ──┐
       │        VTH ──┐       A: flying cap, SC, SD, bottom driver     │                            │
       └── VDD  SENSE ┤       B: flying cap, SC, SD, bottom driver     │            VREF ── [comparator: regulation] ── REG
                      │       sharing switch, VH rail, buffers         │                            │
          [comparator: phase] ── DONE ──┐   ^ P1 P3 SH CHA CHB      load: R and 2 nF                │
                 ^ PEN                  │   │                                                       │
   EN ───────────┴───────────────── [controller] ◄──────────────────────────────────────────────────┘
                                    four latches, RC delays, time-out, power-good reset
   [bias] ── NBIAS to both comparators
```

## Results

Run X is the whole of `.ci/run` on commit a788700 in a clean clone with an empty HOME and CI=true, with a copy of the shared folder beside it, alone on the machine. Every macro bench simulated the merged extraction of the drawn power stage, with the other blocks as schematics, and the table's last column names each figure's source. It took 66.3 minutes on 8 cores (Run times) and exited 0. The power stage ended SIGNOFF PASS, and the macro SIGNOFF OPEN, with every row met except enable_recovery_400u at ff_hot, which stands in `signoff/pending`. The model's goal (model_error_400u_points, at most 3) was met with 0.362 points, and the faults check caught both planted faults of the macro. Run X integrates with the trapezoidal rule where run T used Gear (Simulator settings), and its bias block carries estimated wire loads on its own nets. Each of its 158 values lies within 0.08% of run T's. Run Y, the same on commit ec9b755, which changes only bench time limits and documents after a788700, took 64.6 minutes and gave every value of run X.

| Row | Limit | Figure in run X, by corner | Condition | Source |
|---|---|---|---|---|
| vdd_mean_200u | 1.16 to 1.24 V | 1.192 to 1.202 (tt, 3 runs); 1.1924 to 1.2031 (ss_cold, 3 runs); 1.1919 to 1.1996 (ff_hot, 3 runs) | light=1.0 load_uw=200 | transistors, extracted stage |
| vdd_mean_30u | 1.16 to 1.24 V | 1.1952 to 1.2049 (tt, 3 runs); 1.1967 to 1.2069 (ss_cold, 3 runs); 1.1922 to 1.2016 (ff_hot, 3 runs) | light=0.6 load_uw=30 | transistors, extracted stage |
| regulation_400u | 1.16 to 1.24 V | 1.2001 (tt) | light=1.0 load_uw=400 | transistors, extracted stage |
| regulation_100u | 1.16 to 1.24 V | 1.205 (tt); 1.2064 (ss_cold); 1.2022 (ff_hot) | light=0.8 load_uw=100 | transistors, extracted stage |
| efficiency_400u | at least 55 % | 63.561 (tt) | light=1.0 load_uw=400 | transistors, extracted stage |
| efficiency_400u_stretch | at least 60 % | 63.561 (tt) | light=1.0 load_uw=400 | transistors, extracted stage |
| efficiency_200u | at least 50 % | 58.922 to 59.084 (tt, 3 runs); 53.623 to 53.918 (ss_cold, 3 runs); 60.726 to 61.911 (ff_hot, 3 runs) | light=1.0 load_uw=200 | transistors, extracted stage |
| control_power_400u | at most 60 uW | 25.915 (tt) | light=1.0 load_uw=400 | transistors, extracted stage |
| bottom_plate_charge | at most 0.65 | 0.50046 (tt) | light=1.0 | extracted stage alone |
| startup_settle | at most 30 us | 5.0161 (tt); 4.8587 (ss_cold); 5.3198 (ff_hot) | light=1.0 | transistors, extracted stage |
| powerdown_current | at most 5 uA | 1.7459 (ff_hot) | light=1.0 | transistors, extracted stage |
| load_step | at most 60 mV | 13.117 (tt); 17.07 (ss_cold); 7.4024 (ff_hot) | light=1.0 | transistors, extracted stage |
| bias_startup | at least 0.95 | 1 (tt); 1 (ss_cold); 1 (ff_hot) |  | schematic |
| model_efficiency_400u | no limit | 63.923 (tt) | light=1.0 | model |
| light_step_stretch | at most 60 mV | 16.74 (tt); 20.108 (ss_cold); 10.971 (ff_hot) | light=1.0 | model |
| enable_recovery_400u | 1.16 to 1.24 V | 1.2008 (tt); 1.2018 (ss_cold); 1.1162 (ff_hot, unmet and listed) | light=1.0 load_uw=400 | transistors, extracted stage |
| enable_recovery_30u | 1.16 to 1.24 V | 1.206 (tt); 1.2079 (ss_cold); 1.2029 (ff_hot) | light=0.6 load_uw=30 | transistors, extracted stage |
| enable_vin_first_400u | at least 0.7 V | 0.80644 (tt); 0.91083 (ss_cold); 0.72889 (ff_hot) | light=1.0 load_uw=400 | transistors, extracted stage |
| enable_vin_first_30u | at least 0.7 V | 0.7128 (tt); 0.72353 (ss_cold) | light=0.6 load_uw=30 | transistors, extracted stage |
| enable_vin_first_30u_hot | at least 0.65 V | 0.67027 (ff_hot) | light=0.6 load_uw=30 | transistors, extracted stage |
| enable_vin_return_400u | at least 0.7 V | 0.80675 (tt); 0.9037 (ss_cold); 0.71909 (ff_hot) | light=1.0 load_uw=400 | transistors, extracted stage |
| enable_vin_return_30u | at least 0.7 V | 0.78604 (tt); 0.9231 (ss_cold) | light=0.6 load_uw=30 | transistors, extracted stage |
| enable_vin_return_30u_hot | at least 0.65 V | 0.6982 (ff_hot) | light=0.6 load_uw=30 | transistors, extracted stage |
| overload_recovery | 1.16 to 1.24 V | 1.2055 (tt); 1.2072 (ss_cold); 1.2041 (ff_hot) | light=1.0 | transistors, extracted stage |
| pv_isc_100 | 1.638 to 1.722 mA | 1.6794 (tt) | light=1.0 | PV model alone |
| pv_voc_100 | 901 to 947.2 mV | 938.36 (tt) | light=1.0 | PV model alone |
| pv_vmpp_100 | 700.9 to 736.9 mV | 719.17 (tt) | light=1.0 | PV model alone |
| pv_pmpp_100 | 789.8 to 830.4 uW | 813.07 (tt) | light=1.0 | PV model alone |
| pv_isc_60 | 0.9828 to 1.0332 mA | 1.0076 (tt) | light=1.0 | PV model alone |
| pv_voc_60 | 850.3 to 893.9 mV | 875.16 (tt) | light=1.0 | PV model alone |
| pv_vmpp_60 | 632.4 to 664.8 mV | 634.01 (tt) | light=1.0 | PV model alone |
| pv_pmpp_60 | 346.6 to 364.4 uW | 358.29 (tt) | light=1.0 | PV model alone |
| charge_end_400u | at least 0.9 | 0.94207 (tt); 0.94363 (ss_cold); 0.93629 (ff_hot) | light=1.0 load_uw=400 | transistors, extracted stage |
| charge_end_high_400u | at most 0.96 | 0.9429 (tt); 0.94503 (ss_cold); 0.93665 (ff_hot) | light=1.0 load_uw=400 | transistors, extracted stage |
| sd_sh_gap_200u | at least 50 ps | 2476 to 2517.5 (tt, 3 runs); 2617.6 to 2668.5 (ss_cold, 3 runs); 2289.6 to 2329.5 (ff_hot, 3 runs) | light=1.0 load_uw=200 | transistors, extracted stage |
| timeouts_400u | at most 0 | 0 (tt) | light=1.0 load_uw=400 | transistors, extracted stage |
| low_supply_off_400u | at most 0 ns | 0 (tt); 0 (ss_cold); 0 (ff_hot) | light=1.0 load_uw=400 | transistors, extracted stage |
| low_supply_off_100u | at most 0 ns | 0 (tt); 0 (ss_cold); 0 (ff_hot) | light=0.8 load_uw=100 | transistors, extracted stage |
| phase_comparator_delay | at most 3 ns | 2.161 (tt); 2.676 (ss_cold); 1.814 (ff_hot) |  | schematic |
| transfers_per_request_30u | at most 1 | 1 to 1 (ss_cold, 3 runs) | light=0.6 load_uw=30 | transistors, extracted stage |
| transfers_per_request_0u | at most 1 | 1 (ss_cold) | light=1.0 | transistors, extracted stage |
| phase_comparator_200u | at most 1.72 uA | 1.158 to 1.3588 (ss_cold, 3 runs) | light=1.0 load_uw=200 | transistors, extracted stage |
| startup_final | 1.16 to 1.24 V | 1.2089 (tt); 1.2099 (ss_cold); 1.206 (ff_hot) | light=1.0 | transistors, extracted stage |
| startup_dim_hot | 1.16 to 1.24 V | 1.2029 (ss_cold at 50 C) | light=0.6 load_uw=30 temp=50 | transistors, extracted stage |
| startup_dim_hot_settle | at most 30 us | 19.737 (ss_cold at 50 C) | light=0.6 load_uw=30 temp=50 | transistors, extracted stage |
| startup_loaded | 1.16 to 1.24 V | 1.2031 (tt) | light=1.0 load_uw=200 | transistors, extracted stage |
| powerdown_current_30u | at most 5 uA | 1.7459 (ff_hot) | light=1.0 load_uw=30 | transistors, extracted stage |
| decap_gate_off | at most 2 uA | 0.70784 (tt); 0.34102 (ss_cold); 1.7186 (ff_hot) |  | schematic |
| latch_states_recovered | at least 1 | 1 to 1 (ss_cold, 16 runs); 1 to 1 (ff_hot, 16 runs) | state=[0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15] | schematic |
| model_charge_end_high | at most 0.96 | 0.94538 (tt); 0.94209 (ss_cold); 0.94491 (ff_hot) | light=1.0 | model |
| model_transfers_per_request | at most 1 | 1 (tt); 1 (ss_cold); 1 (ff_hot) | light=1.0 | model |

The controller's low-supply detector shortens its hold-off, time-out and sharing delays below about 0.95 V at ss, so the pump can lift a loaded VDD from the start-up level at ss and 50 C (section Crossing corners). The rows low_supply_off_400u and low_supply_off_100u hold those short paths off in regulation. The dim-hot start-up settles after 19.74 us (run X). The control power at tt and 400 uW holds the detector's 2 MOhm string, about 0.7 uW at 1.2 V.

### Earlier runs

#### Run T

Run T is the whole of `.ci/run` on commit eaab370 in a clean clone with an empty HOME and CI=true, with a copy of the shared folder beside it. Every macro bench simulated the merged extraction of the drawn power stage, with the other blocks as schematics, and the table's last column names each figure's source. It ran under Gear integration and took 202.6 minutes on 8 cores, the first 141 of them beside the six runs of run S (Crossing corners), and exited 0. The power stage ended SIGNOFF PASS, and the macro SIGNOFF OPEN, with every row met except enable_recovery_400u at ff_hot. The model's goal (model_error_400u_points, at most 3) was met with 0.365 points, and the faults check caught both planted faults of the macro. Runs Q and R, on the same circuits in commit cc3a461, an earlier commit of this change that did not land, gave the same figures to the digits shown.

| Row | Limit | Figure in run T, by corner | Condition | Source |
|---|---|---|---|---|
| vdd_mean_200u | 1.16 to 1.24 V | 1.192 to 1.202 (tt, 3 runs); 1.1924 to 1.2031 (ss_cold, 3 runs); 1.1919 to 1.1996 (ff_hot, 3 runs) | light=1.0 load_uw=200 | transistors, extracted stage |
| vdd_mean_30u | 1.16 to 1.24 V | 1.1952 to 1.2049 (tt, 3 runs); 1.1967 to 1.2069 (ss_cold, 3 runs); 1.1922 to 1.2016 (ff_hot, 3 runs) | light=0.6 load_uw=30 | transistors, extracted stage |
| regulation_400u | 1.16 to 1.24 V | 1.2001 (tt) | light=1.0 load_uw=400 | transistors, extracted stage |
| regulation_100u | 1.16 to 1.24 V | 1.205 (tt); 1.2064 (ss_cold); 1.2022 (ff_hot) | light=0.8 load_uw=100 | transistors, extracted stage |
| efficiency_400u | at least 55 % | 63.559 (tt) | light=1.0 load_uw=400 | transistors, extracted stage |
| efficiency_400u_stretch | at least 60 % | 63.559 (tt) | light=1.0 load_uw=400 | transistors, extracted stage |
| efficiency_200u | at least 50 % | 58.933 to 59.095 (tt, 3 runs); 53.64 to 53.932 (ss_cold, 3 runs); 60.721 to 61.918 (ff_hot, 3 runs) | light=1.0 load_uw=200 | transistors, extracted stage |
| control_power_400u | at most 60 uW | 25.914 (tt) | light=1.0 load_uw=400 | transistors, extracted stage |
| bottom_plate_charge | at most 0.65 | 0.50046 (tt) | light=1.0 | extracted stage alone |
| startup_settle | at most 30 us | 5.0153 (tt); 4.8586 (ss_cold); 5.3195 (ff_hot) | light=1.0 | transistors, extracted stage |
| powerdown_current | at most 5 uA | 1.7459 (ff_hot) | light=1.0 | transistors, extracted stage |
| load_step | at most 60 mV | 13.122 (tt); 17.075 (ss_cold); 7.4027 (ff_hot) | light=1.0 | transistors, extracted stage |
| bias_startup | at least 0.95 | 1 (tt); 1 (ss_cold); 1 (ff_hot) |  | schematic |
| model_efficiency_400u | no limit | 63.925 (tt) | light=1.0 | model |
| light_step_stretch | at most 60 mV | 16.739 (tt); 20.113 (ss_cold); 10.977 (ff_hot) | light=1.0 | model |
| enable_recovery_400u | 1.16 to 1.24 V | 1.2008 (tt); 1.2018 (ss_cold); 1.1162 (ff_hot, unmet and listed) | light=1.0 load_uw=400 | transistors, extracted stage |
| enable_recovery_30u | 1.16 to 1.24 V | 1.206 (tt); 1.2079 (ss_cold); 1.2029 (ff_hot) | light=0.6 load_uw=30 | transistors, extracted stage |
| enable_vin_first_400u | at least 0.7 V | 0.80643 (tt); 0.9108 (ss_cold); 0.72889 (ff_hot) | light=1.0 load_uw=400 | transistors, extracted stage |
| enable_vin_first_30u | at least 0.7 V | 0.71278 (tt); 0.72352 (ss_cold) | light=0.6 load_uw=30 | transistors, extracted stage |
| enable_vin_first_30u_hot | at least 0.65 V | 0.67026 (ff_hot) | light=0.6 load_uw=30 | transistors, extracted stage |
| enable_vin_return_400u | at least 0.7 V | 0.80674 (tt); 0.9037 (ss_cold); 0.71911 (ff_hot) | light=1.0 load_uw=400 | transistors, extracted stage |
| enable_vin_return_30u | at least 0.7 V | 0.78605 (tt); 0.9231 (ss_cold) | light=0.6 load_uw=30 | transistors, extracted stage |
| enable_vin_return_30u_hot | at least 0.65 V | 0.69819 (ff_hot) | light=0.6 load_uw=30 | transistors, extracted stage |
| overload_recovery | 1.16 to 1.24 V | 1.2056 (tt); 1.2072 (ss_cold); 1.2041 (ff_hot) | light=1.0 | transistors, extracted stage |
| pv_isc_100 | 1.638 to 1.722 mA | 1.6794 (tt) | light=1.0 | PV model alone |
| pv_voc_100 | 901 to 947.2 mV | 938.36 (tt) | light=1.0 | PV model alone |
| pv_vmpp_100 | 700.9 to 736.9 mV | 719.17 (tt) | light=1.0 | PV model alone |
| pv_pmpp_100 | 789.8 to 830.4 uW | 813.07 (tt) | light=1.0 | PV model alone |
| pv_isc_60 | 0.9828 to 1.0332 mA | 1.0076 (tt) | light=1.0 | PV model alone |
| pv_voc_60 | 850.3 to 893.9 mV | 875.16 (tt) | light=1.0 | PV model alone |
| pv_vmpp_60 | 632.4 to 664.8 mV | 634.01 (tt) | light=1.0 | PV model alone |
| pv_pmpp_60 | 346.6 to 364.4 uW | 358.29 (tt) | light=1.0 | PV model alone |
| charge_end_400u | at least 0.9 | 0.94204 (tt); 0.94362 (ss_cold); 0.93627 (ff_hot) | light=1.0 load_uw=400 | transistors, extracted stage |
| charge_end_high_400u | at most 0.96 | 0.9429 (tt); 0.94502 (ss_cold); 0.93664 (ff_hot) | light=1.0 load_uw=400 | transistors, extracted stage |
| sd_sh_gap_200u | at least 50 ps | 2476.2 to 2517.2 (tt, 3 runs); 2616.8 to 2668.1 (ss_cold, 3 runs); 2289.1 to 2329.1 (ff_hot, 3 runs) | light=1.0 load_uw=200 | transistors, extracted stage |
| timeouts_400u | at most 0 | 0 (tt) | light=1.0 load_uw=400 | transistors, extracted stage |
| low_supply_off_400u | at most 0 ns | 0 (tt); 0 (ss_cold); 0 (ff_hot) | light=1.0 load_uw=400 | transistors, extracted stage |
| low_supply_off_100u | at most 0 ns | 0 (tt); 0 (ss_cold); 0 (ff_hot) | light=0.8 load_uw=100 | transistors, extracted stage |
| phase_comparator_delay | at most 3 ns | 2.161 (tt); 2.676 (ss_cold); 1.813 (ff_hot) |  | schematic |
| transfers_per_request_30u | at most 1 | 1 to 1 (ss_cold, 3 runs) | light=0.6 load_uw=30 | transistors, extracted stage |
| transfers_per_request_0u | at most 1 | 1 (ss_cold) | light=1.0 | transistors, extracted stage |
| phase_comparator_200u | at most 1.72 uA | 1.1573 to 1.3578 (ss_cold, 3 runs) | light=1.0 load_uw=200 | transistors, extracted stage |
| startup_final | 1.16 to 1.24 V | 1.2089 (tt); 1.2099 (ss_cold); 1.206 (ff_hot) | light=1.0 | transistors, extracted stage |
| startup_dim_hot | 1.16 to 1.24 V | 1.2029 (ss_cold at 50 C) | light=0.6 load_uw=30 temp=50 | transistors, extracted stage |
| startup_dim_hot_settle | at most 30 us | 19.736 (ss_cold at 50 C) | light=0.6 load_uw=30 temp=50 | transistors, extracted stage |
| startup_loaded | 1.16 to 1.24 V | 1.2031 (tt) | light=1.0 load_uw=200 | transistors, extracted stage |
| powerdown_current_30u | at most 5 uA | 1.7459 (ff_hot) | light=1.0 load_uw=30 | transistors, extracted stage |
| decap_gate_off | at most 2 uA | 0.70784 (tt); 0.34102 (ss_cold); 1.7186 (ff_hot) |  | schematic |
| latch_states_recovered | at least 1 | 1 to 1 (ss_cold, 16 runs); 1 to 1 (ff_hot, 16 runs) | state=[0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15] | schematic |
| model_charge_end_high | at most 0.96 | 0.94522 (tt); 0.9421 (ss_cold); 0.94493 (ff_hot) | light=1.0 | model |
| model_transfers_per_request | at most 1 | 1 (tt); 1 (ss_cold); 1 (ff_hot) | light=1.0 | model |

#### Run O

Run O is the whole of `.ci/run` on commit 9965555 in a clean clone with an empty HOME and CI=true, with a copy of the shared folder beside it. Every macro bench simulated the merged extraction of the drawn power stage, with the other blocks as schematics, and the table's last column names each figure's source. It took 76.3 minutes (4577 s) on 8 cores and exited 0. The power stage ended SIGNOFF PASS, and the macro SIGNOFF OPEN, with every row met except enable_recovery_400u at ff_hot, which stands in `signoff/pending`. The model's goal (model_error_400u_points, at most 3) was met with 0.41 points, and the faults check caught both planted faults of the macro.

| Row | Limit | Figure in run O, by corner | Condition | Source |
|---|---|---|---|---|
| vdd_mean_200u | 1.16 to 1.24 V | 1.1920 to 1.2021 (tt, 3 runs); 1.1925 to 1.2032 (ss_cold, 3 runs); 1.1900 to 1.1996 (ff_hot, 3 runs) | light=1.0 load_uw=200 | transistors, extracted stage |
| vdd_mean_30u | 1.16 to 1.24 V | 1.1952 to 1.2050 (tt, 3 runs); 1.1968 to 1.2069 (ss_cold, 3 runs); 1.1923 to 1.2017 (ff_hot, 3 runs) | light=0.6 load_uw=30 | transistors, extracted stage |
| regulation_400u | 1.16 to 1.24 V | 1.2001 (tt) | light=1.0 load_uw=400 | transistors, extracted stage |
| regulation_100u | 1.16 to 1.24 V | 1.2050 (tt); 1.2064 (ss_cold); 1.2023 (ff_hot) | light=0.8 load_uw=100 | transistors, extracted stage |
| efficiency_400u | at least 55 % | 63.61 (tt) | light=1.0 load_uw=400 | transistors, extracted stage |
| efficiency_400u_stretch | at least 60 % | 63.61 (tt) | light=1.0 load_uw=400 | transistors, extracted stage |
| efficiency_200u | at least 50 % | 59.15 to 59.28 (tt, 3 runs); 53.77 to 54.05 (ss_cold, 3 runs); 61.13 to 61.65 (ff_hot, 3 runs) | light=1.0 load_uw=200 | transistors, extracted stage |
| control_power_400u | at most 60 uW | 25.22 (tt) | light=1.0 load_uw=400 | transistors, extracted stage |
| bottom_plate_charge | at most 0.65 | 0.5005 (tt) | light=1.0 | extracted stage alone |
| startup_settle | at most 30 us | 5.0106 (tt); 4.8584 (ss_cold); 5.3047 (ff_hot) | light=1.0 | transistors, extracted stage |
| powerdown_current | at most 5 uA | 1.7459 (ff_hot) | light=1.0 | transistors, extracted stage |
| load_step | at most 60 mV | 13.15 (tt); 17.09 (ss_cold); 7.4173 (ff_hot) | light=1.0 | transistors, extracted stage |
| bias_startup | at least 0.95 | 1 (tt); 1 (ss_cold); 1 (ff_hot) |  | schematic |
| model_efficiency_400u | no limit | 64.01 (tt) | light=1.0 | model |
| light_step_stretch | at most 60 mV | 16.79 (tt); 20.14 (ss_cold); 11.06 (ff_hot) | light=1.0 | model |
| enable_recovery_400u | 1.16 to 1.24 V | 1.2008 (tt); 1.2018 (ss_cold); 1.1191 (ff_hot) | light=1.0 load_uw=400 | transistors, extracted stage |
| enable_recovery_30u | 1.16 to 1.24 V | 1.2060 (tt); 1.2079 (ss_cold); 1.2029 (ff_hot) | light=0.6 load_uw=30 | transistors, extracted stage |
| enable_vin_first_400u | at least 0.7 V | 0.806 (tt); 0.9101 (ss_cold); 0.7287 (ff_hot) | light=1.0 load_uw=400 | transistors, extracted stage |
| enable_vin_first_30u | at least 0.7 V | 0.7128 (tt); 0.7235 (ss_cold) | light=0.6 load_uw=30 | transistors, extracted stage |
| enable_vin_first_30u_hot | at least 0.65 V | 0.6703 (ff_hot) | light=0.6 load_uw=30 | transistors, extracted stage |
| enable_vin_return_400u | at least 0.7 V | 0.8064 (tt); 0.9031 (ss_cold); 0.7191 (ff_hot) | light=1.0 load_uw=400 | transistors, extracted stage |
| enable_vin_return_30u | at least 0.7 V | 0.7862 (tt); 0.9244 (ss_cold) | light=0.6 load_uw=30 | transistors, extracted stage |
| enable_vin_return_30u_hot | at least 0.65 V | 0.6986 (ff_hot) | light=0.6 load_uw=30 | transistors, extracted stage |
| overload_recovery | 1.16 to 1.24 V | 1.2053 (tt); 1.2069 (ss_cold); 1.2041 (ff_hot) | light=1.0 | transistors, extracted stage |
| pv_isc_100 | 1.638 to 1.722 mA | 1.6794 (tt) | light=1.0 | PV model alone |
| pv_voc_100 | 901.0 to 947.2 mV | 938.4 (tt) | light=1.0 | PV model alone |
| pv_vmpp_100 | 700.9 to 736.9 mV | 719.2 (tt) | light=1.0 | PV model alone |
| pv_pmpp_100 | 789.8 to 830.4 uW | 813.1 (tt) | light=1.0 | PV model alone |
| pv_isc_60 | 0.9828 to 1.0332 mA | 1.0076 (tt) | light=1.0 | PV model alone |
| pv_voc_60 | 850.3 to 893.9 mV | 875.2 (tt) | light=1.0 | PV model alone |
| pv_vmpp_60 | 632.4 to 664.8 mV | 634.0 (tt) | light=1.0 | PV model alone |
| pv_pmpp_60 | 346.6 to 364.4 uW | 358.3 (tt) | light=1.0 | PV model alone |
| charge_end_400u | at least 0.9 | 0.942 (tt); 0.9436 (ss_cold); 0.9363 (ff_hot) | light=1.0 load_uw=400 | transistors, extracted stage |
| charge_end_high_400u | at most 0.96 | 0.9429 (tt); 0.945 (ss_cold); 0.9367 (ff_hot) | light=1.0 load_uw=400 | transistors, extracted stage |
| sd_sh_gap_200u | at least 50 ps | 2490.2 to 2528.4 (tt, 3 runs); 2648.5 to 2683.4 (ss_cold, 3 runs); 2298.0 to 2335.2 (ff_hot, 3 runs) | light=1.0 load_uw=200 | transistors, extracted stage |
| timeouts_400u | at most 0 | 0 (tt) | light=1.0 load_uw=400 | transistors, extracted stage |
| phase_comparator_delay | at most 3 ns | 2.1610 (tt); 2.6760 (ss_cold); 1.8130 (ff_hot) |  | schematic |
| transfers_per_request_30u | at most 1 | 1 (ss_cold, 3 runs) | light=0.6 load_uw=30 | transistors, extracted stage |
| transfers_per_request_0u | at most 1 | 1 (ss_cold) | light=1.0 | transistors, extracted stage |
| phase_comparator_200u | at most 1.72 uA | 1.1497 to 1.3538 (ss_cold, 3 runs) | light=1.0 load_uw=200 | transistors, extracted stage |
| startup_final | 1.16 to 1.24 V | 1.2089 (tt); 1.2142 (ss_cold); 1.2060 (ff_hot) | light=1.0 | transistors, extracted stage |
| startup_dim_hot | 1.16 to 1.24 V | 1.2030 (ss_cold) | light=0.6 load_uw=30 temp=50 | transistors, extracted stage |
| startup_dim_hot_settle | at most 30 us | 24.22 (ss_cold) | light=0.6 load_uw=30 temp=50 | transistors, extracted stage |
| startup_loaded | 1.16 to 1.24 V | 1.2031 (tt) | light=1.0 load_uw=200 | transistors, extracted stage |
| powerdown_current_30u | at most 5 uA | 1.7459 (ff_hot) | light=1.0 load_uw=30 | transistors, extracted stage |
| decap_gate_off | at most 2 uA | 0.7078 (tt); 0.341 (ss_cold); 1.7186 (ff_hot) |  | schematic |
| latch_states_recovered | at least 1 | 1 (ss_cold, 16 runs); 1 (ff_hot, 16 runs) | state=0 | schematic |
| model_charge_end_high | at most 0.96 | 0.9452 (tt); 0.9422 (ss_cold); 0.9449 (ff_hot) | light=1.0 | model |
| model_transfers_per_request | at most 1 | 1 (tt); 1 (ss_cold); 1 (ff_hot) | light=1.0 | model |

The power at tt and 400 uW in run O, over 24 transfer periods from 2.58 us: 629.80 uW from the cells, 400.60 uW delivered, 198.15 uW in the power stage, 25.22 uW in the comparators, controller, bias and dividers, 5.07 uW in the VIN decap and 1.08 uW in the start-up block, with an energy balance error of -0.052%. At ss_cold the efficiency is 57.44% (run O).

Since run K, a VIN-domain copy of EN holds the 0.9 VIN divider and the decap switch through a short EN drop, so the ten charges after the return end within 0.911 to 0.946 VIN at the six enable points, none by the time-out, and the lowest VIN after the return is judged in three rows of its own. A quarter of the always-on VIN decap is thick oxide, which brings its current with EN low at ff_hot's open circuit to 1.719 uA (`doc/failures/decap_vin-open-circuit-gate-current.md`), and the routes from the controller and the phase comparator to the stage carry wire estimates (`doc/failures/doubler-route-estimates-dropped.md`). The efficiency at tt and 400 uW moved from 63.78% in run K to 63.61%.

The one miss is at ff_hot and 400 uW. At 50 C the cells give at most 724 uW, at 0.620 V, and at its highest rate, which the controller's timing sets, the pump delivers about 350 uW into the 400 uW load (1.1377 V in the steady run of run O). The specification leaves hot operation to a later 3:2 ratio.

Run N, on commit bd5d355 with 276 thick units in the decap, took 84.1 minutes and ended SIGNOFF FAIL, because the steady run at ss_cold, 200 uW and mismatch sample 1 failed its transient operating point (`doc/failures/simulator-operating-point-thick-decap.md`). Every figure that both runs gave lies within 0.03% of run O's. Run M, on commit 173eff2 before the thick-oxide decap, was cut off after 71 minutes when its machine stopped, and the figures that the project's documents take from it come from the folders of its finished enable runs.

#### Run K

Run K was the whole of `.ci/run` on commit 7994722 in a clean clone with an empty HOME and CI=true, with a copy of the shared folder beside it. Every macro bench simulated the merged extraction of the drawn power stage, with the other blocks as schematics. It took 79.5 minutes (4769 s) on 8 cores and exited 0. The power stage ended SIGNOFF PASS, and the macro SIGNOFF OPEN, with every row met except enable_recovery_400u at ff_hot, which stands in `signoff/pending`, and the model's goal, which waits for the model.

| Row | Limit | Figure in run K | Where |
|---|---|---|---|
| regulation_400u | 1.16 to 1.24 V | 1.2002 V | tt, 400 uW |
| efficiency_400u | at least 55% (extracted stage) | 63.78% | tt, 400 uW |
| efficiency_400u_stretch | at least 60% (extracted stage) | 63.78% | tt, 400 uW |
| control_power_400u | at most 60 uW | 24.13 uW | tt, 400 uW |
| charge_end_400u | at least 0.9 | 0.9411 (tt), 0.9426 (ss_cold), 0.9355 (ff_hot) | 400 uW |
| charge_end_high_400u | at most 0.96 | 0.9420 (tt), 0.9440 (ss_cold), 0.9359 (ff_hot) | 400 uW |
| timeouts_400u | at most 0 | 0 | tt, 400 uW |
| regulation_100u | 1.16 to 1.24 V | 1.2023 to 1.2065 V | every corner, 100 uW, 80% light |
| vdd_mean_200u | 1.16 to 1.24 V | 1.1901 to 1.2033 V | every corner, 3 samples each |
| efficiency_200u | at least 50% | 53.84% (ss_cold) to 61.73% (ff_hot) | the same 9 runs |
| sd_sh_gap_200u | at least 50 ps | 2346 to 2754 ps | the same 9 runs |
| phase_comparator_200u | at most 1.72 uA | 1.147 to 1.350 uA | ss_cold, 3 samples |
| vdd_mean_30u | 1.16 to 1.24 V | 1.1923 to 1.2069 V | every corner, 3 samples each |
| transfers_per_request_30u | at most 1 | 1 | ss_cold, 3 samples |
| transfers_per_request_0u | at most 1 | 1 | ss_cold |
| startup_settle | at most 30 us | 4.86 to 5.30 us | every corner, no load |
| startup_final | 1.16 to 1.24 V | 1.2060 to 1.2142 V | every corner, no load |
| startup_dim_hot | 1.16 to 1.24 V | 1.2030 V | ss, 50 C, 60% light, 30 uW |
| startup_loaded | 1.16 to 1.24 V | 1.2031 V | tt, 200 uW |
| load_step | at most 60 mV | 13.15 (tt), 17.09 (ss_cold), 7.43 mV (ff_hot) | every corner |
| overload_recovery | 1.16 to 1.24 V | 1.2053 (tt), 1.2070 (ss_cold), 1.2041 V (ff_hot) | every corner |
| enable_recovery_400u | 1.16 to 1.24 V | 1.2013 V (tt), 1.2019 V (ss_cold), 1.1200 V (ff_hot, unmet) | 100% light |
| enable_vin_first_400u | at least 0.70 V | 0.8062 V (tt), 0.9102 V (ss_cold), 0.7288 V (ff_hot) | 100% light |
| enable_recovery_30u | 1.16 to 1.24 V | 1.2029 to 1.2079 V | every corner, 60% light |
| enable_vin_first_30u | at least 0.70 V | 0.7185 V (tt), 0.7277 V (ss_cold) | 60% light |
| enable_vin_first_30u_hot | at least 0.65 V | 0.6707 V | ff_hot, 60% light |
| powerdown_current, _30u | at most 5 uA | 2.263 uA | ff_hot, 200 and 30 uW loads |
| bottom_plate_charge | at most 0.65 | 0.5005 | tt |
| phase_comparator_delay | at most 3 ns | 1.81 to 2.68 ns | every corner |
| bias_startup | at least 0.95 | 1.000 | every corner |
| decap_gate_off | at most 2 uA | 0.369 to 1.277 uA | every corner, highest at ff_hot |
| latch_states_recovered | at least 1 | 1 in all 32 runs | 16 states at ss_cold and ff_hot |
| pv_* (eight rows) | within 2.5% of the fit | Isc 1.679 / 1.008 mA, Voc 938.4 / 875.2 mV, Vmpp 719.2 / 634.0 mV, Pmpp 813.1 / 358.3 uW | tt, 100% / 60% light |

The power at tt and 400 uW in run K, over 18 periods from 2.99 us: 628.06 uW from the cells, 400.56 uW delivered, 197.84 uW in the power stage, 24.13 uW in the comparators, controller, bias and dividers, 4.75 uW in the VIN decap and 1.08 uW in the start-up block, with an energy balance error of -0.047%. At ss_cold the efficiency is 57.51% (run K).

The controller now restarts a few ns after a short EN drop instead of waiting out its power-on delay, so long as VDD stays above the power-good trip (`doc/failures/enable-reenable-droop.md`). The enable recovery at tt and 400 uW rose from 1.1837 V in run J to 1.2013 V. The charge-entry gate is one NOR3, which takes two stages out of every transfer (`doc/failures/simulation-cost-per-transfer.md`). The steady measurement now reads a window in which REG never falls as one request, so the unregulated run at ff_hot and 400 uW gives its charge ends instead of a refusal, and both charge-end rows are met at every corner (`doc/failures/measure-unregulated-window.md`).

The one miss is at ff_hot and 400 uW. At 50 C the cells give at most 724 uW, at 0.620 V, and at its highest rate, which the controller's timing sets, the pump delivers about 350 uW into the 400 uW load (1.1388 V in the steady run). The specification leaves hot operation to a later 3:2 ratio.

#### Run J

Run J was the whole of `.ci/run` on commit df6355b in a clean clone with an empty HOME and CI=true, with a copy of the shared folder beside it. Every macro bench simulated the merged extraction of the drawn power stage, with the other blocks as schematics. It took 85 minutes (5101 s) on 8 cores. The power stage ended SIGNOFF PASS. The macro ended SIGNOFF FAIL, for one cause outside the circuits: the overload measurement's new checks had taken over the start-up runs too, so every start-up run was refused with "no column t_over_col" and the five start-up rows had no figure (`doc/failures/measure-startup-overload-path.md`). The measurement was mended after run J, and the start-up figures below come from the mended measurement run on run J's own start-up waveforms, not from a sign-off. The row enable_vin_first_400u was met at every corner in run J and has left `signoff/pending`. Every other row of the macro was met or is pending.

| Row | Limit | Figure in run J | Where |
|---|---|---|---|
| regulation_400u | 1.16 to 1.24 V | 1.2001 V | tt, 400 uW |
| efficiency_400u | at least 55% (extracted stage) | 63.75% | tt, 400 uW |
| efficiency_400u_stretch | at least 60% (extracted stage) | 63.75% | tt, 400 uW |
| control_power_400u | at most 60 uW | 24.26 uW | tt, 400 uW |
| charge_end_400u | at least 0.9 | 0.9411 (tt), 0.9427 (ss_cold) | ff_hot refused: the pump cannot hold VDD at 400 uW there |
| charge_end_high_400u | at most 0.96 | 0.9420 (tt), 0.9440 (ss_cold) | ff_hot refused, as above |
| timeouts_400u | at most 0 | 0 | tt, 400 uW |
| regulation_100u | 1.16 to 1.24 V | 1.2023 to 1.2065 V | every corner, 100 uW, 80% light |
| vdd_mean_200u | 1.16 to 1.24 V | 1.1901 to 1.2032 V | every corner, 3 samples each |
| efficiency_200u | at least 50% | 53.83% (ss_cold) to 61.69% (ff_hot) | the same 9 runs |
| sd_sh_gap_200u | at least 50 ps | 2371 to 2823 ps | the same 9 runs |
| phase_comparator_200u | at most 1.72 uA | 1.153 to 1.352 uA | ss_cold, 3 samples |
| vdd_mean_30u | 1.16 to 1.24 V | 1.1922 to 1.2069 V | every corner, 3 samples each |
| transfers_per_request_30u | at most 1 | 1 | ss_cold, 3 samples |
| transfers_per_request_0u | at most 1 | 1 (mended measurement on run J's waveforms) | ss_cold |
| startup_settle | at most 30 us | 4.89 to 5.28 us (mended measurement on run J's waveforms) | every corner, no load |
| startup_final | 1.16 to 1.24 V | 1.2060 to 1.2144 V (as above) | every corner, no load |
| startup_dim_hot | 1.16 to 1.24 V | 1.2030 V, settled after 24.3 us (as above) | ss, 50 C, 60% light, 30 uW |
| startup_loaded | 1.16 to 1.24 V | 1.2032 V (as above) | tt, 200 uW |
| load_step | at most 60 mV | 13.14 (tt), 17.08 (ss_cold), 7.43 mV (ff_hot) | every corner |
| overload_recovery | 1.16 to 1.24 V | 1.2057 (tt), 1.2073 (ss_cold), 1.2041 V (ff_hot) | every corner; the 3.5 us burst pulled VDD to 0.697, 0.785 and 0.607 V |
| enable_recovery_400u | 1.16 to 1.24 V | 1.1837 V (tt), 1.2019 V (ss_cold), 1.0969 V (ff_hot, unmet) | 100% light |
| enable_vin_first_400u | at least 0.70 V | 0.8065 V (tt), 0.9134 V (ss_cold), 0.7293 V (ff_hot) | 100% light |
| enable_recovery_30u | 1.16 to 1.24 V | 1.2030 to 1.2080 V | every corner, 60% light |
| enable_vin_first_30u | at least 0.70 V | 0.7154 V (tt), 0.7293 V (ss_cold) | 60% light |
| enable_vin_first_30u_hot | at least 0.65 V | 0.6706 V | ff_hot, 60% light |
| powerdown_current, _30u | at most 5 uA | 2.263 uA | ff_hot, 200 and 30 uW loads |
| bottom_plate_charge | at most 0.65 | 0.5005 | tt |
| phase_comparator_delay | at most 3 ns | 1.81 to 2.68 ns | every corner |
| bias_startup | at least 0.95 | 1.000 | every corner |
| decap_gate_off | at most 2 uA | 0.369 to 1.277 uA | every corner, highest at ff_hot |
| latch_states_recovered | at least 1 | 1 in all 32 runs | 16 states at ss_cold and ff_hot |
| pv_* (eight rows) | within 2.5% of the fit | Isc 1.679 / 1.008 mA, Voc 938.4 / 875.2 mV, Vmpp 719.2 / 634.0 mV, Pmpp 813.1 / 358.3 uW | tt, 100% / 60% light |

The power at tt and 400 uW in run J, over 18 periods from 2.75 us: 628.56 uW from the cells, 400.68 uW delivered, 197.95 uW in the power stage, 24.26 uW in the comparators, controller, bias and dividers, 4.88 uW in the VIN decap and 1.08 uW in the start-up block, with an energy balance error of -0.046%. At ss_cold the efficiency is 57.50% (run J).

The charge now ends sooner after DONE. The time-out node's pull-up had taken 2.3 ns to follow DONE, so the top plate peaked 7.3 ns after crossing 0.9 VIN at ss_cold, and the highest end was 0.96073 in run I. Wider devices on that path and a stronger phase comparator output bring the peak to 4.6 ns after the crossing (`doc/failures/controller-charge-end-overshoot.md`). At tt and 400 uW the pump's regulation then settles into a repeating cycle of three requests (three, two and one transfers), over which VIN repeats, so the steady bench now accepts any settled window of at least 8 S1 entries. Efficiency at tt and 400 uW fell from 64.11% to 63.75%.

The misses at ff_hot and 400 uW are one limit of the cells and the converter at the hot corner. At 50 C the cells give at most 724 uW, at 0.620 V, and at its highest rate, which the controller's timing sets, the pump delivers about 358 uW into the 400 uW load. The specification leaves hot operation to a later 3:2 ratio. The enable run at ss_cold and 400 uW went to its end in run J. Its stop in run I came from the hold-off's slow ramp at low VDD in the cold, which set off a whole cascade of logic edges in one time step (`doc/failures/enable-ss_cold-stall-after-return.md`). The controller still has that ramp, so the stop can come back with another change.

#### Run I

Run I was the whole of `.ci/run` on commit cd6d2d8 in a clean clone with an empty HOME and CI=true, with a copy of the shared folder beside it. Every macro bench simulated the merged extraction of the drawn power stage, with the other blocks as schematics. It took 102 minutes (6109 s) on 8 cores. The power stage ended SIGNOFF PASS after about 3 minutes. The macro ended SIGNOFF FAIL, because the new row enable_vin_first_400u had no figure at ss_cold, where ngspice stopped the enable run at 7.604 us, after that row's window. That row is now in `signoff/pending` with its reason, and no circuit or bench changed after run I (only `signoff/pending`, the benches' time limits and the documents), so the same runs end SIGNOFF OPEN. Every other row of the macro was met or is pending.

| Row | Limit | Figure in run I | Where |
|---|---|---|---|
| regulation_400u | 1.16 to 1.24 V | 1.2000 V | tt, 400 uW |
| efficiency_400u | at least 55% (extracted stage) | 64.11% | tt, 400 uW |
| efficiency_400u_stretch | at least 60% (extracted stage) | 64.11% | tt, 400 uW |
| control_power_400u | at most 60 uW | 22.89 uW | tt, 400 uW |
| charge_end_400u | at least 0.9 | 0.9556 (tt), 0.9587 (ss_cold) | ff_hot refused: the pump cannot hold VDD at 400 uW there |
| charge_end_high_400u | at most 0.96 | 0.9563 (tt), 0.9607 (ss_cold), unmet at ss_cold | ff_hot refused, as above |
| timeouts_400u | at most 0 | 0 | tt, 400 uW |
| regulation_100u | 1.16 to 1.24 V | 1.2026 to 1.2069 V | every corner, 100 uW, 80% light |
| vdd_mean_200u | 1.16 to 1.24 V | 1.1903 to 1.2036 V | every corner, 3 samples each |
| efficiency_200u | at least 50% | 54.03% (ss_cold) to 62.22% (ff_hot) | the same 9 runs |
| sd_sh_gap_200u | at least 50 ps | 2371 to 2824 ps | the same 9 runs |
| phase_comparator_200u | at most 1.72 uA | 1.192 to 1.404 uA | ss_cold, 3 samples |
| vdd_mean_30u | 1.16 to 1.24 V | 1.1925 to 1.2073 V | every corner, 3 samples each |
| transfers_per_request_30u, _0u | at most 1 | 1, 1 | ss_cold |
| startup_settle | at most 30 us | 4.88 to 5.22 us | every corner, no load |
| startup_final | 1.16 to 1.24 V | 1.2063 to 1.2104 V | every corner, no load |
| startup_dim_hot | 1.16 to 1.24 V | 1.2034 V | ss, 50 C, 60% light, 30 uW |
| startup_loaded | 1.16 to 1.24 V | 1.2035 V | tt, 200 uW |
| load_step | at most 60 mV | 13.87 (tt), 17.84 (ss_cold), 8.56 mV (ff_hot) | every corner |
| overload_recovery | 1.16 to 1.24 V | 1.2035 (tt), 1.2046 (ss_cold), 1.2013 V (ff_hot) | every corner; the 3.5 us burst pulled VDD to 0.699, 0.784 and 0.607 V |
| enable_recovery_400u | 1.16 to 1.24 V | 1.2018 V (tt), 1.1146 V (ff_hot, unmet) | ss_cold stopped in ngspice at 7.604 us |
| enable_vin_first_400u | at least 0.70 V | 0.8006 V (tt), 0.7258 V (ff_hot) | ss_cold stopped in ngspice, as above |
| enable_recovery_30u | 1.16 to 1.24 V | 1.2033 to 1.2083 V | every corner, 60% light |
| enable_vin_first_30u | at least 0.70 V | 0.7154 V (tt), 0.7245 V (ss_cold) | 60% light |
| enable_vin_first_30u_hot | at least 0.65 V | 0.6706 V | ff_hot, 60% light |
| powerdown_current, _30u | at most 5 uA | 2.263 uA | ff_hot, 200 and 30 uW loads |
| bottom_plate_charge | at most 0.65 | 0.5005 | tt |
| phase_comparator_delay | at most 3 ns | 1.92 to 2.78 ns | every corner |
| bias_startup | at least 0.95 | 1.000 | every corner |
| decap_gate_off | at most 2 uA | 0.369 to 1.277 uA | every corner, highest at ff_hot |
| latch_states_recovered | at least 1 | 1 in all 32 runs | 16 states at ss_cold and ff_hot |
| pv_* (eight rows) | within 2.5% of the fit | Isc 1.679 / 1.008 mA, Voc 938.4 / 875.2 mV, Vmpp 719.2 / 634.0 mV, Pmpp 813.1 / 358.3 uW | tt, 100% / 60% light |

The power at tt and 400 uW in run I, over 36 periods from 2.54 us: 624.75 uW from the cells, 400.54 uW delivered, 195.99 uW in the power stage, 22.89 uW in the comparators, controller, bias and dividers, 4.54 uW in the VIN decap and 1.08 uW in the start-up block, with an energy balance error of -0.048%. The decap's share fell from 10.6 uW because its 400 pF on VIN no longer charges through the switch. At ss_cold the efficiency is 57.77% (run I).

The misses at ff_hot and 400 uW are one limit of the cells and the converter at the hot corner. At 50 C the cells give at most 724 uW, at 0.620 V, and at its highest rate, which the controller's timing sets, the pump delivers about 358 uW into the 400 uW load. The specification leaves hot operation to a later 3:2 ratio. The highest charge end at ss_cold passes 0.96 by 0.0007, the top plate's overshoot past 0.9 VIN through the phase comparator's 2.78 ns and the controller's path; no attempt to shorten it has been made yet. The enable run at ss_cold and 400 uW stopped 1.6 us after EN returned, in the same way as a variant of that deck outside CI (see `doc/failures/enable-ss_cold-stall-after-return.md`).

#### Run H

Run H was the whole of `.ci/run` on commit f69a531, before the power stage's extraction was simulated in the macro. Its figures describe the schematic power stage, the fully switched VIN decap and the sharing switch without its delayed turn-on.

| Row | Limit | Figure in run H | Where |
|---|---|---|---|
| regulation_400u | 1.16 to 1.24 V | 1.2009 V | tt, 400 uW |
| efficiency_400u | at least 55% | 64.72% | tt, 400 uW |
| efficiency_400u_stretch | at least 60% | 64.72% | tt, 400 uW |
| control_power_400u | at most 60 uW | 22.58 uW | tt, 400 uW |
| charge_end_400u | 0.9 to 0.96 | 0.952 (tt), 0.956 (ss_cold) | ff_hot not measured: the pump cannot hold VDD at 400 uW there (1.1346 V over the second half, REG never falls) |
| timeouts_400u | at most 0 | 0 | tt, 400 uW |
| regulation_100u | 1.16 to 1.24 V | 1.2027 to 1.2069 V | every corner, 100 uW, 80% light |
| vdd_mean_200u | 1.16 to 1.24 V | 1.1907 to 1.2040 V | every corner, 3 samples each |
| efficiency_200u | at least 50% | 54.45% (ss_cold) to 62.95% (ff_hot) | the same 9 runs |
| phase_comparator_200u | at most 1.72 uA | 1.153 to 1.365 uA | ss_cold, 3 samples |
| vdd_mean_30u | 1.16 to 1.24 V | 1.1925 to 1.2072 V | every corner, 3 samples each |
| transfers_per_request_30u, _0u | at most 1 | 1, 1 | ss_cold |
| startup_settle | at most 30 us | 5.14 to 5.33 us | every corner, no load |
| startup_final | 1.16 to 1.24 V | 1.2063 to 1.2103 V | every corner, no load |
| startup_dim_hot | 1.16 to 1.24 V | 1.2033 V, settled after 23.1 us | ss, 50 C, 60% light, 30 uW |
| startup_loaded | 1.16 to 1.24 V | 1.2035 V, settled after 6.52 us | tt, 200 uW |
| load_step | at most 60 mV | 13.89 (tt), 17.88 (ss_cold), 8.04 mV (ff_hot) | every corner |
| overload_recovery | 1.16 to 1.24 V | 1.2036 (tt), 1.2046 (ss_cold), 1.2013 V (ff_hot) | every corner, with the 1.5 us burst of that time, which pulled VDD to 0.737, 0.825 and 0.725 V |
| enable_recovery_400u | 1.16 to 1.24 V | 1.2015 (tt), 1.2022 (ss_cold), 1.1201 V (ff_hot), unmet at ff_hot | every corner, 400 uW |
| powerdown_current, _30u | at most 5 uA | 0.405 uA | ff_hot, 200 and 30 uW loads |
| bottom_plate_charge | at most 0.65 | 0.500 (1.000 with the planted fault) | tt |
| phase_comparator_delay | at most 3 ns | 2.26, 2.78, 1.92 ns | tt, ss_cold, ff_hot |
| bias_startup | at least 0.95 | 1.000 | every corner |
| decap_gate_off | at most 2 uA | 0.338 uA | ff_hot |
| latch_states_recovered | at least 1 | 1 in all 32 runs | 16 states at ss_cold and ff_hot |
| pv_* (eight rows) | within 2.5% of the fit | Isc 1.679 / 1.008 mA, Voc 938.4 / 875.2 mV, Vmpp 719.2 / 634.0 mV, Pmpp 813.1 / 358.3 uW | tt, 100% / 60% light |

The two misses are one limit of the cells and the converter at the hot corner. At 50 C the cells give at most 724 uW, at 0.620 V (a DC sweep of the bench's PV model, outside the project), VIN sits near 0.74 V under the pump's load, and at its highest rate, which the controller's timing sets, the pump delivers about 358 uW into the 400 uW load. The specification leaves hot operation to a later 3:2 ratio. `signoff/pending` lists both, and no attempt to raise the pump's highest rate has been made yet.

In run H the overload bench burst 1.5 mW for 1.5 us, which did not pull VDD low enough to reach the brown-out detector: the pump brought VDD back by itself from 0.725 V and above. The bench now bursts for 3.5 us. Run outside CI on the circuits of commit f69a531, with the sign-off's settings, that burst pulled VDD to 0.699 V at tt, 0.785 V at ss_cold and 0.608 V at ff_hot. At every corner the detector reset the controller while power-good still held (at VDD 0.738 V, 0.18 V below VIN, at tt; 0.856 V, 0.18 V below VIN, at ss_cold; 0.634 V, 0.18 V below VIN, at ff_hot), the start-up switch held VDD near VIN until the burst ended, and VDD came back to 1.2036, 1.2047 and 1.2013 V. The first controller, on the same deck at ff_hot, fell to 0.381 V with RUN still high, was still at 0.498 V at 8 us, and then stopped in ngspice at 8.27 us. The sign-off after run H is the first to run this burst.

Run F, the same sign-off on commit 65a11c2 with a charge tolerance of 1e-16 C, gave close figures where its runs ended (mean VDD within 0.3 mV, efficiency within 0.6 point, control power 1.1 uW lower, over windows of other lengths), but ngspice stopped 15 of its 41 macro runs, and at ff_hot VDD did not come back from the overload of that time (700 uW for 10 us).


#### Runs A to D


The controller, the phase comparator, the VIN divider and decap, the simulator settings and the bench lengths changed after runs A to D below, so their figures describe earlier designs.

Every figure below comes from the schematic power stage and names the run that made it. Run A is `signoff run signoff/doubler.toml` on commit 4058db5, in a clean clone on an 8-core machine. Its start-up waveforms were measured again with the measurement of commit 9dedb9e, which averages over the last two transfer periods and asks only that the last transfer falls in the final 30% of the run. Run A's own start-up measurement had refused every no-load run, because a macro with no load transfers only every 5 to 10 us. Run B is the same sign-off on commit 9dedb9e. It gave the same start-up figures as the re-measurement and stopped in the same three runs, ended SIGNOFF OPEN, and also ran the forced-state bench that is now left to `make states`. Run C is `signoff sim` of the steady bench alone at tt, with 400 uW and with 200 uW at 100% light on commit 685d4cd, and with 30 uW at 60% light on commit d9ae2c7, which holds the same bench and measurement. Its measurement waits for VIN to settle and checks the energy balance. Run D is `make blocks` on commit a332ccb, and the forced-state bench, one run for each state, at tt on commit da34936 and at ss_cold and ff_hot on commit a332ccb. Rows that are not met, or not measured, are listed in `signoff/pending` with their best figure.

| Row | Limit | Figure | Where | Run | Status |
|---|---|---|---|---|---|
| regulation_400u | 1.16 to 1.24 V | 1.2019 V | tt, 400 uW, 100% light | C | met |
| regulation_100u | 1.16 to 1.24 V | 1.2038 to 1.2080 V | tt, ss_cold, ff_hot, 100 uW, 80% light | A | met |
| vdd_mean_30u | 1.16 to 1.24 V | 1.1971 to 1.2110 V | 3 corners, 3 samples each, 30 uW, 60% light | A | met |
| vdd_mean_200u | 1.16 to 1.24 V | 1.1954 to 1.2073 V | 7 of 9 runs | A | open: 2 runs stop in ngspice |
| efficiency_400u | at least 55% | 65.67% | tt, 400 uW | C | met on the schematic; the extracted power stage is not built |
| efficiency_400u_stretch | at least 60% | 65.67% | tt, 400 uW | C | stretch, met on the schematic |
| efficiency_200u | at least 50% | 55.64 to 65.29% | 7 of 9 runs, least at ss_cold | A | open: 2 runs stop in ngspice |
| control_power_400u | at most 60 uW | 16.86 uW | tt, 400 uW | C | met |
| bottom_plate_charge | at most 0.65 | 0.5017 (1.000 with the planted fault) | tt | A | met, fault caught |
| startup_settle | at most 30 us | 5.09, 5.22, 5.26 us | tt, ss_cold, ff_hot, no load | A, measured again | met |
| powerdown_current | at most 5 uA | 0.406 uA | ff_hot, 200 uW load | A | met |
| load_step | at most 60 mV | 16.1 mV (tt), 20.4 mV (ss_cold) | ff_hot stops in ngspice | A | open |
| bias_startup | at least 0.95 | 1.000 | every corner | A | met |
| model_efficiency_400u, light_step_stretch | | | | | not built |

Rows of the project's own, from the design reviews:

| Row | Limit | Figure | Where | Run | Status |
|---|---|---|---|---|---|
| charge_end_400u | at least 0.9 | 0.987 | tt, 400 uW | A | met |
| timeouts_400u | at most 0 | 0 | tt, 400 uW | A | met |
| transfers_per_request_30u | at most 1 | 1 | ss_cold, 30 uW | A | met |
| transfers_per_request_0u | at most 1 | 1 | ss_cold, no load (start-up run) | A, measured again | met |
| phase_comparator_200u | at most 1.72 uA | 0.715 and 0.725 uA | ss_cold, 2 of 3 samples | A | open: 1 run stops in ngspice |
| startup_final | 1.16 to 1.24 V | 1.2076 to 1.2116 V | every corner, no load | A, measured again | met |
| startup_dim_hot | 1.16 to 1.24 V | 1.2041 V, settled after 22.7 us | ss, 50 C, 60% light, 30 uW | A | met |
| startup_loaded | 1.16 to 1.24 V | 1.2046 V, settled after 6.6 us | tt, 200 uW | A | met |
| powerdown_current_30u | at most 5 uA | 0.406 uA | ff_hot, 30 uW load | A | met |
| decap_gate_off | at most 2 uA | 0.410 uA | ff_hot | A | met |
| latch_states_recovered | 1 in every run | 1 in each of the 16 runs | tt, ss_cold, ff_hot | D | met; run by `make states`, not in CI |
| pv_* (eight rows) | within 2.5% of the fit | Isc 1.679 / 1.008 mA, Voc 938.4 / 875.2 mV, Vmpp 719.2 / 634.0 mV, Pmpp 813.1 / 358.3 uW | tt, 100% / 60% light | A | met |

Run A printed 66.70% for efficiency_400u over a window of 17 transfers that began while VIN was still settling and held an odd count of transfers (see `doc/failures/`).

The power at tt in run C, over a settled window of whole A and B pairs:

| Figure | 400 uW, 100% light | 200 uW, 100% light | 30 uW, 60% light |
|---|---|---|---|
| drawn from the cells (`pin_uw`) | 610.14 uW | 327.22 uW | 58.36 uW |
| delivered (`pout_uw`) | 400.69 uW | 201.50 uW | 30.37 uW |
| efficiency (`efficiency_pct`) | 65.67% | 61.58% | 52.04% |
| power stage (`stage_uw`) | 181.63 uW | 105.71 uW | 16.13 uW |
| comparators, controller, bias and dividers (`control_uw`) | 16.86 uW | 12.00 uW | 8.32 uW |
| VIN decap (`decap_uw`) | 9.54 uW | 6.57 uW | 2.35 uW |
| start-up (`startup_uw`) | 1.11 uW | 1.30 uW | 1.15 uW |
| VREF and EN inputs (`inputs_uw`) | 0.0014 uW | 0.0010 uW | 0.0005 uW |
| energy balance error (`balance_pct`) | 0.050% | 0.041% | 0.048% |
| VIN decap energy over the input (`vin_decap_pct`) | 0.025% | 0.003% | 0.00004% |
| window | 46 transfers from 4.29 us | 64 transfers from 2.88 us | 28 transfers from 8.50 us |
| mean VDD, ripple | 1.2019 V, 15.8 mV | 1.2047 V, 16.1 mV | 1.2074 V, 14.9 mV |
| transfer rate | 9.78 MHz | 4.28 MHz | 0.90 MHz |
| phase comparator current | 1.92 uA | 0.98 uA | 0.23 uA |

The gate current of the VIN decap accounts for only about 1.4 uW of its 9.54 uW at 400 uW (1.615 uA at 0.85 V, decap_gate, tt, commit 1c33580). The rest is lost while the decap carries the ripple current of the charges.

## Crossing corners

The specification's corners put the slow transistors with the cold end, the low supply and the wcs passives, and the fast transistors with the hot end, the high supply and the bcs passives. The ranges also allow crossings of these, and every block bench is run once at them outside CI:

| Corner | MOS | Temperature | VDD | Resistors, capacitors, HBT | VIN |
|---|---|---|---|---|---|
| ff_hot_low | ff | 50 C | 1.16 V | bcs | 0.7 V |
| ss_cold_bcs | ss | 0 C | 1.16 V | bcs | 1.0 V |
| ff_hot_wcs | ff | 50 C | 1.24 V | wcs | 0.7 V |
| ss_cold | ss | 0 C | 1.16 V | wcs | 1.0 V |

The last line is the specification's own slow corner, run again so that every figure below comes from one commit. Run them with:

```
make crossings
```

The target draws the power stage, writes `build/main/crossings.toml` from the doubler's sign-off configuration and `build/main/crossings_power_stage.toml` from the power stage's, and runs `signoff sim` on each with `--samples 0` and two ngspice processes. Both files hold the existing rows of their benches with the same figures and limits. The power stage's file also holds tt, because signoff refuses an analog configuration without a typical corner, but the target never runs it. The benches of the whole macro are left out, since each of them takes many minutes. The target took 44 minutes on a shared 8-core machine, most of it in the controller bench (about 11 minutes a run) and the extracted power stage (8 to 10 minutes a run).

The figures below come from `make crossings` on commit 872fa27. Every block ran at every corner, and every row was met. Run again on commit f69a531, with the brown-out detector and a charge tolerance of 3e-17 C (`make crossings JOBS=5`, 24 minutes), it met every row again and gave the same figures to the digits shown, except the comparator's delay at ss_cold_bcs, 2.225 ns:

| Bench | Figure | Limit | ff_hot_low | ss_cold_bcs | ff_hot_wcs | ss_cold |
|---|---|---|---|---|---|---|
| biasstart | current_ratio | at least 0.95 | 1.000 | 1.000 | 1.000 | 1.000 |
| comparator | top_delay_ns | at most 3 ns | 1.889 ns | 2.224 ns | 2.483 ns | 2.780 ns |
| controller | order_errors | at most 0 | 0 | 0 | 0 | 0 |
| controller | wait_held | at least 1 | 1 | 1 | 1 | 1 |
| controller | gap_ns | at least 0 ns | 0.476 ns | 0.801 ns | 0.419 ns | 0.797 ns |
| controller | transitions | at least 20 | 210 | 166 | 194 | 142 |
| decap_gate | gate_off_ua | at most 2 uA | 0.338 uA | 0.000256 uA | 0.332 uA | 0.000245 uA |
| sharing | charge_ratio | at most 0.65 | 0.5037 | 0.5002 | 0.5038 | 0.5002 |
| power_stage_char (extracted) | gate_energy_pj | at most 1.9 pJ | 1.465 pJ | 1.285 pJ | 1.742 pJ | 1.292 pJ |

Note that the passives move two figures that no row judges. The charge switch resistance (`r_sc_ohm`) is highest at ss_cold_bcs (72.0 Ohm, against 67.5 Ohm at ss_cold), and the controller's power-good trip (`pg_trip_v`) spreads from 0.389 V at ff_hot_wcs to 0.753 V at ss_cold_bcs (0.670 V at ss_cold). The controller's hold-off (`holdoff_ns`, 44.7 to 67.9 ns) stays longer than the regulation comparator's rising delay (`delay_rise_ns`, 20.4 to 37.6 ns) at every corner of the table.

Except the characterisation bench, these figures were taken on the schematic power stage, and that bench on the raw extraction. Since then the block benches simulate the merged extraction, and the stage gained every well junction and a delayed turn-on of its sharing switch; `make crossings` has not been run again on those circuits.

The power-good trip at ff_hot_wcs (0.389 V) lies below the 0.48 V measured at ff_hot. The overload and brown-out runs of the whole macro run only at the specification's corners, so recovery from an overload at that crossing has not been simulated. Since run H the controller also holds a brown-out detector that compares VDD with VIN rather than with a threshold (see Results); it was not run at the crossings.

### Slow transistors at 50 C

The slow process at the hot end of the range gives the weakest pump at the start-up level. At ss, 50 C and wcs passives (corner ss_hot, which is ss_cold with ff_hot's temperature) the start-up switch leaves VDD near 0.79 V with VIN near 0.82 V under 200 uW, and the controller's RC delays there take about three times their length at 1.16 V. Below its trip the controller's low-supply detector turns on shorter paths beside the hold-off, time-out and sharing resistors. Its rising trip, from a ramp of VDD over 50 us through the power-good string and the detector alone (a deck outside the project, on the circuit of commit cc3a461):

| ss_hot (ss, 50 C, wcs) | ss_cold (ss, 0 C, wcs) | tt | ff_hot | ss_cold_bcs |
|---|---|---|---|---|
| 0.948 V | 0.961 V | 0.857 V | 0.785 V | 1.100 V |

The whole macro runs at this crossing outside CI, since its runs take half an hour to two and a half hours each on one thread:

```
make slow_hot JOBS=6
```

The target draws the power stage, writes `build/main/slow_hot.toml` with `tools/main_config.py`, and runs `signoff sim` of the start-up and steady benches at ss_hot. The file holds tt, which signoff asks for in an analog configuration and the target never runs, ss_hot, and five rows that judge ss_hot alone: the start-up from EN into 200 and 100 uW at 100% light, judged on the final VDD over 40 us, and the steady runs at 200 uW and 100% light with three mismatch samples and at regulation_100u's 100 uW and 80% light. Run S is `make slow_hot JOBS=6` on the circuits of commit eaab370. Every run simulated the merged extraction of the drawn power stage, with the other blocks as schematics, and every row was met. Every steady run gave a zero low_supply_ns and no time-out. The six runs took 150 minutes on 8 cores, which they shared with run T (Run times) for most of that time: 24 to 35 minutes for each steady run, 89 minutes for the start-up into 100 uW and 149 minutes for the start-up into 200 uW.

| Row | Limit | Figure in run S | Condition |
|---|---|---|---|
| startup_loaded_slow_hot | 1.16 to 1.24 V | 1.2004 V, settled after 20.03 us | 100% light, 200 uW, 40 us |
| startup_loaded_slow_hot_100u | 1.16 to 1.24 V | 1.2023 V, settled after 13.08 us | 100% light, 100 uW, 40 us |
| vdd_mean_200u_slow_hot | 1.16 to 1.24 V | 1.1893 to 1.1991 V (3 samples) | 100% light, 200 uW |
| efficiency_200u_slow_hot | at least 50% | 64.93 to 65.22% (3 samples) | 100% light, 200 uW |
| regulation_100u_slow_hot | 1.16 to 1.24 V | 1.2015 V, with an efficiency of 63.34% | 80% light, 100 uW |

The controller bench with VDD held below the trip (`signoff sim`, commit cc3a461) met all six of its rows at tt and 0.8 V, at ss_hot at 0.85 V, at ff_hot at 0.75 V and at ss_cold_bcs at 1.05 V, with 206, 146, 300 and 300 transitions; the controller bench of CI holds VDD at the corner's supply, above the trip. The start-up rows at ss_hot run without mismatch. No macro bench runs at ss_cold_bcs, where the trip is highest, 48 mV under the lowest regulated trough of VDD that the detector's review took (1.148 V), and the detector's offset under mismatch is not simulated; low_supply_off_400u and low_supply_off_100u judge the short paths at the specification's corners.

## Getting started

You need the tools listed under Requirements. Run the main job, the steady-state bench at the typical corner with a 400 uW load at 100% light, which prints the mean VDD (`vdd_mean`) and the efficiency (`efficiency_pct`) among its figures:

```
make steady
```

It first draws and extracts the power stage (`make extracted`, under a minute), and the run takes about 20 minutes (19.6 minutes for the same run in run I, where it shared eight cores with other runs). The target first writes `build/main/steady.toml` with `tools/main_config.py`, a cut-down copy of the sign-off configuration that holds only the three rows at 400 uW, so the run judges nothing else.

Run the tests:

```
make test
```

The whole sign-off is `make signoff`, which runs the two configurations one after the other. CI runs them side by side, and the whole of `.ci/run` took 110 minutes on 8 cores in run H, far over the 30-minute aim and close to CI's limit of 120 minutes.

## Requirements

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. It runs the benches at every corner and judges each figure against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 | circuit simulation, one thread a run |
| IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2` | device models (PSP through OSDI, rhigh, cap_cmim) |
| Python 3.11 or later with NumPy, pytest and gdstk | the transfer-period measurements, their tests, the main-job configuration and the layout script |
| KLayout, Magic and Netgen | DRC, extraction and LVS of the power stage, run by `signoff` |
| GNU make, patch | the targets and the planted faults |
| Verilator 5 and a C++ compiler | the model |
| matplotlib | the model's plots (`make plots`), outside CI |

`.ci/run` installs the Python packages, draws the power stage with `make gds`, and fails when a tool or the kit is missing.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VIN | input | 0.63 to 1.06 V | PV stack, two cells in series |
| VDD | output | 1.20 V regulated | load supply, a resistor beside 2 nF |
| VREF | input | 0.60 V through 10 kOhm | regulation reference |
| EN | input | 0 or VIN, 1 ns edges | enable, VIN domain |
| VSS | ground | 0 V | substrate and ground |

## Blocks

| Block | File | Contents |
|---|---|---|
| doubler | `ip/doubler.sp`, `ip/doubler_body.sp` | top level; the body holds the block instances, the drawn stage's well junctions and the estimated wire loads of the nets that no drawn block holds, among them the routes to the stage's pins, sized from a floorplan stated in the body |
| power_stage | `ip/power_stage.sp`, `layout/power_stage.py` | two lv PMOS flying capacitors of about 88 pF, hv NMOS charge switches with MIM bootstraps, hv PMOS delivery switches on a VH rail, VIN-powered bottom-plate drivers, lv NMOS sharing switch whose turn-on waits one delay cell after SH, SENSE switches and clamp; drawn devices only, with the junctions of the wells on its ports in `ip/power_stage_wells.sp`, which the layout script writes |
| comparator | `ip/comparator.sp` | NMOS pair, PMOS mirror, common-source second stage, output inverter, enable; one cell for regulation and phase |
| bias | `ip/bias.sp` | weak-inversion beta multiplier on rhigh with start-up |
| vdd_divider | `ip/vdd_divider.sp` | rhigh 1:1 divider of 2.4 MOhm, compensated with cap_cmim |
| vin_divider | `ip/vin_divider.sp` | rhigh 9:1 divider of 1 MOhm, gated by the held EN |
| enable_hold | `ip/enable_hold.sp` | a VIN-domain copy of EN that rises with EN and falls 2.0 to 4.4 us after it (rhigh against 2 pF), so the 0.9 VIN divider and the decap switch stay on through a short EN drop |
| controller | `ip/controller.sp`, `ip/level_shifter.sp` | four static state latches, each set by its predecessor and a go signal and cleared by its successor; RC delays of linear-mode MOS and cap_cmim (blanking, hold-off, time-out, sharing); a power-good that compares 0.6 VDD with an NMOS threshold, with hysteresis, and a power-on delay that a short EN drop leaves charged, so the pump restarts at once while VDD stays above the power-good trip; a brown-out detector that restarts the power-on delay when VDD falls 0.09 to 0.16 V below VIN while the pump runs; a low-supply detector on the power-good string that, below about 0.95 V at ss (0.86 V at tt, 0.79 V at ff), turns on shorter paths beside the hold-off, time-out and sharing resistors, so the pump can lift a loaded VDD from the start-up level; EN level shifter |
| startup | `ip/startup.sp` | two lv PMOS from VIN to VDD, on under EN while VDD is below VIN and the controller is in reset |
| decap_vin | `ip/decap_vin.sp` | about 1 nF of PMOS on VIN, 600 pF of lv PMOS behind a switch gated by the held EN, with a soft turn-on, and about 400 pF on VIN at all times at 0.7 V: 240 lv units (about 295 pF) and 275 hv units, whose thick oxide does not tunnel |

## Model

`model/doubler.sv` is a real-number model of the macro in SystemVerilog, which Verilator builds and runs. Every block steps once every 10 ps on a shared tick, and each module holds the equation or phase rule of its block beside the line that applies it.

| Module | Block | Rule |
|---|---|---|
| pv_stack | PV stack | the single-diode fit of `benches/pv_stack.sp`, with ngspice's Is(T), solved by three Newton steps from the last current |
| stage_half | one half of power_stage | charge through r_charge from VIN, delivery through r_deliver from VIN + vc into VDD, the bottom plate's charge c_bottom (vin - vb) drawn from VIN when it is lifted, lost when it is pulled down, and shared at the mean of the two halves in S2 and S4 |
| power_stage | power_stage | the two halves, the switch buffers' delays, and the gate and bootstrap energy at each charge entry |
| comparator | comparator | the decision must hold for the delay before the output follows it, and no decision is made for the power-up time after enable |
| controller | controller | S1 and S3 end once the hold-off is over, the charge has ended (DONE or the time-out) and REG is asserted; S2 and S4 last the sharing time; reset holds S2 |
| doubler | doubler | the blocks, with each block's supply current, and the decap's gate current interpolated in log between 0.6, 0.8 and 1.0 V |

VIN carries the decap, as its capacitance in series with its resistance at 10 MHz, and VDD the 2 nF and the load resistor (R = 1.44 V² / P). The decap's resistance matters because every charge pulse that the cells do not supply passes through it, and about 3.5 uW of the 400 uW point is lost there. The testbench (`model/testbench.sv`) measures over whole transfer periods from one S1 entry to another, at least 16 transfers, and prints the same kind of figures as the steady bench, with the energy balance of the window. Every parameter comes in as a plusarg, and the run stops with an error if one is missing.

### Parameters

The model bench (`model/bench.py`) runs five short decks under `model/decks/` at the corner, on the corner's header and cells from `signoff`, with the merged extraction of the drawn power stage. It then writes `parameters.csv`, builds the model and runs it. It exits non-zero when a deck fails, prints no figure or a figure that is not finite, when the model fails, and when a model point's energy balance is off by more than 1%.

| Deck | What it runs | Parameters |
|---|---|---|
| stage | one copy of power_stage through a pinned transfer pair and one free charge that ends at 0.9 VIN | c_fly_pf, r_charge_ohm, r_deliver_ohm, c_bottom_pf, c_top_pf, e_gate_vdd_pj, e_gate_vin_pj, switch delays |
| comparators | the phase comparator on a ramp of 13 mV/ns through 0.9 VIN, the regulation comparator on steps of a few mV on VDD/2 | t_phase_ns, t_phase_powerup_ns, t_reg_rise_ns, t_reg_fall_ns, supply currents |
| controller | the controller alone through steady transfers, a time-out, a held REG and an idle S1 | t_holdoff_ns, t_share_ns, t_timeout_ns, t_done_ns, t_exit_ns, t_entry_ns, idle current, energy a transfer |
| decap | decap_vin with EN high at the corner's VIN, by AC analysis at 10 MHz | c_decap_nf, r_decap_ohm |
| currents | bias, dividers, start-up block and decap, each on a supply of its own, raised over 100 ns and averaged over the last microsecond of 15 us | the blocks' supply currents, decap gate current at 0.6, 0.8 and 1.0 V |

The enable hold draws at most 1.5 nA (`make hold`), so the model leaves it out. The model also leaves out the controller's low-supply paths. They act only below about 0.95 V, which a sweep can reach only at its last, overloaded point, and the detector's current is part of the controller's idle current. The top plate's parasitic is added to the bottom plate's in the model, since it floats with the bottom plate while that plate is lifted or shared. The deck finds CHA rising up to 0.75 ns before P1, because both come from one latch, and the model starts the charge at the phase edge for a negative entry delay. The decks' figures in run O (`.ci/run` on commit 9965555):

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| flying capacitance (c_fly_pf) | 79.87 pF | 65.50 pF | 87.42 pF |
| charge path (r_charge_ohm) | 80.5 Ohm | 121.9 Ohm | 67.2 Ohm |
| delivery path (r_deliver_ohm) | 194.3 Ohm | 209.6 Ohm | 180.2 Ohm |
| bottom and top plate parasitic | 0.439 + 1.003 pF | 0.442 + 0.996 pF | 0.436 + 0.995 pF |
| gate energy a transfer, from VDD and VIN | 1.346 + 0.056 pJ | 1.237 + 0.068 pJ | 1.519 + 0.045 pJ |
| phase comparator delay (t_phase_ns) | 2.10 ns | 2.47 ns | 1.76 ns |
| regulation comparator, rise and fall | 28.2 and 19.8 ns | 41.3 and 26.2 ns | 20.0 and 15.0 ns |
| hold-off, sharing, time-out | 49.5, 13.0, 134.7 ns | 60.1, 16.4, 158.5 ns | 41.0, 10.4, 113.7 ns |
| phase and regulation comparator current | 22.2 and 2.95 uA | 16.0 and 1.74 uA | 31.6 and 5.08 uA |
| controller, idle and a transfer | 1.29 uA, 0.96 pJ | 1.28 uA, 0.94 pJ | 1.45 uA, 1.04 pJ |

The flying capacitance is read from one transfer, as the charge moved over the change of the capacitor's voltage, so it is not the drawn value.

### Results

The same runs gave these figures of the model:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| efficiency at 400 uW, 100% light | 64.01% | 57.24% | 66.16% (VDD 1.1705 V) |
| efficiency at 200 uW, 100% light | 60.59% | 54.55% | 64.45% |
| efficiency at 30 uW, 60% light | 50.85% | 48.00% | 49.14% |
| highest charge end at 400 uW | 0.9452 | 0.9422 | 0.9449 |
| largest VDD error through the light steps (light_step_mv) | 16.8 mV | 20.1 mV | 11.1 mV |
| most transfers for one request, 30 uW, 60% light | 1 | 1 | 1 |
| energy balance at 400 uW | 0.07% | 0.04% | 0.15% |

At ff_hot and 400 uW the model, like the transistors, cannot hold 1.2 V, but it delivers 381 uW at 1.1705 V, where the steady run on the transistors gave 1.1377 V in run O.

![Efficiency against load](doc/model/efficiency_sweep.png)

![Light steps](doc/model/light_step.png)

![Model against transistors](doc/model/comparison.png)

Both sides of the comparison come from run O. The model's figures are the model bench's (`model.efficiency_400u_pct`, `_200u_pct` and `_30u_pct`), and the transistors' are the steady bench's `efficiency_pct` on the merged extraction of the drawn stage, as the mean of the mismatch samples where a row takes three:

| Point | Model | Transistors | Model minus transistors |
|---|---|---|---|
| tt, 400 uW, 100% light | 64.01% | 63.61% (one run) | 0.40 points |
| tt, 30 uW, 60% light | 50.85% | 48.72% (3 samples) | 2.13 points |
| tt, 200 uW, 100% light | 60.59% | 59.23% (3 samples) | 1.36 points |
| ss_cold, 200 uW, 100% light | 54.55% | 53.88% (3 samples) | 0.67 points |
| ff_hot, 200 uW, 100% light | 64.45% | 61.32% (3 samples) | 3.13 points |

The goal model_error_400u_points, at most 3 points at tt and 400 uW, is met with 0.41 points in run O. Only the first row gates anything.

The model runs every point at a lower transfer rate than the transistors, with larger packets, so the losses that follow the rate are lower in the model. At tt and 400 uW the transistors transfer at 12.24 MHz with 3 transfers for one request and about 27 pC a transfer, and the model at 9.79 MHz with 1 transfer and about 34 pC. At ff_hot and 200 uW, the one point more than 3 points apart, the transistors run at 8.0 to 8.6 MHz against the model's 6.22 MHz, and draw 27.5 to 31.9 uW in the comparators, controller, bias and dividers against 21.2 uW, and 90.1 to 91.5 uW in the power stage against the model's 83.6 uW of conduction, parasitic and gate loss. Why the transistors run faster at the same load was not traced, and no parameter of the model was fitted to close the gap.

![Light steps against the transistors](doc/model/light_step_tt.png)

The transistors were run once through the same light steps at tt (`make lightstep`, outside CI, on commit bd5d355, whose decap has 276 thick units against 275 in run O). Their largest VDD error was 15.12 mV, against the model's 16.79 mV at tt in run O.

### Running it

`make model` runs the model bench at the three corners, with its decks, in about 2 minutes a corner on one core. The sweep goes from 30 uW up in steps until the mean VDD falls below 1.16 V, at 60, 80 and 100% light, and writes `sweep.csv`, with `light_step.csv` beside it, in each corner's run folder. `make plots SPEC=build/signoff/doubler/spec RUN="run O, commit 9965555"` draws the plots from a whole sign-off's output into `doc/model/`, with the run's name in each plot, and needs matplotlib (`python3 -m pip install matplotlib`), which CI does not install. `make lightstep` runs the same light steps on the transistors at tt, outside CI, and writes `lightstep.dat` in its run folder. With `STEP=` set to that file and `STEP_RUN=` to its run's name, `make plots` also draws both runs together. The committed plots were drawn from run O with the light-step run of commit bd5d355.

## Testbenches

Benches are plain ngspice decks under `benches/`, run by `signoff` with the kit's models for each corner. The PV stack (`benches/pv_stack.sp`) is one junction for the two cells (IS = 1.27 nA at 27 C, N = 2.66, EG = 2.24 eV, XTI = 6) with 24 Ohm in series and 1.46 kOhm in shunt, and its photocurrent (1.707 mA at 100% light) follows the light and holds over temperature. The junction is the SPICE diode's equation, with the diode's scaling of IS over temperature, written as a current source, because the diode element stopped runs under trapezoidal integration (Simulator settings). `benches/pvcheck.sp` checks it against the eight fitted figures.

| Bench | What it runs | Figures |
|---|---|---|
| steady | the macro from the PV stack into R = 1.44 V² / P beside 2 nF, VDD started above 1.2 V by the load's charge over 0.5 us and half A charged to 0.9 VIN, EN raised at 10 ns; the run stops once its window exists and VIN has settled | vdd_mean, efficiency_pct, control_uw, stage_uw, decap_uw, startup_uw, inputs_uw, balance_pct, vin_decap_pct, ripple_mv, freq_khz, transfers_per_request, charge_end_ratio, charge_end_high, sd_sh_gap_ps, timeouts, phase_cmp_ua, low_supply_ns |
| startup | the macro from VDD at zero, EN raised at 1 us, no load unless a row sets one, 32 us, or 16 us into 200 uW unless the row sets the length (t_stop: 40 us in the rows of `make slow_hot`) | settle_us, final_v, transfers_per_request |
| powerdown | EN low, load connected, VIN at open circuit | iin_ua, vdd_v |
| loadstep | the macro started near its running state at 80 uW, 320 uW from 2 to 8 us, run to 11 us; the error is read from the end of the first REG request after the first transfer, and a run that had not regulated before the step, or ends before two transfers follow the step down, gives no error | error_mv |
| sharing | power_stage alone through its phase inputs, SC and SD held open, with and without the sharing switch | charge_ratio |
| biasstart | bias alone, VDD ramped over 100 us, against a copy with start-up forced | current_ratio |
| decap_gate | one decap_vin with EN high and low, fed at the open-circuit voltage of the unloaded PV stack at 100% light and the corner's temperature | vin_open_v, gate_ua, gate_off_ua |
| controller_states | one controller started from the latch combination `state` (0 to 15, S1 in bit 0), one run a state, in 25 ns chunks until a whole S1 to S4 cycle has followed recovery, or to 1.4 us, where it fails; `make states` runs all 16 at three corners outside CI | recovered (1 or 0), recovery_ns |
| controller | the controller alone, with DONE following PEN by 30 ns, DONE cut to force a time-out, REG held low to hold a transfer and a 1 us EN drop at the end; `make blocks` runs it at three corners and judges the order, the wait, the gaps, the reset through the drop and the restart after it | release_us, holdoff_ns, sharing_ns, timeout_ns, gap_ns, transitions, order_errors, wait_held, idd_ua, pg_trip_v (falling), pg_trip_rise_v, stop_ns, drop_reset, por_drop_v, restart_ns |
| overload | the macro started near its running state at 200 uW, then 1.5 mW from 1.6 to 5.1 us, then 200 uW again until six transfers have started after regulation returns (at most 10 us after the release); the measurement refuses a run that did not regulate before the burst, a burst that did not reset the controller and a final window from before the return | lowest_v, back_us, and settle_us and final_v measured from the load's release |
| enable | the macro at the row's light and load, EN first raised with the switched decap discharged, dropped for 1 us at 5 us and raised again; the run stops once 5 P1 periods exist 3 periods after the first end of a REG request after the restart (3 periods, none skipped, below 100 uW), or once two means of 5 periods agree within 1 mV where no request ends, and not before ten charges have ended after the return, and at 16 us (20 us at light loads) at the latest, when the last periods are taken | vin_first_min_v, vin_return_min_v, vdd_return_min_v, vdd_final_v, and from the measurement return_charge_end_min, return_charge_end_max, return_timeouts, return_charges_us |
| enable_hold | enable_hold with the divider and decap_vin as its load, EN dropped for 1 us and then for good; no row uses it, and `make hold` runs it at the three corners | rise_ns, hold_us, vth_return_ratio (20 ns after the return), switch_gate_v, idd_on_na, idd_off_na |
| comparator | the comparator cell as regulation and as phase comparator, with the dividers and bias | delays, power-up time, supply current |
| power_stage_char | power_stage alone (extracted in `signoff/power_stage.toml`), four copies driven through their phase inputs | r_sc_ohm, r_sd_ohm, q_bottom_pc, c_bottom_pf, gate_energy_pj |
| pvcheck | the PV stack at 100% and 60% light | Isc, Voc, Vmpp, Pmpp |
| model | the model's parameter decks and the model itself, described under Model | efficiency_400u_pct, efficiency_200u_pct, efficiency_30u_pct, light_step_mv, transfers_per_request_30u, the figures of the 400 uW point with the suffix _400u, and every deck parameter |
| lightstep | the macro at 30 uW from 100% light, 60% from 20 us to 40 us, run to 60 us; no row uses it, so `signoff run` leaves it out, and `make lightstep` runs it at tt | error_mv |

`benches/measure.py` reads the waveforms that steady, startup, overload and enable write. For steady it averages over an even count of at least 16 transfer periods, ending at the last transfer and starting at least six transfers after the end of the first REG request after the first transfer. It takes the earliest such window over which the 1 nF VIN decap gives up or takes at most 0.1% of the input energy, because the input power does not see that energy. It then checks the energy balance: the power from the cells, VREF and EN must equal the load's power, the change of energy in the 2 nF and the power of every block (read with `.probe p(X)`) within 1% of the input power. It refuses the run otherwise. It reads each charge's end at the top plate's peak between the charge signal falling and the next sharing phase, once the charge switch has opened, and prints the lowest and the highest end. The break-before-make figure is the least time from a delivery switch's gate reaching 0.75 VDD to the sharing switch's gate reaching 0.25 VDD, so an overlap prints as a negative gap. The low-supply figure is the time in the window with the controller's fastb below half of VDD, where the short hold-off would let one request give several transfers. The steady bench runs in short chunks until it has passed a floor of S1 entries (12, or 14 at 30 uW) and some window of at least 8 S1 entries ending at the last one starts at least four entries after regulation engages and holds VIN within half the decap limit. Longer windows are tried because regulation can settle into a cycle of several requests, over which VIN repeats only every few entries. The bench gives up 24 entries beyond the floor, or at entry 64 at 400 uW. A window in which REG never falls, as at ff_hot and 400 uW where the pump cannot hold VDD, counts as one request. The wire loads of the body (about 146 fF) are left out of the balance, since a window that starts and ends in the same state leaves them at the same charge. For startup the measurement finds the settling time against the mean of the last transfer periods, and refuses a run whose final mean VDD lies outside 1.16 to 1.24 V or whose pump has stopped. For enable it reads the ends of the first ten charges after EN returns in the same way as for steady, prints each one with its half, its length and whether DONE or the time-out ended it, and refuses a run in which fewer than ten charges end after the return. Its tests are in `tests/test_measure.py`.

### Run times

The whole of `.ci/run` took 66.3 minutes (3977 s) in run X, on eight cores, against the specification's aim of 30 minutes. The macro's sign-off set the time, and the power stage's sign-off ran beside it on three cores for about 3 minutes. Run X's 89 runs, counted as in run O, took 440 minutes from deck to log, and the last of them ended 63.5 minutes after the start. On the same machine under Gear integration, run U (commit a4c9d6d, with run O's circuits) took 148.5 minutes and its runs 1,026 minutes, and the CI of commit 857c82b, with run X's circuits, was stopped at CI's limit of 120 minutes. Run O took 76.3 minutes on its own machine, run K 79.5, run J 85 and run I 102.

Wall times on this machine vary from run to run at the same load. The steady run at tt, 30 uW and 60% light, sample 1, took 6.8 minutes in run X, 10.6 minutes in run W (commit 8ee8d25, the same settings without the bias block's wire loads) and 17.4 minutes in run U under Gear, each with eight runs sharing the eight cores. Run by hand on the idle machine, its deck took 173,121 Newton iterations and 364 s of CPU in run X's form, 173,136 and 359 s in run W's, and 214,838 and 471 s under Gear with run X's circuits. The trapezoidal rule therefore saves about a fifth of the work, and most of the difference between runs U and X is the machine's pace. At run U's pace run X would have taken about 130 minutes, over CI's limit (pending item ci_time), so variants are compared on counts of points and iterations, which repeat exactly.

Each bench runs on one ngspice thread. The times below are wall times, from each run's deck to its log, where eight macro runs at a time shared eight cores. In run X the 24 steady runs took 186 minutes in all, the 6 enable runs 98, the load-step runs 41, the 5 start-up runs 48, the overload runs 43, the 32 forced-state runs 15 and the model bench's three runs 3, against 486, 219, 102, 100, 88, 16 and 5 in run U and 220, 121, 53, 52, 51, 11 and 5 in run O. signoff starts the runs in the order of the rows, the specification's rows first, so the enable runs at 400 uW, the longest, started after 23 minutes in run X and after 61 minutes in run U. Every bench's time limit is at least three times its longest run of runs O and X, and of run X's runs at run U's pace, about twice as slow.

| Bench | Condition | Run O | Run U | Run X | Started after (run X) |
|---|---|---|---|---|---|
| enable | ff_hot, 400 uW | 46.2 minutes | 84.0 minutes | 38.0 minutes | 23 minutes |
| enable | tt, 400 uW | 31.0 minutes | 55.1 minutes | 24.4 minutes | 23 minutes |
| loadstep | ff_hot | 26.7 minutes | 48.9 minutes | 20.6 minutes | 21 minutes |
| enable | ss_cold, 400 uW | 26.4 minutes | 48.5 minutes | 21.2 minutes | 23 minutes |
| overload | ff_hot | 23.6 minutes | 40.5 minutes | 20.0 minutes | 33 minutes |
| steady | ff_hot, 400 uW | 21.5 minutes | 37.6 minutes | 18.6 minutes | 41 minutes |
| startup | ss, 50 C, 60% light, 30 uW | 16.9 minutes | 30.7 minutes | 18.9 minutes | 44 minutes |
| overload | tt | 16.6 minutes | 28.4 minutes | 14.3 minutes | 31 minutes |
| startup | tt, 200 uW | 15.9 minutes | 28.1 minutes | 13.9 minutes | 45 minutes |
| steady | ss_cold, 400 uW | 14.3 minutes | 24.6 minutes | 11.2 minutes | 36 minutes |
| loadstep | tt | 13.8 minutes | 27.7 minutes | 11.2 minutes | 21 minutes |
| steady | tt, 400 uW | 12.5 minutes | 31.7 minutes | 10.5 minutes | 15 minutes |
| steady | every 200 uW run at the three corners | 7.6 to 8.8 minutes | 16.5 to 21.5 minutes | 6.8 to 8.0 minutes (9 runs) | 1 to 8 minutes |
| steady | every 30 uW run | 7.5 to 9.4 minutes | 16.7 to 22.4 minutes | 6.1 to 7.8 minutes (9 runs) | 8 to 15 minutes |

The forced-state runs now stop once a whole S1 to S4 cycle has followed recovery, without their 0.2 ns step limit, which takes 4.5 times fewer time points over the 32 runs (`doc/failures/simulation-cost-forced-states.md`). The restart without the power-on delay takes 11% of the points out of the enable run at tt and 400 uW, and none at ss_cold (`doc/failures/simulation-cost-start-state.md`). At ff_hot and 400 uW no request ends after the return, so that run still goes to its limit. The NOR3 charge-entry gate saves about 3% of the points of every transfer.

Under Gear a transfer cost about 1,650 time points, and under the trapezoidal rule it costs about a fifth fewer. Each stage of logic in series in a transfer adds 5 to 15 of them under Gear (`doc/failures/simulation-cost-per-transfer.md`). The steady runs already hold only the transfers that their measurement needs, so the sign-off stays well above 45 minutes until the controller and the power stage's drivers have about half as many stages in series in each transfer. The longest run is the enable run at ff_hot and 400 uW, which goes to its limit because the pump cannot hold VDD there.

### Simulator settings

Every macro run uses trapezoidal integration with a relative tolerance of 1e-3, a charge tolerance (`chgtol`) of 1e-17 C and a truncation-error factor (`trtol`) of 1, and no bench limits its time step. The block benches and the sharing and bias start-up decks set Gear integration with a relative tolerance of 1e-4 in their own decks. The defaults (10 fC and 7) let ngspice step straight over the controller's edges, because 10 fC is more than the whole charge of a controller net. A run stops with "timestep too small" where one step holds a whole cascade of logic edges and Newton fails on it, since ngspice then retries from the last failed iterate and the PSP devices, which have no voltage limiting, never come back. Under Gear, a charge tolerance of 1e-16 C stopped 15 of the 41 macro runs of run F, while with 3e-17 C no run of run H or run J stopped, and one of run I did (the enable run at ss_cold and 400 uW), as `doc/failures/simulator-timestep-stall.md` records. The trapezoidal rule takes longer steps at the same tolerances, and at 3e-17 C it stopped two runs, each at a built-in diode, so the charge tolerance is now 1e-17 C and the PV stack's junction is a source. At 1e-17 C one more run stopped, at the bias block's start-up node, and the bias block now carries estimated wire loads on its own nets, as the other blocks do. At these settings the whole steady deck at tt and 30 uW takes 173,121 Newton iterations against 214,838 under Gear at 3e-17 C, and in run X every figure lies within 0.08% of run T's under Gear (`doc/failures/simulator-trapezoidal-stops.md`). The macro benches print every 10 ns.

## Layout

`layout/power_stage.py` draws the whole power stage with gdstk from the kit's layers, and `make gds` writes `build/gds/power_stage.gds`, `ip/power_stage_wells.sp` (the isolbox junctions of the wells on the stage's ports) and `build/gds/power_stage_inner_wells.sp` (the wells on inner nets, VH, VHT and the two bootstrap wells, as capacitance at 1.2 V of reverse bias). `make extracted` then runs Magic's extraction through `signoff extract` and writes `build/extracted/power_stage_merged.spice` with `tools/merge_extracted.py`: parallel MOS instances on the same nets and of the same size become one instance with `m`, with their total junction areas, every capacitor is kept, and the inner wells are added. Both configurations simulate that netlist, and the power stage's LVS checks it against the schematic. Merged devices share one mismatch draw, which overstates their mismatch in the rows with samples. The flying capacitors form a 2 by 4 array of blocks of 18 units, common-centroid in the pattern ABBA down one column and BAAB down the other. Units of one block share an n-well, and touching blocks of the same half merge, which leaves six wells and three 1.8 um gaps between wells of different halves. The array is 128.2 by 146.7 um, 2.1% taller than a plain array with one well per half, where a unit-by-unit interleave would have cost 60 to 70%. The switches, drivers and logic sit in an NMOS row and a PMOS row beside the array, with a metal3 routing channel between them, and half B mirrors half A.

![Power stage layout](doc/layout/power_stage.png)

`signoff run signoff/power_stage.toml` runs the kit's KLayout DRC, LVS with Magic and Netgen (of the drawn layout and of the merged netlist), a capacitance extraction, and the characterisation bench on the merged netlist. It passed in run I with 47,013 um² of drawn area (power_stage.area_um2), 1,068 um² more than before the sharing switch's delay cell:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| charge switch resistance (`r_sc_ohm`) | 41.5 Ohm | 67.8 Ohm | 31.7 Ohm |
| delivery switch resistance (`r_sd_ohm`) | 97.1 Ohm | 116.5 Ohm | 94.5 Ohm |
| bottom-plate parasitic with sharing off (`c_bottom_pf`) | 1.47 pF | 1.42 pF | 1.52 pF |
| gate and bootstrap energy per transfer (`gate_energy_pj`, at most 1.9) | 1.46 pJ | 1.32 pJ | 1.76 pJ |

Against the schematic at tt, the drawn wiring adds about 0.28 pJ of gate energy, 0.57 pF of bottom-plate load and 1 to 1.5 ns to each switch's turn-on.

## Planted faults

| Fault | Patch | Must fail |
|---|---|---|
| sharing switch gate tied low, in the schematic and the layout script alike, so the extraction still matches | `tests/faults/sharing_gate_low.patch` | bottom_plate_charge |
| one unit capacitor of half A wired into half B in the layout script | `tests/faults/layout_unit_to_b.patch` | lvs of power_stage |
| tail current of the comparator cell cut tenfold, so the model's decks read slower comparators | `tests/faults/phase_tail_cut.patch` | model_transfers_per_request |

The comparator fault slows the phase comparator by only 0.5 to 1.8 ns, which moves the model's highest charge end from 0.9452 to 0.9540 at tt in run O's faults check, inside its limit of 0.96. The same cell serves as the regulation comparator, whose fall delay grows from 19.8 to 74.3 ns at tt (26.2 to 201.5 ns at ss_cold), so REG is still asserted when the hold-off of the transfer that met the request ends. The model then gives 2, 3 and 2 transfers for one request at tt, ss_cold and ff_hot at 30 uW and 60% light, against 1 without the fault, in run O's faults check, which applies the patch to a copy. The delays above come from `signoff sim` of the model bench on commit bb52f4e with the patch applied to a copy.

## Open items

`signoff/pending` lists every row that is not met yet, with its best figure, and every part of the specification that is not built yet. CI prints it at the end of every run.

## References

- C. Carvalho and N. Paulino, "A MOSFET only, Step-Up DC-DC Micro Power Converter, for Solar Energy Harvesting Applications", journal paper.
- D. M. de Mattos, "Integrated DC-DC Converter Design for Photovoltaic Energy Harvesting in Indoor Ultra-Low Voltage and Low-Power Environments", Master's thesis, Federal University of Pampa, 2025.
