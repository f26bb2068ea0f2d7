kauri-slicer wake-up from power-down, pattern and complement, 6 MHz

.param alpha_pct=4 f_mhz=6
.include $ROOT/benches/wake_cases.inc
.end
