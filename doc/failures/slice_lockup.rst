Slice locked by a compare beyond the input range
================================================

In a threshold run at ss_hot_low with the core extracted (mismatch sample 17 of
the CI run at 0ae20dc, and sample 17 again after the comparator's current was
doubled), slice b decided zero at every duty from 47
to 53 %, so the sample gave no threshold and threshold_sigma no figure.

Cause
-----

The bench lets the source idle for 3 us before the first edge, with output 1
unsteered and output 2 on the dump unit. At ss_hot_low the first integration
of slice b then took C2 to 0.876 V and C1 to 0.81 V: C2 rose 0.365 V in
the first 20 ns and 0.16 V in the next 20 ns, as the stored charge of out1, out2
and the cascode nodes went into the capacitors. With both inputs that high the
input pair was starved (d1 and d2 near 0.25 and 0.17 V), the latch node xa
fell from 1.04 V at 3.26 us to 0.41 V at 3.36 us, and the latch counted as
resolved only after int had risen again at 3.333 us. The capacitor reset
waits for the latch and for int low, so it never came: the next integration
started from 0.81 and 0.88 V and took both capacitors to 1.065 V, where the
pair carries no current at all and the latch cannot resolve. The slice stays
there until pd (design review, C7).

The same first-bit overshoot follows a release from power-down or a long idle
pin in the receiver, so this is a fault of the slice, not of the bench.

Fix
---

Each latch node has a small floor sink of its own (xfa, xfb, 1 um by 8 um,
0.3 uA each, mirrored from a quarter copy of a tail unit). With the pair starved the
two nodes still fall together, the cross-coupled pair resolves on whatever
difference there is, the reset follows and the next integration starts from
empty capacitors. The two floors are equal, so they add no offset of their own
beyond their mismatch, by estimate about 0.2 mV at the comparator input each
(3.9 mV um over the root of 8 um2, times the ratio of their transconductance
to the input unit's). In power-down the tail bias is clamped to vdd, which
turns the floors off.

The first version drew 0.4 uA a floor from a full tail-unit copy (1.2 uA in
its diode), 2 uA a slice in all; with it the CI run at 408d543 gave
70.08 uW against the power row's 70 uW, so the branch now carries a quarter
of a tail unit and the floors 0.3 uA each, 0.9 uA a slice.

Runs: the threshold bench at the four corners with the core extracted
(``signoff sim signoff/kauri.toml threshold``), see the note on the threshold
sigma.
