Wake-up at 12 MHz
=================

The wake benches release pd while the pin carries a PWM stream and measure the
time from each release to the first bit of the final unbroken run of correct
bits. The cases are in benches/wake_cases.inc, one receiver a run, and each of
the benches wake, wake_complement and wake_gates runs one of them. ``make
wake12`` runs the three at ss_cold at 12 MHz and 8 %, the stretch case of the
specification, with ``--at alpha_pct=8 --at f_mhz=12 --at tmax=1e-9``. No row
of CI reads these runs. They keep the 1 ns step cap: with the 10 ns cap of
the 6 MHz decks the complement run stopped on the time step at 0.695 us, in
the reference's start-up sense inverter (sx and sxb switching in a 2.4 ns step).

Cases
-----

Every case is held for 3.05 us after its release, longer than the 3 us wake
limit, and pd is high for at least 0.5 us before each release. Each of the
three runs starts with every node at 0 V.

.. list-table::
   :header-rows: 1
   :widths: 10 12 20 30

   * - release
     - run
     - logic, stream
     - pin at the release
   * - 1
     - 1
     - d_cosim, pattern
     - low
   * - 2
     - 1
     - d_cosim, pattern
     - high
   * - 3
     - 2
     - d_cosim, complement
     - low
   * - 4
     - 2
     - d_cosim, complement
     - at a rising edge
   * - 5
     - 2
     - d_cosim, complement
     - high
   * - 6
     - 3
     - gate-level, pattern, from a full power-down
     - at a rising edge

Result at ss_cold
-----------------

``make wake12`` on the split benches (commit 87a26b4, core extracted, with
other simulations sharing the machine) printed 0.899 us (wake, pattern),
0.8989 us (wake_complement) and 0.4179 us (wake_gates), no error after rdy in
any run. The runs took 298, 438 and 483 s of wall time. The per-release
figures count bits that happen to be right before the receiver is up, so a
release can read shorter than the receiver's wake (0.418 us at the
gate-level release); the worst case is not affected.

Earlier result at ss_cold
-------------------------

The run was made at commit ee040f3 with the core extracted (kauri_slice and
kauri_src from Magic's extraction of the drawn cells, kauri_st, kauri_ref and
the kit cells as schematics)::

    make wake12

which then ran the three cases one after another in one ngspice process. It took 21 min 11 s of wall time on one core, with other
simulations sharing the machine: about 4.5 min for the first run, 7 min for
the second and 9 min for the gate-level third.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - value
     - limit
     - result
   * - wake_us, worst of the six releases
     - 0.815 us
     - 3 us
     - met
   * - errors_after_rdy, all releases
     - 0 bits
     - 0 bits
     - met
   * - wake_release1_us to wake_release6_us
     - 0.774, 0.815, 0.690, 0.584, 0.732, 0.418 us
     -
     -

The limits are those of the wake row at 6 MHz. At 12 MHz they gate nothing.

The bench also prints release_lead_ns, the time from pd's fall through
mid-rail to the pin's next rising edge at the gate-level release. It printed
83.3 ns, one period less 0.02 ns. At ss_cold the kit inverter that drives pd
crossed mid-rail at 518.54 ns, about 0.02 ns after the pin's rising edge at
518.52 ns (read from the 1 ns table), so release 6 came just after its edge
rather than 0.2 ns before it. The bit check still classed it as a release at an
edge.

The bench's time-out was 12 minutes when the target was first run (commit
09372b2), and that run was stopped in its second part.
