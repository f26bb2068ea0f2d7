Power-up and wake runs stopped at ss_cold
=========================================

With the core extracted, CI stopped two benches at ss_cold on the time step
(step 1.25e-21 s), so neither row had a figure at that corner: the powerup
bench at 4.75 us (node pin) and a d_cosim part of the wake bench at 2.85 us
(reltol 1e-3, 100 aF a node).

Power-up bench
--------------

`signoff sim signoff/kauri.toml powerup --corner ss_cold` stopped at
4.753 us, as in CI. The deck was rerun in ngspice from that folder with every
node saved. The supply stood at 1.027 V and the pin, held high, at 1.026 V.
bgood rose from 0.04 to 0.54 V in the last 5 ns, while the output of the
replica check fell through 0.4 V. In the last step bgood moved by 91 mV and
the inner node of the clear gate that it drives by 80 mV, and no other node
by more than 22 mV. bgood releasing the clear is the intended event, and
at a normal rate, so the stop was taken as numerical.

With 100 aF from every node to ground (``.options cshunt=1e-16``, as the wake
deck has) the run went through: 0 wrong bits after rdy, powerup_us 1.203, in
6 min 25 s (`signoff sim`, with the comparator check in bgood). The same deck
without the option, run in ngspice from that folder, also went through with
the same figures, in 9 min 4 s. The stop at 4.75 us came with the
old bgood edge. The deck keeps the option, with which the run took less time
in these two runs (the machine was shared, so the times are rough).

Wake bench
----------

The first wake run at ss_cold with the comparator check in bgood did not stop
on the time step. Both d_cosim parts ran through, but the bench was stopped
by its 12-minute limit in the gate-level part, after 3.4 min for part 1 and
5.7 min for part 2. The stop at 2.85 us was not seen again, so its cause was
not looked into further.

ngspice lowers trtol from 7 to 1 for a circuit with an XSPICE device, which
the d_cosim parts have and the gate-level part has not. With ``set xtrtol=7``
in the control section, both d_cosim parts gave the same six wake times as
before to the fourth decimal, and took 1.7 and 2.7 min. The whole bench then
took 9 min 29 s at ss_cold, wake_us 1.294, with no error after rdy.

The gate-level part takes about 6 min of that at reltol 1e-4. Run alone in
ngspice, it stopped on the time step at node pd with a looser tolerance each
time, so it keeps the configuration's.

.. list-table::
   :header-rows: 1

   * - gate-level part, ss_cold
     - result
   * - reltol 1e-3, 100 aF a node
     - stopped at 1.269 us, node pd
   * - reltol 1e-3, 1 fF a node
     - stopped at 1.346 us, node pd
   * - reltol 3e-4, 100 aF a node
     - stopped at 0.902 us, node pd
   * - reltol 1e-4, 100 aF a node (kept)
     - ran through
