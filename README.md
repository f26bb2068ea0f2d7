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

Every figure below is from the schematic (transistors with junction areas and
estimated wire loads), simulated in ngspice by `signoff sim signoff/kauri.toml
BENCH --corner CORNER` or by `signoff run signoff/kauri.toml`. No block is
drawn yet, so nothing is from an extracted layout. The real-number model is not
built yet.

The run named "CI" is the whole `.ci/run` (and in it `signoff run
signoff/kauri.toml`) of one clean clone with an empty HOME on 8 cores, on
2026-12-23, at the commit that gave the wake deck its 10 aF node capacitance.
It ended in SIGNOFF OPEN. Every figure is from the schematic.

| row | limit | figure | run |
|---|---|---|---|
| decode_typ, decode: bit errors, 64-bit pattern, 4 %, 6 MHz | 0 | 0 at typ, ss_cold, ff_hot and ss_hot_low | CI, rx bench, schematic |
| threshold_sigma: decision threshold sigma, 20 seeds | 0.6 % | 0.336 (typ), 0.482 (ss_cold), 0.286 (ff_hot), 0.324 % (ss_hot_low) | CI, threshold bench, schematic |
| noise: decision noise at typ, an estimate from .noise | 0.6 mV | 0.52 mV | CI, noise bench, schematic |
| power at 6 MHz, logic included | 70 uW | 41.1 uW | CI, power bench, schematic with gate-level logic |
| powerdown_current | 500 nA | 13 (typ), 1.8 (ss_cold), 517 (ff_hot, a miss), 12 nA (ss_hot_low) | CI, powerdown bench, schematic |
| wake: pd release to the first correct bit | 3 us | 1.04 (typ), 1.13 (ss_cold), 1.00 (ff_hot), 1.05 us (ss_hot_low), no error after rdy | CI, wake bench, schematic with gate-level logic |
| reference_startup | 2 us | 0.56 (typ), 0.79 (ss_cold), 0.54 (ff_hot), 0.64 us (ss_hot_low) | CI, startup bench, schematic |
| stretch_alpha2, stretch_12mhz (printed only) | 0 | 0 errors at every corner | CI, rx bench, schematic |
| model_ber, model_agreement | 0, 0.3 % | not built | |
| logic_reset | 0 | 0 | CI, Icarus |
| logic_bench, flow rows | | not built | |

The project's own rows from the design review:

| row | limit | figure | run |
|---|---|---|---|
| edge_delta: falling-minus-rising delay, pin to switch | 0.25 ns | -0.017 (typ), -0.098 (ss_cold), -0.038 (ff_hot), -0.039 ns (ss_hot_low) | CI, edge bench, schematic with gate-level logic |
| ck_pulse_margin | 0.05 ns | 1.39 (typ), 1.54 (ss_cold), 1.31 (ff_hot), 2.26 ns (ss_hot_low) | CI, edge bench, schematic |
| powerdown_latches: worst latch node from its rail | 50 mV | 0.17 mV (ff_hot) | CI, powerdown bench, schematic |
| powerup_errors: bits wrong after rdy, supply ramp with pd low | 0 | 0 (typ, ss_cold, ss_hot_low), 1 (ff_hot, a miss) | CI, powerup bench, schematic |
| headroom_margin, headroom_current: comparator tail at 0.65 V inputs | 50 mV, 5 % | -96 mV and -35 % at ss_hot_low, misses | CI, headroom bench, schematic |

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
