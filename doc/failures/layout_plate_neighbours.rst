End dummies loaded C1 alone
===========================

In the first drawn slice the five capacitor plates sat 1.77 um apart, with the
Metal5 bottom plates abutting. The extracted netlist (`signoff run` on a
scratch configuration, pex only) gave c1 18.05 fF of wiring to vss against
5.92 fF on c2, where the threshold needs exactly twice.

Cause
-----

Each C1 plate has a grounded end dummy on one side and C2 on the other, while
C2 has C1 on both sides. The lateral coupling of C2 therefore lands on c1,
which cancels at V_C1 = V_C2, but that of each C1 plate lands partly on vss.

Fix
---

The plates are now 30.5 um apart on one joined Metal5 plane, with a grounded
TopMetal1 strip between every two plates, so every active plate sees ground on
both sides. With the strips open where the c1 joining wire crossed them, the
extraction gave c1 21.91 fF and c2 9.26 fF to vss. A trial extraction without
the joining wire gave 9.58 fF for one C1 unit against 9.26 fF for C2, so most
of the remaining 3.4 fF came from the joining wire's fringe to ground in the
openings.

The strips now run unbroken under the joining wire, which crosses two of them,
and c2 carries the same TopMetal2 wire from its plate across one strip. The
extraction then gave c1 22.14 fF and c2 10.77 fF to vss, 0.6 fF over two to
one, which is 0.03 % of C1.
