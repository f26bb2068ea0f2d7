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

RESULTS_TABLE

Rows that are not met or not built yet are listed in `signoff/pending`, which
CI prints.

## Use

On a fresh machine with the tools below:

    make typ     # whole receiver at typical: sent and decoded bits side by side
    make test    # what CI runs: build, Python tests, then signoff run

`make wake` prints the time from pd release to the first bit of the unbroken
run of correct bits. `make logic-reset` runs the phase generator's reset tests
in Icarus.

CI (`.ci/run`) installs the Python packages it uses, runs `make test` with an
empty HOME and prints the pending list. Its wall time on 8 cores was CI_TIME.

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
