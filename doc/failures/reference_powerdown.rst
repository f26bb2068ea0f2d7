Reference leakage and bgood glitch
==================================

Two faults of the first kauri_ref were found with the startup bench.

Leakage in power-down
---------------------

With pd asserted the reference drew about 50 nA at ff_hot, a third of the
receiver's leakage budget. The long NMOS mirror devices leak several nA per
micrometre of width at zero gate voltage at 85 C, and the start-up sense
pull-up lost about 1.5 nA through its gate oxide with the gate at vss.

The mirror's common source now has an NMOS footer that opens in power-down, so
the source rises about 0.1 V and the mirror gates sit below their sources. The
sense pull-up takes its gate from pd. The reference then draws 3.2 nA at
ff_hot with pd asserted.

bgood glitch at release
-----------------------

At ss_cold, releasing pd dumped charge from the second branch's drain onto the
mirror gate, the sensed current jumped, the kick ended too early and bgood went
high and then low again. A 73 fF capacitor on the sense node now holds the kick
through that charge. No glitch was seen afterwards in the 1 us power-down case
at ss_cold and ff_hot.
