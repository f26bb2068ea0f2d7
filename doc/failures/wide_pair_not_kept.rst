Widened comparator pair left out for its simulation time
========================================================

The slice's input units were widened to 24 fingers of 4 um by 0.5 um and its
tail and bias diode to 32 and 16 fingers of 4 um by 1 um, drawn as
single-finger devices (see the notes on the wide finger and on drawing the
wide pair). Drawn and extracted, that slice met headroom_margin at typ
(+189 mV), ss_hot_low (+58.1 mV) and ff_hot (+390 mV), missed it at ss_cold
(-5.2 mV), met headroom_current at every corner (-4.4 % at ss_cold) and gave a
threshold sigma of 0.399 % at ss_cold over 20 seeds. It is not in the
product.

Cause
-----

Each slice then holds 120 more transistors, each a separate PSP instance in
the extracted netlist, and about twice the wiring capacitance (766 against
361 fF). In a CI run of that design on 8 cores each threshold sample took
about 190 s against 60 to 80 s for the landed slice, so the 80 samples alone
came to about 250 core-minutes. The rx bench took about 10 minutes a corner
with two or three runs on the machine, and with the CI run sharing the
machine the rx, powerup and wake benches reached their 12 minute limit at
ss_cold and ff_hot and at two crossings. CI could no longer end within 45
minutes, and the whole-receiver rows gave no value.

That CI run was stopped. The slice, the source's dump load, bgood's
comparator copy and the startup bench's diode loads were returned to their
landed sizes. The source's guarded routing, the reference's longer sense
pull-up and the power-up changes were kept.

Next step
---------

The same widths in fewer, wider fingers, or fingers merged into one
multi-finger device in the extraction, would keep the headroom fix at about
the landed device count. Neither has been tried.
