# Charge end read before the charge switch opened

The steady measurement read each charge end at the falling mid-rail crossing of CHA and printed only the lowest end of the window as `charge_end_ratio`. Two faults followed. The charge switch's gate is released only when the delayed copy of SC has fallen too, so the top plate went on charging after the edge that was read and every end came out low. The row that holds the charge end to at most 0.96 also saw only the lowest end, so a window whose other charges ended above the maximum still passed.

The measurement now takes each end as the top plate's peak between CHA falling and the next rise of SH, because the top plate floats from the moment the switch opens until the sharing switch lifts its bottom plate. `charge_end_ratio` is still the lowest end, and `charge_end_high` is the highest. On the steady run at tt, 200 uW and 100% light (commit 3323cd8), the reading at the CHA edge gives 0.951377, and the new reading gives 0.953261 as the lowest and 0.953276 as the highest of the 26 charges in the window.
