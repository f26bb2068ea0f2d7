# kauri-slicer

kauri-slicer is a clockless receiver for single-pin PWM data, built as a hard
macro for a microcontroller on IHP SG13G2 (sg13_lv MOS, 1.2 V). Each bit period
starts at a rising pin edge, and a one is a pulse longer than half the period.
The receiver decides each bit by double integration: a current charges
C1 = 2 C2 for the whole period and C2 only while the pin is high, so V_C2
exceeds V_C1 when the duty is above 50 %, apart from a systematic offset
(+0.28 % of the period at typ, ss_cold and ff_hot and +1.03 % at ss_hot_low,
threshold bench, core extracted) and a shift with the previous bit, whose low
time sets the dump voltage that output 2 carries into the next C2. The
threshold rests mainly on a capacitor ratio and a current ratio. Two slices
work in ping-pong, one integrating while the other compares, latches and
resets. Every phase edge is a pin edge or a local completion event, and the
macro has no clock of its own.

```
              +-----------+  s, ck   +--------------------+
   pin ------>| kauri_st  |--------->| kauri_pg           |---> dout
              | Schmitt,  |---> dclk | Gray-coded phases, |---> rdy
   pd  --+--->| edge det. |          | SystemVerilog      |
         |    +-----------+          +--------------------+
         |                     int, smp |        | dec    ^ q_a, q_b
         |    +-----------+ ib_src +----v------+  |        |
         +--->| kauri_ref |------->| kauri_src |  |   +----+---------+
         |    | PTAT,     |        | cascoded, |--+-->| kauri_slice a|
         |    | start-up  |        | steering, |c1, c2| kauri_slice b|
         |    +-----------+        | dump unit |----->| C1/C2, comp. |
         |      | ib_cmp_a, ib_cmp_b+-----------+      | latches      |
         |      +------------------------------------->+--------------+
         +--------------------------------------------> (pd to every block)
```

## Results

The slice and the source are drawn (layout/kauri_core.py) and every bench of
`signoff/kauri.toml` simulates them extracted (capacitance only); kauri_st,
kauri_ref and the phase generator stay schematic. "CI" is the whole `.ci/run`
of one clean clone of 3603a67 with an empty HOME on 8 cores on 2026-12-25,
beside the shared lock, which it compared. It took 36.8 minutes (2208 s) and
276.4 core-minutes, against aims of 30 minutes and 150 core-minutes and within
the 45-minute limit; on a 2-core machine 276 core-minutes come to about 138
minutes, over the 120-minute limit. The longest single run was powerup at
typ, 576 s (9.6 minutes), against an aim of 8. The runs of each bench took, in
wall time summed over the bench, 5716 s for rx, 3590 s for the threshold bench
and 2151 s for powerup. CI of a9eed5d, with the same decks, took 2370 s and
292.6 core-minutes with the same figures; the same decks, but for the rx
deck's two C1 columns, took 1761 s and 215.3 core-minutes in CI of a508f19
earlier the same day, with the longest run 468 s (powerup at ff_hot): the
machine's speed moves the figures by a third or more (the unchanged decks took
24 to 44 % longer at a9eed5d than at a508f19, rx 46 %).
The page CPU time of the CI run records where the time goes and the settings
tried. The aim of 150 core-minutes is not met, and it stands in
`signoff/pending`. core.toml ended in SIGNOFF PASS and kauri.toml in SIGNOFF
OPEN: everything that failed is in the pending list.
The real-number model is not built.

