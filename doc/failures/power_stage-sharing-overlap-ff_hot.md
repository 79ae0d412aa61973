# Sharing switch on before the delivery switch was off at ff_hot

The first steady run at ff_hot, 200 uW, with the new break-before-make figure printed `sd_sh_gap_ps` = -192 ps on the merged extraction (`signoff sim ... steady --corner ff_hot`, 100% light, no samples). The waveforms showed the sharing switch's gate at 1.1 V while the delivering half's delivery gate was still at 0 V, and that gate rose through 0.75 VDD about 0.2 ns after SHG had passed 0.25 VDD. The controller separates the end of a delivery phase from SH by only about 0.4 ns at ff_hot, while the delivery gate's path in the power stage has three stages into a 120 um hv PMOS and the sharing gate's path two stages into a 10 um lv NMOS, so the stage spent the controller's whole gap and more. At tt the same figure was about +130 ps.

The sharing driver now rises through a NAND of SH and a copy of SH delayed by one of the stage's delay cells (about 1 ns at tt), so the sharing switch turns on one delay after SH while it still turns off at once. The delay costs about a tenth of the 10 ns sharing phase. The turn-off edge was left alone because the gap from SH falling to the next charge entry is only about 600 ps at tt.
