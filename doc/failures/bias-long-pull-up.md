# bias: start-up pull-up longer than the model allows

The bias start-up pull-up was one lv PMOS of 100 um length, where the kit's lv model is valid only to 10 um. It is now ten 10 um devices in series, which keep the pull-up current at tens of nA. The biasstart testbench still gives a current ratio of 1.000 at tt, ss_cold and ff_hot (commit 4a697e0).