| row | limit | figure | run |
|---|---|---|---|
| decode_typ, decode: bit errors, 64-bit pattern, 4 %, 6 MHz | 0 | 0 at typ, ss_cold, ff_hot and ss_hot_low | CI, rx bench, core extracted |
| threshold_sigma, 20 samples | 0.6 % | 0.325 (typ), 0.434 (ss_cold), 0.231 (ff_hot), 0.410 % (ss_hot_low) | CI, threshold bench, core extracted |
| noise, an estimate from .noise | 0.6 mV | 0.389 mV, counting the source outputs, the capacitor resets and the preamp; the noise of the subtractor sinks, the latch floor sinks and the latch is not counted | CI, noise bench, core extracted |
| power at 6 MHz, logic included | 70 uW | 67.7 uW | CI, power bench, core extracted, gate-level logic |
| powerdown_current | 500 nA | 187.0 nA at ff_hot (worst), 2.1 nA at ss_cold | CI, powerdown bench, core extracted |
| wake, pattern released low and high | 3 us | 1.211 (typ), 1.044 (ss_cold), 1.127 (ff_hot), 1.294 us (ss_hot_low), no error after rdy | CI, wake bench, core extracted |
| reference_startup | 2 us | 0.568 to 0.703 us | CI, startup bench, schematic |
| core_decode (core.toml) | 0 | 0 at every corner | CI, core bench, extracted |
| model rows, logic_bench, flow rows | | not built | |

| project row | limit | figure | run |
|---|---|---|---|
| headroom_margin | 50 mV | +43.0 (typ), -77.9 (ss_cold), +204.6 (ff_hot), -96.7 mV (ss_hot_low), listed | CI, headroom bench, core extracted |
| headroom_current | 5 % | -4.0 (typ), -64.9 (ss_cold), -1.9 (ff_hot), -35.5 % (ss_hot_low), listed | CI, headroom bench, core extracted |
| floor_current, ss_cold | 5 % | +4.27 % | CI, headroom bench, core extracted |
| floor_gain, ss_cold | 5 % | -16.9 %, listed | CI, headroom bench, core extracted |
| powerdown_latches | 50 mV | 0.0195 mV worst | CI, powerdown bench |
| powerup_errors | 0 | 0 at every corner | CI, powerup bench, core extracted, gate-level logic |
| wake_complement, released low, at an edge and high | 3 us | 1.168 (typ), 1.211 (ss_cold), 1.001 (ff_hot), 1.211 us (ss_hot_low) | CI, wake_complement bench, core extracted |
| wake_gates, gate-level logic, released at an edge | 3 us | 1.001 (typ), 1.168 (ss_cold), 1.001 (ff_hot), 1.168 us (ss_hot_low) | CI, wake_gates bench, core extracted, gate-level logic |
| c1_end_low, lowest C1 end voltage after rdy, 4 %, 6 MHz | 0.25 V | 0.3803 (typ), 0.2315 (ss_cold), 0.5726 (ff_hot), 0.5042 V (ss_hot_low), listed | CI, rx bench, core extracted |
| c1_end_high, highest C1 end voltage after rdy, 4 %, 6 MHz | 0.6 V | 0.3855 (typ), 0.2353 (ss_cold), 0.5794 (ff_hot), 0.5059 V (ss_hot_low) | CI, rx bench, core extracted |

| cell | area | extracted wiring capacitance |
|---|---|---|
| kauri_slice | 14,755 um2 | 407 fF, the sum of every capacitor in Magic's extraction |
| kauri_src | 49,208 um2 | 993 fF, the same sum |

The stretch rows, printed only: stretch_alpha2 0 errors at every corner;
stretch_12mhz 0 at typ, ss_cold and ss_hot_low and a time-step stop at
ff_hot (CI). The input range to set against the headroom rows, which hold
both inputs at 0.65 V: the highest V_C2 of the rx bench at 4 %, 6 MHz after
rdy rises is 0.415 V (typ), 0.254 V (ss_cold), 0.623 V (ff_hot) and 0.543 V
(ss_hot_low); over the whole run, with slice b's first load after the release,
0.512, 0.290, 0.820 and 0.601 V (CI, rx bench, core extracted). The threshold
sigma was brought under its limit by a longer source mirror unit and a
comparator at twice the current (doc/failures/threshold_sigma.rst); the
slice's lock-up after a compare beyond the input range is mended by floor
sinks on the latch (doc/failures/slice_lockup.rst). C1 ends below 0.25 V at
ss_cold, and a charging current on U_T / R, which lifts it there, lifts
ss_hot_low's inputs past the comparator's range
(doc/failures/c1_end_ss_cold.rst). The crossings and the
12 MHz wake are recorded in doc/crossings.rst and doc/wake_12mhz.rst.

