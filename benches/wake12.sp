kauri-slicer wake-up from power-down, pattern and complement, 12 MHz

.param alpha_pct=8 f_mhz=12
.include $ROOT/benches/wake_cases.inc
.end
