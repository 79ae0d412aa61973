# Every charge counted as a time-out

The first steady measurement called a charge DONE-ended when DONE was still high at the falling edge of CHA. At 400 uW and tt it reported 17 time-outs in 17 charges, although DONE rose 22 ns after each state entry and CHA fell 1.8 ns later. The controller removes PEN together with CHA, and the disabled comparator pulls DONE low before CHA crosses mid-rail, so DONE was already low at the edge that was sampled. A charge now counts as DONE-ended when a rising edge of DONE falls between the rising and the falling edge of its CHA, and the test adds a DONE pulse that ends before the charge does.
