Headroom bench on the extracted slice
=====================================

The widened pair described here is not in the product, for the time its
simulation takes (see the note on the widened pair left out).

The headroom bench read the tail current and its saturation voltage from the
slice's own tail devices by instance name (``@n.xslice.xt1.nsg13_lv_pmos[ids]``
and ``[vdss]``). Magic renumbers the devices of an extracted cell, so with the
core extracted, the default of signoff/kauri.toml, these vectors did not exist
and the rows headroom_margin, headroom_current, floor_current and floor_gain
gave no value.

Fix
---

The bench now holds a replica of one tail finger: a kit sg13_lv_pmos of the
finger's size with its gate on the slice's bias net, its source on vdd, and its
drain held at ``v(xslice.tail)`` by a voltage-controlled source. The tail
current is the replica's current times the number of tail fingers, and the
saturation voltage is the replica's ``vdss``. Inner nets keep their schematic
names in the extracted slice, so ``v(xslice.tail)`` and ``v(xslice.d1)`` still
work.

Both forms were run on the landed slice's schematic at typ (``signoff sim
signoff/kauri.toml headroom --corner typ --schematic``), with the replica sized
as the landed 8 um tail device and counted twice.

.. list-table::
   :header-rows: 1

   * - figure
     - instance probes
     - replica
   * - tail_margin_mv
     - 44.729
     - 44.730
   * - tail_current_error_pct
     - -3.9707
     - -3.9705
   * - floor_current_error_pct
     - 2.0697
     - 2.0701
   * - tail_current_ua
     - 2.3593
     - 2.3593

With the landed slice back, the replica is one of its two 8 um by 1 um tail
units and the bench multiplies its current by two.
