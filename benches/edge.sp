edge delay from pin to switch driver through kauri_st and the gate-level phase generator

.include $ROOT/build/kauri_pg_gates.sp

.param period = {1/6meg}
.param first = 100n
.param tstop = {first + 3.5*period + 30n}

vdd vdd 0 {vdd}

* pin through 1 kOhm into 1 pF
vsrc src 0 pulse(0 {vdd} {first} 2n 2n {period/2-2n} {period})
rsrc src pin 1k
cpin pin 0 1p

* controls through kit inverters
vpdn pdn 0 pwl(0 0 50n 0 52n {vdd})
xpd pd pdn vdd 0 sg13g2_inv_1
vbgn bgn 0 0
xbg bgood bgn vdd 0 sg13g2_inv_1
xqa q_a vdd 0 sg13g2_tiehi
xqb q_b vdd 0 sg13g2_tielo

xst pin pd s ck vdd 0 kauri_st
xpg ck s pd bgood q_a q_b int_a int_b smp_a smp_b dec_a dec_b dout rdy vdd 0 kauri_pg_gates

* switch drivers and wire loads
xlia int_a_n int_a vdd 0 sg13g2_inv_2
xlib int_b_n int_b vdd 0 sg13g2_inv_2
xlsa smp_a_n smp_a vdd 0 sg13g2_inv_2
xlsb smp_b_n smp_b vdd 0 sg13g2_inv_2
xlda dec_a_n dec_a vdd 0 sg13g2_inv_2
xldb dec_b_n dec_b vdd 0 sg13g2_inv_2
cwia int_a 0 20f
cwib int_b 0 20f
cwsa smp_a 0 20f
cwsb smp_b 0 20f
cwda dec_a 0 20f
cwdb dec_b 0 20f
csa smp_a_n 0 20f

* dclk buffer and the other outputs
xdclk dclk s vdd 0 sg13g2_buf_1
cdclk dclk 0 50f
xldo dout_n dout vdd 0 sg13g2_inv_1
xlrdy rdy_n rdy vdd 0 sg13g2_inv_1

.tran 0.1n {tstop}
.save v(pin) v(ck) v(smp_a_n)

* run is up from the first falling edge, and smp_a first opens at the fourth rising edge
.param rise_at = {first + 3*period - 1n}
.param fall_at = {first + 3.5*period - 1n}
.meas tran pin_rise when v(pin)={vdd/2} rise=1 td={rise_at}
.meas tran pin_fall when v(pin)={vdd/2} fall=1 td={fall_at}
.meas tran smp_rise when v(smp_a_n)={vdd/2} fall=1 td={rise_at}
.meas tran smp_fall when v(smp_a_n)={vdd/2} rise=1 td={fall_at}
.meas tran ck_up_r when v(ck)={vdd/2} rise=1 td={rise_at}
.meas tran ck_down_r when v(ck)={vdd/2} fall=1 td={rise_at}
.meas tran ck_up_f when v(ck)={vdd/2} rise=1 td={fall_at}
.meas tran ck_down_f when v(ck)={vdd/2} fall=1 td={fall_at}

.meas tran rise_ns param='(smp_rise - pin_rise)*1e9'
.meas tran fall_ns param='(smp_fall - pin_fall)*1e9'
.meas tran delta_ns param='fall_ns - rise_ns'
.meas tran ck_width_rise_ns param='(ck_down_r - ck_up_r)*1e9'
.meas tran ck_width_fall_ns param='(ck_down_f - ck_up_f)*1e9'
.meas tran ck_width_ns param='min(ck_width_rise_ns, ck_width_fall_ns)'
.meas tran ck_end_ns param='max(ck_down_r - pin_rise, ck_down_f - pin_fall)*1e9'

* sg13g2_dfrbpq_1 at the slow library corner, fastest slews: setup 0.19 ns, low clock pulse 0.214 ns
.meas tran ck_margin_ns param='ck_width_ns - 0.404'

.end
