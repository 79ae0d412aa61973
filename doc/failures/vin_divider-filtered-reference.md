# vin_divider: VTH lags the VIN droop of each charge

VIN falls by 30 to 60 mV during each charge (steady at 400 uW, ss_cold, commit 73a8826), while the 2 pF filter on VTH held 0.9 of the mean VIN. The comparator then tripped at about 0.93 of the instantaneous VIN, and the charge ended at 0.96 VIN. The filter was replaced by a capacitive divider of the same ratio (1.84 pF from VTH to VIN, 0.18 pF to VSS), so VTH follows VIN at once while the kick from the comparator's enable still meets about 2 pF.
