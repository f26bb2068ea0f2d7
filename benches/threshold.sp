kauri-slicer decision threshold of slice b, successive approximation in one transient

.param f_mhz=6
.param tper={1e-6/f_mhz} t0=3u tedge=0.1n
.param span=0.032 tstop={t0+14*tper+5n}

vdd vdd 0 {vdd}
vss vss 0 0

* the slices alternate from t0: b integrates the even periods, a the odd ones.
* the first period of b is a warm-up bit, each of the six later ones a step of
* the search, decided at the fall of the next period of a and read 3 ns before b starts again
vint_b int_b_n 0 pulse({vdd} 0 {t0} {tedge} {tedge} {tper-tedge} {2*tper})
vint_a int_a_n 0 pulse({vdd} 0 {t0+tper} {tedge} {tedge} {tper-tedge} {2*tper})
vpin_a pin_a 0 pulse(0 {vdd} {t0+tper} {tedge} {tedge} {tper/2-tedge} {2*tper})
vrise_b rise_b 0 pulse(0 {vdd} {t0} {tedge} {tedge} {0.9*tper-tedge} {2*tper})
vramp ramp 0 pulse(0 0.95 {t0} {0.95*tper} 10p 0 {tper})
vrun run 0 pulse(0 1 {t0} {tedge} {tedge} 1 2)
vwindow_b window_b 0 pulse(0 1 {t0+2*tedge} {tedge} {tedge} {tper-tedge} {2*tper})

* each step's duty is the centre moved by half the previous move, down after
* a one and up after a zero; a decision held at 0.5 leaves the duty alone
bduty duty 0 v = 0.5 + 0.5*{span}*(1 - 2*v(h1)) + 0.25*{span}*(1 - 2*v(h2))
+ + 0.125*{span}*(1 - 2*v(h3)) + 0.0625*{span}*(1 - 2*v(h4)) + 0.03125*{span}*(1 - 2*v(h5))

* falling pin edge of b crosses mid-rail at the start of the period plus duty
* times the period plus half an edge, as in the sources. tanh gives it the
* mid-rail slope of a 0.1 ns ramp without corners, which no breakpoint marks
bpin_b pin_b 0 v = v(rise_b)*0.5*(1 + tanh(max(-20, min(20, ((v(duty) - v(ramp))*{tper} + {tedge/2})*{2/tedge}))))

* phases through kit inverters, the sources give the complement.
* the latch of a slice is reset at the fall of its own period and fires at
* the fall of the next one; the switch-over of window_b waits for the rising
* edges, so both forms agree while it moves
vsmp_a smp_a_n 0 pulse({vdd} 0 {t0+tper} {tedge} {tedge} {tper/2-tedge} {2*tper})
bsmp_b smp_b_n 0 v = v(vdd) - v(pin_b)
bdec_b dec_b_n 0 v = v(vdd) - v(run)*(v(vdd) - v(window_b)*(v(vdd) - v(pin_b)) - (1 - v(window_b))*v(pin_a))
* dec_a is the complement of dec_b once run is up. fewer behavioural sources at
* the inverter inputs let the operating point converge at ss_cold
edec_a dec_a_n 0 poly(2) dec_b_n 0 run 0 {2*vdd} -1 {-vdd}
xint_a int_a int_a_n vdd vss sg13g2_inv_1
xint_b int_b int_b_n vdd vss sg13g2_inv_1
xsmp_a smp_a smp_a_n vdd vss sg13g2_inv_1
xsmp_b smp_b smp_b_n vdd vss sg13g2_inv_1
xdec_a dec_a dec_a_n vdd vss sg13g2_inv_1
xdec_b dec_b dec_b_n vdd vss sg13g2_inv_1

