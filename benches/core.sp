kauri-slicer drawn core: one source and two slices decide 20 bits at plus and minus alpha

.param f_mhz=6 alpha_pct=4
.param tper={1e-6/f_mhz} alpha={alpha_pct/100} t0=3u tedge=0.1n

vdd vdd 0 {vdd}
vss vss 0 0
vt0 t0_at 0 {t0}
vtper tper_at 0 {tper}

* duty sign of each period, a on even periods and b on odd ones; periods 0 and 1 warm up
.param s0=1 s1=-1 s2=1 s3=-1 s4=-1 s5=1 s6=-1 s7=1 s8=1 s9=-1 s10=1 s11=1
.param s12=-1 s13=-1 s14=1 s15=-1 s16=-1 s17=1 s18=-1 s19=1 s20=1 s21=-1 s22=1 s23=1
.param r0={t0+0*tper} f0={r0+(0.5+s0*alpha)*tper}
.param r1={t0+1*tper} f1={r1+(0.5+s1*alpha)*tper}
.param r2={t0+2*tper} f2={r2+(0.5+s2*alpha)*tper}
.param r3={t0+3*tper} f3={r3+(0.5+s3*alpha)*tper}
.param r4={t0+4*tper} f4={r4+(0.5+s4*alpha)*tper}
.param r5={t0+5*tper} f5={r5+(0.5+s5*alpha)*tper}
.param r6={t0+6*tper} f6={r6+(0.5+s6*alpha)*tper}
.param r7={t0+7*tper} f7={r7+(0.5+s7*alpha)*tper}
.param r8={t0+8*tper} f8={r8+(0.5+s8*alpha)*tper}
.param r9={t0+9*tper} f9={r9+(0.5+s9*alpha)*tper}
.param r10={t0+10*tper} f10={r10+(0.5+s10*alpha)*tper}
.param r11={t0+11*tper} f11={r11+(0.5+s11*alpha)*tper}
.param r12={t0+12*tper} f12={r12+(0.5+s12*alpha)*tper}
.param r13={t0+13*tper} f13={r13+(0.5+s13*alpha)*tper}
.param r14={t0+14*tper} f14={r14+(0.5+s14*alpha)*tper}
.param r15={t0+15*tper} f15={r15+(0.5+s15*alpha)*tper}
.param r16={t0+16*tper} f16={r16+(0.5+s16*alpha)*tper}
.param r17={t0+17*tper} f17={r17+(0.5+s17*alpha)*tper}
.param r18={t0+18*tper} f18={r18+(0.5+s18*alpha)*tper}
.param r19={t0+19*tper} f19={r19+(0.5+s19*alpha)*tper}
.param r20={t0+20*tper} f20={r20+(0.5+s20*alpha)*tper}
.param r21={t0+21*tper} f21={r21+(0.5+s21*alpha)*tper}
.param r22={t0+22*tper} f22={r22+(0.5+s22*alpha)*tper}
.param r23={t0+23*tper} f23={r23+(0.5+s23*alpha)*tper}

