# kauri-slicer

kauri-slicer is a clockless receiver for single-pin PWM data, built as a hard
macro for a microcontroller on IHP SG13G2 (sg13_lv MOS, 1.2 V). Each bit period
starts at a rising pin edge, and a one is a pulse longer than half the period.
The receiver decides each bit by double integration: a current charges
C1 = 2 C2 for the whole period and C2 only while the pin is high, so V_C2
exceeds V_C1 exactly when the duty is above 50 %. The threshold rests on a
capacitor ratio and a current ratio alone. Two slices work in ping-pong, one
integrating while the other compares, latches and resets. Every phase edge is a
pin edge or a local completion event, and the macro has no clock of its own.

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
of one clean clone with an empty HOME on 8 cores on 2026-12-23, at the commit
"make signoff runs both configurations". It took 41 minutes (2472 s) and
251 core-minutes, against an aim of 30 minutes and 240 core-minutes. It ended
in SIGNOFF FAIL for kauri.toml, because four rows below gave no value or
missed and were not yet in the pending list; they now are. core.toml ended in
SIGNOFF PASS. The real-number model is not built.

| row | limit | figure | run |
|---|---|---|---|
| decode_typ, decode: bit errors, 64-bit pattern, 4 %, 6 MHz | 0 | 0 at typ, ss_cold, ff_hot and ss_hot_low | CI, rx bench, core extracted |
| threshold_sigma, 20 seeds | 0.6 % | 0.440 (typ), 0.609 (ss_cold, a miss), 0.334 (ff_hot), 0.473 % (ss_hot_low, 19 of 20 seeds) | CI, threshold bench, core extracted |
| noise, an estimate from .noise | 0.6 mV | 0.474 mV | CI, noise bench, core extracted |
| power at 6 MHz, logic included | 70 uW | 54.4 uW | CI, power bench, core extracted, gate-level logic |
| powerdown_current | 500 nA | 142.7 nA at ff_hot (worst), 1.7 nA at ss_cold | CI, powerdown bench, core extracted |
| wake | 3 us | 1.211 (typ), 1.128 (ff_hot), 1.211 us (ss_hot_low), no error after rdy; no value at ss_cold (time-step stop) | CI, wake bench, core extracted |
| reference_startup | 2 us | 0.56 to 0.68 us | CI, startup bench, schematic |
| stretch_alpha2, stretch_12mhz (printed only) | 0 | 0 errors at every corner | CI, rx bench, core extracted |
| core_decode (core.toml) | 0 | 0 at every corner | CI, core bench, extracted |
| logic_reset | 0 | 0 | CI, Icarus |
| model rows, logic_bench, flow rows | | not built | |

| project row | limit | figure | run |
|---|---|---|---|
| edge_delta | 0.25 ns | -0.133 ns worst (ss_cold) | CI, edge bench, schematic |
| ck_pulse_margin | 0.05 ns | 1.41 ns worst (ff_hot) | CI, edge bench, schematic |
| powerdown_latches | 50 mV | 0.0145 mV worst | CI, powerdown bench |
| powerdown_current_low_supply, ff at 1.08 V, 85 C | 500 nA | 120.2 nA | CI, powerdown bench |
| powerup_errors | 0 | 0 (typ, ss_hot_low), 8 (ff_hot, a miss), no value at ss_cold (time-step stop) | CI, powerup bench, core extracted, gate-level logic |
| headroom and floor rows | | not measured on the drawn slice (see the pending list) | CI |

| cell | area | extracted wiring |
|---|---|---|
| kauri_slice | 13,940 um2 | 361.2 fF |
| kauri_src | 43,251 um2 | 882.2 fF |

The drawn core moves the threshold by about -0.4 % (threshold bench, nominal:
-0.094 % on the schematic, -0.469 % extracted at typ). `make crossings`
exists but has not been run, so doc/crossings.rst is not written yet; the
12 MHz wake deck (`make wake12`) has not been run either.

Rows that are not met or not built yet are listed in `signoff/pending`, which
CI prints.

## Use

On a fresh machine with the tools below:

    make typ     # whole receiver at typical: sent and decoded bits side by side
    make test    # what CI runs: build, Python tests, then signoff run

`make build`, which both need, first installs the Python packages that the
scripts and tests use (`make setup`). `make typ` runs the specification's case
alone: the 64-bit pattern at plus and minus 4 %, 6 MHz, typical.
`make stretch` runs the two stretch cases (2 % at 6 MHz, 8 % at 12 MHz) at
typical, or at the corner given by `STRETCH_CORNER`.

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
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | Python tests, logic tests, planted faults |
| doc/ | the review table and the notes on design failures |
