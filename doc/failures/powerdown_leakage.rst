Power-down current at ff_hot
============================

The powerdown bench printed 517 nA at ff_hot against the 500 nA limit
(13 nA at typ). A copy of the deck with a zero-volt source in the supply of
each block split the current as follows.

.. list-table::
   :header-rows: 1

   * - block
     - before, nA
     - after, nA
   * - phase generator (kit cells), with its header after the fix
     - 325.6
     - 5.5
   * - kauri_st
     - 63.5
     - 13.0
   * - dclk buffer
     - 11.0
     - in the logic's figure
   * - kauri_ref
     - 2.7
     - 13.8
   * - kauri_src
     - 53.3
     - 53.5
   * - each kauri_slice
     - 30.3
     - 30.3
   * - total
     - 516.6
     - 146.9

Cause
-----

The kit flip-flops and gates of the phase generator sat on vdd, and in
power-down every one of their off devices leaked at full drain voltage. In the
Schmitt trigger the header of the input stage was not the leak. The always-on
s and ck drivers, the pin-polarity copy, the delay chain and the XNOR each had
one off device at full drain voltage, and the long NMOS of the delay chain
leak about 12 nA per micrometre at 85 C, six times a minimum-length device.

Fix
---

The phase generator and the dclk buffer run from vlogic, a rail behind a PMOS
header (40 um / 1 um) that opens on pd, with an NMOS clamp from vlogic to vss
and 2 pF of decoupling. Every phase net, dout, rdy and dclk is clamped low on
pd, so no gate floats. The Schmitt trigger's stages after its input stage run
from a rail of their own in the same way (24 um / 1 um header, 1 pF). With
that rail at 0 V only an NMOS whose gate is high can discharge a node, so
every inner node of those stages (sa, d1 to d4, yb, d4b, z) and the outputs s
and ck have an NMOS clamp on pd. The first try had no such clamps, and the
powerdown bench found d1 at 0.34 V and the others at 0.2 to 0.28 V at
ss_cold after 4 us (latch_worst_mv 221 at typ, 344 at ss_cold, 187 at
ss_hot_low). A clamp wired to pdb instead of pd left the rail itself at 43 mV
at ff_hot.

The reference grew from 2.7 to 13.8 nA with the bgood replica and the wider
loop switches (see the note on bgood at power-up). The source and the slices
were not changed here. They take 114 nA at ff_hot, above the 70 nA that the
architecture's Budgets section gives the reference, source and slices
together.

Runs
----

``signoff sim signoff/kauri.toml powerdown --corner C``, after the fix:

.. list-table::
   :header-rows: 1

   * - corner
     - idd_na
     - latch_worst_mv
   * - typ
     - 5.26
     - 0.0008
   * - ss_cold
     - 1.26
     - 0.00005
   * - ff_hot
     - 146.9
     - 0.014
   * - ss_hot_low
     - 7.42
     - 0.0015
   * - ff_hot, vdd = 1.08 V
     - 123.3
     - 0.015

A deck that releases pd with the pattern running, at ss_cold, gave vlogic
within 5 % of vdd 7.0 ns after pd fell through mid-rail and the Schmitt
trigger's rail 5.7 ns after, the first ck pulse 28.7 ns and bgood 305 ns after
release. The largest dip of vlogic while the logic ran was 64 mV, and 52 mV on
the Schmitt trigger's rail.

The edge bench after the change: delta_ns -0.042 (typ), -0.133 (ss_cold),
-0.056 (ff_hot), -0.077 (ss_hot_low), against -0.017, -0.098, -0.038 and
-0.039 before; ck_margin_ns 1.51, 1.65, 1.41 and 2.42. The header adds its
drop to the rising edge of y only, which moves the difference towards
negative values.
