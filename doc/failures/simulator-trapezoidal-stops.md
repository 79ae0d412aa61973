# Trapezoidal integration stopped two macro runs at a charge tolerance of 3e-17 C

The sign-off could not end within CI's 120 minutes on this machine under Gear integration: run U's macro runs took 1,026 minutes from deck to log (README, Run times). The trapezoidal rule has a smaller truncation error than second-order Gear for the same step, so at the same tolerances it takes longer steps. Under it, two runs stopped with "timestep too small" at a charge tolerance of 3e-17 C, each naming a built-in diode, and one more at 1e-17 C, at the bias start-up node, until that node had its estimated wire load.

## Cost and figures

The steady deck at tt, 200 uW and 100% light (sample 1, commit 8ee8d25's circuits), with only VDD and VIN saved, was run on one ngspice thread for its first 1.5 us, with `rusage all` added:

| Method | chgtol | Accepted points | Rejected points | Newton iterations | Mean VDD, 1.0 to 1.5 us |
| --- | --- | --- | --- | --- | --- |
| Gear | 3e-17 C | 9,571 | 3,874 | 41,349 | 1.200605 V |
| trapezoidal | 3e-17 C | 6,753 | 2,679 | 30,137 | 1.200597 V |
| trapezoidal | 1e-17 C | 7,616 | 2,877 | 33,027 | 1.200608 V |

A whole run saves about as much. The steady deck at tt, 30 uW and 60% light (sample 1, commit a788700), run to its own end on the idle machine with `rusage all` added, took 50,637 accepted and 19,484 rejected points, 214,838 Newton iterations and 471 s of CPU under Gear at 3e-17 C, and 40,527 accepted and 14,613 rejected points, 173,121 iterations and 364 s under the trapezoidal rule at 1e-17 C, each ending at the 14th entry of S1.

Run V, `.ci/run` on commit cd1583f (trapezoidal, 3e-17 C), ran 15 of the steady runs to their ends. Their mean VDD agreed with run T's (Gear, the same circuits) within 10 uV, and their efficiency within 0.016 points. The energy balance closed within 0.0003% of the input power, against 0.02 to 0.04% under Gear, which fits the trapezoidal rule's smaller error on each capacitor's charge. Their wall times (8.5 to 10.6 minutes, against 16.5 to 21.5 in run U) say little about the method, because this machine's pace varies between runs by about two times (README, Run times).

## The stops

The enable deck at ss_cold and 400 uW (commit a4c9d6d, run by hand to 1.6 us) stopped under the trapezoidal rule at 1.33639 us, "trouble with" the PV stack's diode element, as the first transfers follow the power-on delay. The same instant under Gear passes. On copies of that deck:

| Change on the copy | Result |
| --- | --- |
| none | stops at 1.33639 us |
| `itl4=100` | stops at 1.33639 us |
| `xmu=0.49` | stops at 2.31553 us |
| `xmu=0.45` | stops at 1.44841 us |
| 10 pF of junction capacitance on the diode | stops at 1.10578 us |
| 1 pF of junction capacitance on the diode | runs past 1.6 us |
| the diode's equation as a current source | runs past 1.6 us |
| chgtol 1e-17 C | runs past 1.6 us |

In public copies of ngspice's source, the diode element has a convergence test of its own, which asks its current to agree with its linear prediction to the relative tolerance, while a source written with the same equation is judged only by the voltage of its node. Which of the two matters at this stop was not shown. Written as a source, with the diode element's scaling of IS over temperature, the stack's current differs from the diode element's by at most 0.14 nA from 0 to 1.1 V at 0, 27 and 50 C, against currents of up to 5.7 mA, so the PV stack now has that form.

In run V the steady run at ss_cold, 200 uW, sample 2 then stopped at 3.2602 us, "trouble with" the outer junction diode of a top plate's well (an isolbox of the kit). Run V was stopped by hand after 28 minutes. Copies of that deck, run by hand beside run V, ran to their ends with chgtol 1e-17 C (656 s of CPU) and with trtol 0.5 (712 s), each with a mean VDD of 1.19579 V and an efficiency of 53.62%, against 1.19579 V and 53.64% in run T.

## The stop at the bias start-up node

Run W, `.ci/run` on commit 8ee8d25 (trapezoidal, 1e-17 C, the PV junction as a source), was stopped by hand after 52 minutes, once the steady run at ss_cold, 100 uW and 80% light had stopped at 0.97622 us, "trouble with node" `xbias.kick`. By then 27 other macro runs had ended without a stop, and seven were still running. KICK is the node of the bias start-up that the stack of ten 10 um PMOS pulls up with tens of nA, where most stops under Gear were also logged. Every other block carries estimated wire loads on its own nets, and the bias block had them only on NBIAS. With estimates from a floorplan of the block (1.5 fF on KICK, 2 fF on PB, 1 fF on SOURCE and 0.3 fF on each node of the stack), a copy of that deck ran to its end with a mean VDD of 1.20642 V and an efficiency of 52.93%, against 1.20642 V and 52.95% in run T. The bias block now holds those loads, with 1.5 fF on SOURCE, the figure of its other core nets. Over the whole steady deck at tt and 30 uW the loads change the counts by less than 0.1% (40,527 against 40,502 accepted points).

## Cause and fix

As under Gear, a stop starts at a step that holds a cascade of logic edges, and ngspice then retries from the last failed iterate, where the PSP devices cannot recover (the note on the simulator's stops at controller state changes). With the longer steps of the trapezoidal rule, a step can hold a cascade more often at the same tolerance, which fits the two stops at 3e-17 C. The charge tolerance sets the step at the logic edges, where a controller net holds only a few fC, so the sign-off now uses the trapezoidal rule with chgtol 1e-17 C, reltol 1e-3 and trtol 1. As before, small changes move the instants where Newton fails, so a later change to the circuit could bring a stop back. Run X, `.ci/run` on commit a788700 with these settings and the bias block's wire loads, ran every macro run to its end without a stop, in 66.3 minutes, and each of its 158 values lies within 0.08% of run T's. Run Y, the same on commit ec9b755, ran without a stop too and gave the same values. Two clean sign-offs are the kind of evidence on which the Gear settings were chosen, and they do not show that no run can stop.