* phases through kit inverters, the sources give the complement
* a slice integrates one period, compares in the next and fires its latch at that period's fall
vint_a int_a_n 0 pwl(
+ 0 {vdd} {r0} {vdd} {r0+tedge} 0 {r1} 0 {r1+tedge} {vdd} {r2} {vdd} {r2+tedge} 0 {r3} 0
+ {r3+tedge} {vdd} {r4} {vdd} {r4+tedge} 0 {r5} 0 {r5+tedge} {vdd} {r6} {vdd} {r6+tedge} 0 {r7} 0
+ {r7+tedge} {vdd} {r8} {vdd} {r8+tedge} 0 {r9} 0 {r9+tedge} {vdd} {r10} {vdd} {r10+tedge} 0 {r11} 0
+ {r11+tedge} {vdd} {r12} {vdd} {r12+tedge} 0 {r13} 0 {r13+tedge} {vdd} {r14} {vdd} {r14+tedge} 0
+ {r15} 0 {r15+tedge} {vdd} {r16} {vdd} {r16+tedge} 0 {r17} 0 {r17+tedge} {vdd} {r18} {vdd}
+ {r18+tedge} 0 {r19} 0 {r19+tedge} {vdd} {r20} {vdd} {r20+tedge} 0 {r21} 0 {r21+tedge} {vdd}
+ {r22} {vdd} {r22+tedge} 0 {r23} 0 {r23+tedge} {vdd})
vint_b int_b_n 0 pwl(
+ 0 {vdd} {r1} {vdd} {r1+tedge} 0 {r2} 0 {r2+tedge} {vdd} {r3} {vdd} {r3+tedge} 0 {r4} 0
+ {r4+tedge} {vdd} {r5} {vdd} {r5+tedge} 0 {r6} 0 {r6+tedge} {vdd} {r7} {vdd} {r7+tedge} 0 {r8} 0
+ {r8+tedge} {vdd} {r9} {vdd} {r9+tedge} 0 {r10} 0 {r10+tedge} {vdd} {r11} {vdd} {r11+tedge} 0
+ {r12} 0 {r12+tedge} {vdd} {r13} {vdd} {r13+tedge} 0 {r14} 0 {r14+tedge} {vdd} {r15} {vdd}
+ {r15+tedge} 0 {r16} 0 {r16+tedge} {vdd} {r17} {vdd} {r17+tedge} 0 {r18} 0 {r18+tedge} {vdd}
+ {r19} {vdd} {r19+tedge} 0 {r20} 0 {r20+tedge} {vdd} {r21} {vdd} {r21+tedge} 0 {r22} 0
+ {r22+tedge} {vdd})
vsmp_a smp_a_n 0 pwl(
+ 0 {vdd} {r0} {vdd} {r0+tedge} 0 {f0} 0 {f0+tedge} {vdd} {r2} {vdd} {r2+tedge} 0 {f2} 0
+ {f2+tedge} {vdd} {r4} {vdd} {r4+tedge} 0 {f4} 0 {f4+tedge} {vdd} {r6} {vdd} {r6+tedge} 0 {f6} 0
+ {f6+tedge} {vdd} {r8} {vdd} {r8+tedge} 0 {f8} 0 {f8+tedge} {vdd} {r10} {vdd} {r10+tedge} 0 {f10} 0
+ {f10+tedge} {vdd} {r12} {vdd} {r12+tedge} 0 {f12} 0 {f12+tedge} {vdd} {r14} {vdd} {r14+tedge} 0
+ {f14} 0 {f14+tedge} {vdd} {r16} {vdd} {r16+tedge} 0 {f16} 0 {f16+tedge} {vdd} {r18} {vdd}
+ {r18+tedge} 0 {f18} 0 {f18+tedge} {vdd} {r20} {vdd} {r20+tedge} 0 {f20} 0 {f20+tedge} {vdd}
+ {r22} {vdd} {r22+tedge} 0 {f22} 0 {f22+tedge} {vdd})
vsmp_b smp_b_n 0 pwl(
+ 0 {vdd} {r1} {vdd} {r1+tedge} 0 {f1} 0 {f1+tedge} {vdd} {r3} {vdd} {r3+tedge} 0 {f3} 0
+ {f3+tedge} {vdd} {r5} {vdd} {r5+tedge} 0 {f5} 0 {f5+tedge} {vdd} {r7} {vdd} {r7+tedge} 0 {f7} 0
+ {f7+tedge} {vdd} {r9} {vdd} {r9+tedge} 0 {f9} 0 {f9+tedge} {vdd} {r11} {vdd} {r11+tedge} 0 {f11} 0
+ {f11+tedge} {vdd} {r13} {vdd} {r13+tedge} 0 {f13} 0 {f13+tedge} {vdd} {r15} {vdd} {r15+tedge} 0
+ {f15} 0 {f15+tedge} {vdd} {r17} {vdd} {r17+tedge} 0 {f17} 0 {f17+tedge} {vdd} {r19} {vdd}
+ {r19+tedge} 0 {f19} 0 {f19+tedge} {vdd} {r21} {vdd} {r21+tedge} 0 {f21} 0 {f21+tedge} {vdd})
vdec_a dec_a_n 0 pwl(
+ 0 {vdd} {f1} {vdd} {f1+tedge} 0 {f2} 0 {f2+tedge} {vdd} {f3} {vdd} {f3+tedge} 0 {f4} 0
+ {f4+tedge} {vdd} {f5} {vdd} {f5+tedge} 0 {f6} 0 {f6+tedge} {vdd} {f7} {vdd} {f7+tedge} 0 {f8} 0
+ {f8+tedge} {vdd} {f9} {vdd} {f9+tedge} 0 {f10} 0 {f10+tedge} {vdd} {f11} {vdd} {f11+tedge} 0
+ {f12} 0 {f12+tedge} {vdd} {f13} {vdd} {f13+tedge} 0 {f14} 0 {f14+tedge} {vdd} {f15} {vdd}
+ {f15+tedge} 0 {f16} 0 {f16+tedge} {vdd} {f17} {vdd} {f17+tedge} 0 {f18} 0 {f18+tedge} {vdd}
+ {f19} {vdd} {f19+tedge} 0 {f20} 0 {f20+tedge} {vdd} {f21} {vdd} {f21+tedge} 0 {f22} 0
+ {f22+tedge} {vdd})
vdec_b dec_b_n 0 pwl(
+ 0 {vdd} {f2} {vdd} {f2+tedge} 0 {f3} 0 {f3+tedge} {vdd} {f4} {vdd} {f4+tedge} 0 {f5} 0
+ {f5+tedge} {vdd} {f6} {vdd} {f6+tedge} 0 {f7} 0 {f7+tedge} {vdd} {f8} {vdd} {f8+tedge} 0 {f9} 0
+ {f9+tedge} {vdd} {f10} {vdd} {f10+tedge} 0 {f11} 0 {f11+tedge} {vdd} {f12} {vdd} {f12+tedge} 0
+ {f13} 0 {f13+tedge} {vdd} {f14} {vdd} {f14+tedge} 0 {f15} 0 {f15+tedge} {vdd} {f16} {vdd}
+ {f16+tedge} 0 {f17} 0 {f17+tedge} {vdd} {f18} {vdd} {f18+tedge} 0 {f19} 0 {f19+tedge} {vdd}
+ {f20} {vdd} {f20+tedge} 0 {f21} 0 {f21+tedge} {vdd} {f22} {vdd} {f22+tedge} 0 {f23} 0
+ {f23+tedge} {vdd})
xint_a int_a int_a_n vdd vss sg13g2_inv_1
xint_b int_b int_b_n vdd vss sg13g2_inv_1
xsmp_a smp_a smp_a_n vdd vss sg13g2_inv_1
xsmp_b smp_b smp_b_n vdd vss sg13g2_inv_1
xdec_a dec_a dec_a_n vdd vss sg13g2_inv_1
xdec_b dec_b dec_b_n vdd vss sg13g2_inv_1

