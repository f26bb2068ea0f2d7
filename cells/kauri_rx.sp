
* analog part, phase generator outside, dclk buffer on the logic's supply
.subckt kauri_rx_analog pin pd dclk s ck bgood q_a q_b int_a int_b smp_a smp_b dec_a dec_b vlogic vdd vss
xst pin pd s ck vdd vss kauri_st
xdclk dclk s vlogic vss sg13g2_buf_2
xref pd ib_src ib_cmp_a ib_cmp_b bgood vdd vss kauri_ref
xsrc ib_src pd int_a int_b smp_a smp_b c1a c1b c2a c2b vdd vss kauri_src
xslice_a c1a c2a int_a dec_a ib_cmp_a pd q_a vdd vss kauri_slice
xslice_b c1b c2b int_b dec_b ib_cmp_b pd q_b vdd vss kauri_slice

* c1a, c1b, c2a and c2b carry no estimated load: the slices abut the source,
* so each drawn cell's extracted wiring is the whole net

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
xanalog pin pd dclk s ck bgood q_a q_b int_a int_b smp_a smp_b dec_a dec_b vdd vdd vss kauri_rx_analog
xpg ck s pd bgood q_a q_b int_a int_b smp_a smp_b dec_a dec_b dout rdy vdd vss kauri_pg
.ends kauri_rx

* phase generator as synthesised kit cells, on a rail switched off in power-down
.subckt kauri_rx_gates pin pd dout dclk rdy vdd vss
xanalog pin pd dclk s ck bgood q_a q_b int_a int_b smp_a smp_b dec_a dec_b vlogic vdd vss kauri_rx_analog
xpg ck s pd bgood q_a q_b int_a int_b smp_a smp_b dec_a dec_b dout rdy vlogic vss kauri_pg_gates

* logic supply
xhd vlogic pd vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=8.5p pd=43.04u ps=51.6u  ; long for low leakage, a few hundred ohms
xcl vlogic pd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; rail to vss in power-down
xdc vlogic vss cap_cmim w=36.5u l=36.5u  ; 2 pF, carries the flip-flops' clock edges

* outputs of the logic low in power-down
xcl_int_a int_a pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum size
xcl_int_b int_b pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum size
xcl_smp_a smp_a pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum size
xcl_smp_b smp_b pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum size
xcl_dec_a dec_a pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum size
xcl_dec_b dec_b pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum size
xcl_dout dout pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum size
xcl_rdy rdy pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum size
xcl_dclk dclk pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum size
xw_vlogic vlogic vss cparasitic c=20f
.ends kauri_rx_gates
