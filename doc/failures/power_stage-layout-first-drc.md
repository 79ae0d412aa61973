# Power stage layout: small pads and dense via arrays

The first DRC of the drawn power stage (`signoff run signoff/power_stage.toml --only drc` on commit 4baa5aa) found 27 Metal1 pads under the 0.09 um² minimum area (M1.d), where a single-contact drain of a narrow device carried only its 0.29 um via pad, and 832 Via3 and 254 Via4 cuts spaced 0.22 um in arrays larger than 3 by 3, which need 0.29 um (V3.b1, V4.b1). The drain pad is now 0.35 um long, and every via array of more than three rows and columns is laid at 0.29 um. The next run was clean.
