
* analog part, phase generator outside
.subckt kauri_rx_analog pin pd dclk s ck bgood q_a q_b int_a int_b smp_a smp_b dec_a dec_b vdd vss
xst pin pd s ck vdd vss kauri_st
xdclk dclk s vdd vss sg13g2_buf_2
xref pd ib_src ib_cmp_a ib_cmp_b bgood vdd vss kauri_ref
xsrc ib_src pd int_a int_b smp_a smp_b c1a c1b c2a c2b vdd vss kauri_src
xslice_a c1a c2a int_a dec_a ib_cmp_a pd q_a vdd vss kauri_slice
xslice_b c1b c2b int_b dec_b ib_cmp_b pd q_b vdd vss kauri_slice

* wire loads, capacitor nets kept 2:1
xw_c1a c1a vss cparasitic c=10f
xw_c1b c1b vss cparasitic c=10f
xw_c2a c2a vss cparasitic c=5f
xw_c2b c2b vss cparasitic c=5f

* wire loads, bias and control
xw_ib_src ib_src vss cparasitic c=20f
xw_ib_cmp_a ib_cmp_a vss cparasitic c=20f
xw_ib_cmp_b ib_cmp_b vss cparasitic c=20f
xw_s s vss cparasitic c=10f
xw_ck ck vss cparasitic c=10f
xw_int_a int_a vss cparasitic c=10f
xw_int_b int_b vss cparasitic c=10f
xw_smp_a smp_a vss cparasitic c=10f
xw_smp_b smp_b vss cparasitic c=10f
xw_dec_a dec_a vss cparasitic c=10f
xw_dec_b dec_b vss cparasitic c=10f
xw_q_a q_a vss cparasitic c=10f
xw_q_b q_b vss cparasitic c=10f
xw_bgood bgood vss cparasitic c=10f
.ends kauri_rx_analog

* phase generator in d_cosim
.subckt kauri_rx pin pd dout dclk rdy vdd vss
xanalog pin pd dclk s ck bgood q_a q_b int_a int_b smp_a smp_b dec_a dec_b vdd vss kauri_rx_analog
xpg ck s pd bgood q_a q_b int_a int_b smp_a smp_b dec_a dec_b dout rdy vdd vss kauri_pg
.ends kauri_rx

* phase generator as synthesised kit cells
.subckt kauri_rx_gates pin pd dout dclk rdy vdd vss
xanalog pin pd dclk s ck bgood q_a q_b int_a int_b smp_a smp_b dec_a dec_b vdd vss kauri_rx_analog
xpg ck s pd bgood q_a q_b int_a int_b smp_a smp_b dec_a dec_b dout rdy vdd vss kauri_pg_gates
.ends kauri_rx_gates
