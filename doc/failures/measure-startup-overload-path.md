# Start-up runs measured as overloads

The overload measurement gained checks of its own (regulation before the burst, a reset inside it, a final window after the return), and the entry point of `benches/measure.py` then sent every kind other than steady to it. The startup bench's waveforms have no burst columns, so every startup run of run J (the whole of `.ci/run` on commit df6355b) was refused with "no column t_over_col", and the startup rows had no figures. The unit tests passed, because none ran the entry point on a startup file.

The entry point now sends startup to the settling measurement, as before, and a test runs it on a startup file with a known answer and checks that no overload figure is printed. The same code on run J's own startup waveforms gave 5.01516 us and 1.20892 V at tt, and 4.88724 us and 1.21442 V at ss_cold, with one transfer per request.
