* phase generator, verilated rtl in d_cosim
.subckt kauri_pg ck s pd bgood q_a q_b int_a int_b smp_a smp_b dec_a dec_b dout rdy vdd vss

* input bridges, one threshold at mid-supply
ain [ck s pd bgood q_a q_b] [ck_d s_d pd_d bgood_d q_a_d q_b_d] pg_in
.model pg_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* the first node of each vector is the module's highest bit
acore [ck_d s_d pd_d bgood_d q_a_d q_b_d] [int_a_d int_b_d smp_a_d smp_b_d dec_a_d dec_b_d dout_d rdy_d] pg_core
.model pg_core d_cosim simulation="$ROOT/build/cosim/kauri_pg_cosim.so" delay=400p

* output bridges with kit-like edges
aout [int_a_d int_b_d smp_a_d smp_b_d dec_a_d dec_b_d dout_d rdy_d] [int_a int_b smp_a smp_b dec_a dec_b dout rdy] pg_out
.model pg_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=70p t_fall=70p

.ends kauri_pg
