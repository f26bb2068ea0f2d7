Comparator noise above the budget
=================================

The first noise run printed 0.66 mV, above the 0.6 mV limit of the
specification. The comparator alone gave 0.50 mV against 0.35 mV budgeted.

Cause
-----

The preamp's diode loads (1u/4u NMOS) ran in moderate inversion with a
transconductance close to that of the input units. The preamp gain was only
1.6, so the loads' own noise reached the input almost unattenuated, and their
pole at 40 MHz let that noise through a wide band.

Fix
---

The loads and the subtractor sinks are now 0.5u/8u, deep in strong inversion.
The gain rose to 2.7 and the pole fell to 20 MHz (8 ns at typical, inside the
15 ns allowed at ss_cold). The comparator noise fell to 0.31 mV and the
decision noise to 0.52 mV. Adding tail current was tried as well and gave less
for more power.