vpd pd_n 0 {vdd}
xpd pd pd_n vdd vss sg13g2_inv_1

* the reference stays a schematic; c1 and c2 carry only the drawn wiring, as the cells abut
xref pd ib_src ib_cmp_a ib_cmp_b bgood vdd vss kauri_ref
xsrc ib_src pd int_a int_b smp_a smp_b c1a c1b c2a c2b vdd vss kauri_src
xslice_a c1a c2a int_a dec_a ib_cmp_a pd q_a vdd vss kauri_slice
xslice_b c1b c2b int_b dec_b ib_cmp_b pd q_b vdd vss kauri_slice
.include $ROOT/cells/kauri_ref.sp

xw_ib_src ib_src vss cparasitic c=20f
xw_ib_cmp_a ib_cmp_a vss cparasitic c=20f
xw_ib_cmp_b ib_cmp_b vss cparasitic c=20f
xw_q_a q_a vss cparasitic c=10f
xw_q_b q_b vss cparasitic c=10f

.ic v(c1a)=0 v(c1b)=0 v(c2a)=0 v(c2b)=0
.options klu
.tran 5n {r23+1n}

.control
save v(q_a) v(q_b) v(c1a) v(c2a) v(c1b) v(c2b) v(smp_a) v(smp_b) v(t0_at) v(tper_at) v(vdd)
run
let t0 = v(t0_at)[0]
let tper = v(tper_at)[0]
let half = v(vdd)[0]/2
let errors = 0
let decided = 0
let side = 0

* bit k of a slice is its k-th integration, read 3 ns before the rising edge that ends its decision
* an unresolved latch never starts the capacitor reset, so a charged c1 or c2 marks it
foreach slice a b
  let k = 2
  repeat 10
    set count = "$&k"
    let tread = t0 + (2*k + side)*tper - 3e-9
    let high = -1
    let q = -1
    let c1 = -1
    let c2 = -1
    meas tran high trig v(smp_$slice) val=$&half rise=$count targ v(smp_$slice) val=$&half fall=$count
    meas tran q find v(q_$slice) at=$&tread
    meas tran c1 find v(c1$slice) at=$&tread
    meas tran c2 find v(c2$slice) at=$&tread
    let wrong = 1
    if high > 0
      if q > -0.5
        if c1 > -0.5
          if c2 > -0.5
            let decided = decided + 1
            let one = high gt tper/2
            let read = q gt half
            let wrong = abs(one - read) + (c1 gt 0.1) + (c2 gt 0.1) gt 0
          end
        end
      end
    end
    let errors = errors + wrong
    let duty = high/tper*100
    echo "slice $slice bit $count: duty $&duty %, q $&q V, c1 $&c1 V, c2 $&c2 V, wrong $&wrong"
    let k = k + 1
  end
  let side = side + 1
end
if decided < 20
  echo "only $&decided of 20 decisions could be read"
end
echo "errors = $&errors"
.endc
.end
