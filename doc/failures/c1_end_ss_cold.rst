C1 end voltage below 0.25 V at ss_cold
======================================

The rx bench reads C1 of the holding slice 20 ns into each period after rdy
rises and prints the lowest and highest value (rows c1_end_low and c1_end_high,
4 %, 6 MHz, core extracted). With the landed reference, ``signoff sim
signoff/kauri.toml rx`` gave 0.3803 to 0.3855 V at typ, 0.2315 to 0.2353 V at
ss_cold, 0.5726 to 0.5794 V at ff_hot and 0.5042 to 0.5059 V at ss_hot_low.
ss_cold is below the specification's 0.25 V. Decoding is unaffected there (0
errors).

Cause
-----

The charging current spreads wider over the corners than U_T / R. The startup
bench's ib_src is 1.205 uA at typ, 0.798 uA at ss_cold, 1.644 uA at ff_hot and
1.444 uA at ss_hot_low. Scaled from typ as U_T / R, with R as the kit's rppd
gives it at each corner, it would be 0.859, 1.580 and 1.580 uA, so the current
is 7.0 % short at ss_cold, 4.1 % over at ff_hot and 8.6 % short at ss_hot_low.
Every copy of the mirror diode xm3 is a single 1 um by 3 um device, and the
copies' drains sit far from the diode's (0.75 V on the startup bench's load at
typ, against 0.37 V). Channel-length modulation gives each output 1.04
(ss_hot_low) to 1.13 (ff_hot) times the branch current, and the loop's own copy
xm4 moves U_T ln A the same way, both rising with the supply and from ss to ff.

Attempts
--------

Each attempt was run with the rx bench at 4 %, 6 MHz (``signoff sim``, core
extracted, one run a corner) and with a reference-only deck that is not kept in
the project: the startup bench's reference with the slice's 8 um by 1 um diode
on each comparator output, read 3.5 us after pd release.

1. Every copy of xm3 made a composite sink, a 1 um by 3 um device under a 16 um
   by 0.3 um one on the same gate, which holds the long device's drain at 0.11
   to 0.23 V. xr went to 202 squares, and the source output and the replica's
   two sinks to 1.04 units. The reference-only deck put ib_src within -1.5 %
   (ss_cold), +1.3 % (ff_hot) and -0.6 % (ss_hot_low) of U_T / R. rx: C1 0.2563
   to 0.2601 V at ss_cold and 0.5819 to 0.5888 V at ff_hot, 0 errors at both.
   At ss_hot_low rdy never rose: the replica sat at 0.611 V, bgood's comparator
   copy delivered less than 85 % of its tail current with its inputs there
   (cramped high), and the clear was never released. The typ run stopped on the
   time step at 11.7 us, the headroom bench found no operating point at
   ss_cold, and the startup bench took 0.865 us at ss_cold (0.703 us before).
   Left out, because decode fails at ss_hot_low. 2. The same sinks with every
   copy at one unit (xr 202 squares): ib_src within -1.8, +1.5 and -0.7 % of
   U_T / R. rx: C1 0.2456 to 0.2493 V at ss_cold, and at ss_hot_low rdy never
   rose (replica at 0.587 V). Left out. 3. The landed reference with the source
   output and the replica's sinks at 1.04 units (1.04 um wide): rx gave C1
   0.2424 to 0.2463 V at ss_cold and 0.5949 to 0.6018 V at ff_hot, over 0.6 V.
   Left out.

Why the window is out of reach
------------------------------

The reference-only deck with attempt 2's sinks at ss_hot_low shows where the
comparator copy trips. With the replica at 0.563 V (xr at 210 squares) it holds
(qd 0.92 V), and with the replica at 0.587 V (202 squares) it trips (qd 0.41
V). The landed reference puts the replica at 0.538 V there. This is the
comparator's tail leaving saturation, as the headroom rows show at 0.65 V. The
input range at ss_hot_low therefore ends between 0.56 and 0.59 V.

With the current on U_T / R, C1 at ss_hot_low would end 2.23 times its ss_cold
value (attempt 2's currents from the reference-only deck, scaled from the
landed rx figures), because both corners share the process and the supply and
differ in temperature and in the passives. C1 of 0.25 V at ss_cold then puts
V_C2 near 0.60 V at ss_hot_low at +4 %, past the trip. The landed reference,
which is relatively stronger at cold, still gives 2.18 (rx, 0.5059 against
0.2315 V), and its ff_hot end (2.50 times ss_cold) already reaches 0.6 V when
ss_cold is raised to 0.24 V (attempt 3).

Fix
---

None kept, and the reference is unchanged. The row c1_end_low is listed as
unmet at ss_cold with its best figure. It waits for the comparator's input
range at ss_hot_low to reach about 0.62 V (the headroom rows), after which
attempt 1 is the fix to take up again.
