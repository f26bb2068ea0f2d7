First DRC run of the drawn slice
================================

The first GDS of kauri_slice passed LVS but failed the kit's DRC deck on five
rules.

Cause and fix
-------------

.. list-table::
   :header-rows: 1

   * - Rule
     - Cause
     - Fix
   * - NBL.a
     - The ntap1 PCell draws its own nBuLay, which left slivers under 1 um
       beside the buried layer that the deck generates under wells wider than
       3 um.
     - Well ties are drawn from Activ, Cont and Metal1 inside the well, without
       nBuLay.
   * - pSD.b
     - The pSD of neighbouring PMOS 0.45 um apart left a 0.09 um gap.
     - Devices in a row are 0.7 um apart.
   * - M1.d
     - A 0.3 um strip with a 0.29 um via pad stayed under 0.09 um2.
     - Source and drain pads are 0.34 um tall.
   * - M2.b, V2.a, V2.b
     - Stubs of one net from both rows landed side by side on their track.
     - A second stub within 0.45 um shares the first one's via.
   * - Metal3 off grid
     - Centred rows started off the 5 nm grid.
     - Every coordinate is snapped to 5 nm.

The next run (`signoff run` with drc and lvs only) passed both.
