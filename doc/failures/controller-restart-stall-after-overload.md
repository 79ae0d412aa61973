# A restart at the end of an overload held VDD near 0.8 V

In the overload testbench at tt, with the burst from 1.6 to 5.1 us (commit 148eaa2, through `signoff sim`, light 1.0, no samples), the controller had reset at 3.04 us, and its power-on delay ended at 5.54 us, 0.44 us after the load was released. The start-up switch had lifted VDD only from 0.70 to 0.79 V by then. The pump ran with REG high throughout, but it started a transfer only every 0.34 us, the charge time-out's pace, and VDD stayed between 0.78 and 0.81 V for 3.1 us. The brown-out detector reset the controller again at 8.66 us, and the start-up switch lifted VDD to 0.88 V. The pump restarted at 9.63 us and climbed at its highest rate, one transfer every 0.12 us, and regulation engaged 7.54 us after the release. VDD came back to 1.2059 V, so the row was met.

With the burst of the earlier schedule (2.0 to 5.5 us, commit cd43c05, the same settings), the controller's first restart after the release gave one transfer, and VDD then rose from 0.77 to 0.88 V with no transfers, which the start-up switch does only while the controller is held in reset. The waveform of RUN was not written by that run. and the pump climbed from 7.0 us and engaged 4.57 us after the release. The time to recover therefore depends on where the burst ends in the controller's reset cycle. A restart from VDD near 0.8 V can run on the time-out without lifting VDD, and the detector, whose trip lies 0.09 to 0.16 V below VIN, did not catch it for 3.1 us. VIN was not written by these runs, so the margin to the trip at 5.54 us is not known.

At ss_cold (same commit) the restart came after VDD had reached VIN and the pump engaged 3.20 us after the release. At ff_hot it restarted at 5.5 us from 0.71 V, climbed slowly on the time-out for about 2 us, and engaged 7.13 us after the release without a second reset.

## What is still open

The controller has not been changed. A power-on delay that is restarted, or held, until VDD has come within the start-up switch's reach of VIN after a brown-out reset would remove the stall. Any change must be checked with the overload testbench at every corner and against the start-up rows, because the same delay sets the first start.