* decision of each step held on its own capacitor, sampled from 8 ns to 4 ns
* before b starts again, as q_b over the supply. a held value of 0.5 leaves
* the duty alone. a steep function of q_b in place of the plain ratio stopped
* the run on the time step as the latch reset; flip-flops and bridges in its
* place made the operating point fail at ss_cold
vsample1 sample1 0 pwl(0 0 {t0+4*tper-8n} 0 {t0+4*tper-7.9n} 1 {t0+4*tper-4.1n} 1 {t0+4*tper-4n} 0)
vsample2 sample2 0 pwl(0 0 {t0+6*tper-8n} 0 {t0+6*tper-7.9n} 1 {t0+6*tper-4.1n} 1 {t0+6*tper-4n} 0)
vsample3 sample3 0 pwl(0 0 {t0+8*tper-8n} 0 {t0+8*tper-7.9n} 1 {t0+8*tper-4.1n} 1 {t0+8*tper-4n} 0)
vsample4 sample4 0 pwl(0 0 {t0+10*tper-8n} 0 {t0+10*tper-7.9n} 1 {t0+10*tper-4.1n} 1 {t0+10*tper-4n} 0)
vsample5 sample5 0 pwl(0 0 {t0+12*tper-8n} 0 {t0+12*tper-7.9n} 1 {t0+12*tper-4.1n} 1 {t0+12*tper-4n} 0)
bhold1 h1 0 i = 1e-2*v(sample1)*(v(h1) - v(q_b)/v(vdd))
bhold2 h2 0 i = 1e-2*v(sample2)*(v(h2) - v(q_b)/v(vdd))
bhold3 h3 0 i = 1e-2*v(sample3)*(v(h3) - v(q_b)/v(vdd))
bhold4 h4 0 i = 1e-2*v(sample4)*(v(h4) - v(q_b)/v(vdd))
bhold5 h5 0 i = 1e-2*v(sample5)*(v(h5) - v(q_b)/v(vdd))
ch1 h1 0 1p
ch2 h2 0 1p
ch3 h3 0 1p
ch4 h4 0 1p
ch5 h5 0 1p
rh1 h1 0 1e12
rh2 h2 0 1e12
rh3 h3 0 1e12
rh4 h4 0 1e12
rh5 h5 0 1e12

* every block runs from the operating point, the capacitors and the idle source outputs start empty.
* the first edge comes at 3 us, because at ss_cold the bias still moves for about 1 us after the operating point
vpd pd_n 0 {vdd}
xpd pd pd_n vdd vss sg13g2_inv_1
.ic v(c1a)=0 v(c1b)=0 v(c2a)=0 v(c2b)=0 v(xsrc.dump)=0 v(xsrc.out1)=0 v(xsrc.out2)=0
.ic v(h1)=0.5 v(h2)=0.5 v(h3)=0.5 v(h4)=0.5 v(h5)=0.5

xref pd ib_src ib_cmp_a ib_cmp_b bgood vdd vss kauri_ref
xsrc ib_src pd int_a int_b smp_a smp_b c1a c1b c2a c2b vdd vss kauri_src
xslice_a c1a c2a int_a dec_a ib_cmp_a pd q_a vdd vss kauri_slice
xslice_b c1b c2b int_b dec_b ib_cmp_b pd q_b vdd vss kauri_slice

* wire loads as in the receiver
xw_c1a c1a vss cparasitic c=10f
xw_c1b c1b vss cparasitic c=10f
xw_c2a c2a vss cparasitic c=5f
xw_c2b c2b vss cparasitic c=5f
xw_ib_src ib_src vss cparasitic c=20f
xw_ib_cmp_a ib_cmp_a vss cparasitic c=20f
xw_ib_cmp_b ib_cmp_b vss cparasitic c=20f
xw_q_a q_a vss cparasitic c=10f
xw_q_b q_b vss cparasitic c=10f

* the operating point with unsteered source outputs converges at ss_cold with klu only
.options klu
.tran 5n {tstop}

.control
save v(smp_b_n) v(q_b)
run
set wr_singlescale
set wr_vecnames
let sample_n = v(smp_b_n)
let q = v(q_b)
wrdata threshold.dat sample_n q
.endc
.end
