# Every charge counted as a time-out

The first steady measurement called a charge DONE-ended when DONE was still high at the falling edge of CHA. At 400 uW and tt it counted every charge of its window as a time-out, although DONE rises 21.7 to 22.0 ns after each entry of S1 and CHA falls 1.80 to 1.85 ns after DONE (steady, tt, 400 uW, commit 685d4cd). The controller removes PEN together with CHA, and the disabled comparator pulls DONE low before CHA crosses mid-rail, so DONE was already low at the edge that was sampled. A charge now counts as DONE-ended when a rising edge of DONE falls between the rising and the falling edge of its CHA, and the test adds a DONE pulse that ends before the charge does.
