Phase outputs from gates skewed the two pin edges
=================================================

With the phase outputs decoded from the state by gates, the edge bench printed
a falling-minus-rising difference of -0.20 ns at typical and -0.42 ns at
ss_cold, against 0.25 ns allowed.

Cause
-----

After synthesis, smp_a rose through two gates (nand2b, nor2) and fell through
one, so a falling pin edge reached the output-2 switch sooner than a rising
one. The difference moves the threshold by Delta/T.

Fix
---

Every phase output is now a flip-flop output, loaded from the next state on
the same trailing edge of ck. Both edges then pass the same clock-to-output
delay. The edge bench prints -0.02 ns (typ), -0.10 ns (ss_cold), -0.04 ns
(ff_hot) and -0.04 ns (ss_hot_low). A trim of the Schmitt trigger's pulse that
was tried first was removed, because it suited one synthesis result only.