Rows that are not met or not built yet are listed in `signoff/pending`, which
CI prints.

`make layout`, typed in a fresh clone of 59239c0 with an empty HOME, first
ran `make build` (the d_cosim model, the gate-level logic, the drawings),
then printed: `signoff run signoff/core.toml` SIGNOFF PASS (drc, lvs, pex,
the core bench at four corners and the planted layout fault); `signoff
extract` wrote the extracted netlists; the core bench at typ on them gave
errors = 0; the rx bench at typ met decode_typ, decode, stretch_alpha2 and
stretch_12mhz with 0 bits and c1_end_low and c1_end_high with 0.3803 and
0.3855 V. It exited with status 0 after 678 s, with `make typ` running
beside it.
The picture of the drawn core is doc/kauri_core.png.

## Use

On a fresh machine with the tools below:

    make typ     # whole receiver at typical: sent and decoded bits side by side
    make test    # what CI runs: build, Python tests, then signoff run

`make build`, which both need, first installs the Python packages that the
scripts and tests use (`make setup`). `make typ` runs the specification's case
alone: the 64-bit pattern at plus and minus 4 %, 6 MHz, typical. Typed in a
fresh clone of a508f19 with an empty HOME on an idle 8-core machine on
2026-12-25, it printed its table, 0 errors in 64 bits, 323 s after it was
typed (the rx run itself 311 s), against an aim of 5 minutes (in
`signoff/pending`); in a fresh clone of 59239c0 later that day, with
`make layout` beside it, it took 469 s (the rx run 448 s).
`make stretch` runs the two stretch cases (2 % at 6 MHz, 8 % at 12 MHz) at
typical, or at the corner given by `STRETCH_CORNER`, through
`stretch/kauri.toml`, which holds the receiver's benches and the
specification's rows without the project rows, whose C1 window is set at
4 %, 6 MHz only. In a fresh clone of 59239c0 it met both stretch rows at typ
with 0 bits and exited with status 0 after 845 s.

`make layout` draws the slice and the source, runs `signoff run
signoff/core.toml` (DRC, LVS, extraction and the core bench), extracts, and
resimulates the core bench and the rx bench at typ on the extracted netlists.
`make crossings` runs each block's shortest bench at the four crossings of
the supply and temperature ranges (doc/crossings.rst); in a fresh clone of
a9eed5d it exited with status 0 after 2016 s.

`make wake` prints the time from pd release to the first bit of the unbroken
run of correct bits, and `make wake12` the same at 12 MHz and ss_cold, a bench
that no row reads. `make logic-reset` runs the phase generator's reset tests
in Icarus.

CI (`.ci/run`) runs `make test` with an empty HOME, then prints the pending
list, the wall time and the CPU time of the run in core-minutes.

## Tools

The project needs `signoff`, the sign-off command installed on the design
machines. It is the project's sign-off, and only its last line SIGNOFF PASS
means signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. Besides signoff the build uses ngspice 45 with the IHP
SG13G2 kit under `$PDK_ROOT`, Verilator (through `ngspice vlnggen`, for the
phase generator in d_cosim), Yosys with read_slang, Icarus Verilog, and Python 3
with numpy, scipy and pytest.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top kauri_rx |
| rtl/ | the phase generator and its d_cosim wrapper |
| synth/ | yosys script and the converter to a kit-cell SPICE netlist |
| benches/ | ngspice decks, one a bench |
| scripts/ | pattern generator and the measurements (bits, wake, noise) |
| signoff/ | the configurations, the receiver's cells and benches (kauri.benches.toml), the locked limits and the pending list |
| stretch/, crossings/ | configurations of the stretch cases and of the crossings, outside CI |
| tests/ | Python tests, logic tests, planted faults |
| doc/ | the review table and the notes on design failures |
