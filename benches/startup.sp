kauri_ref start-up from a supply ramp and after power-down pulses

.param trel=34u tend=40u tw=0.5u

* supplies
vramp vdd_ramp 0 pwl(0 0 5u {vdd})
vdd_pd0p3 vdd_pd0p3 0 {vdd}
vdd_pd1 vdd_pd1 0 {vdd}
vdd_pd3 vdd_pd3 0 {vdd}
vdd_pd10 vdd_pd10 0 {vdd}
vdd_pd30 vdd_pd30 0 {vdd}

* inverter inputs, low while powered down
vin_pd0p3 in_pd0p3 0 pwl(0 0 {tw} 0 {tw+2n} {vdd} {trel-0.3u} {vdd} {trel-0.3u+2n} 0 {trel} 0 {trel+2n} {vdd})
vin_pd1 in_pd1 0 pwl(0 0 {tw} 0 {tw+2n} {vdd} {trel-1u} {vdd} {trel-1u+2n} 0 {trel} 0 {trel+2n} {vdd})
vin_pd3 in_pd3 0 pwl(0 0 {tw} 0 {tw+2n} {vdd} {trel-3u} {vdd} {trel-3u+2n} 0 {trel} 0 {trel+2n} {vdd})
vin_pd10 in_pd10 0 pwl(0 0 {tw} 0 {tw+2n} {vdd} {trel-10u} {vdd} {trel-10u+2n} 0 {trel} 0 {trel+2n} {vdd})
vin_pd30 in_pd30 0 pwl(0 0 {tw} 0 {tw+2n} {vdd} {trel-30u} {vdd} {trel-30u+2n} 0 {trel} 0 {trel+2n} {vdd})

* reference with the users' diodes
.subckt case in vdd
xinv pd in vdd 0 sg13g2_inv_1
vsup vdd vdd_ref 0
xref pd src cmp_a cmp_b bgood vdd_ref 0 kauri_ref
vsrc load_src src 0
vcmp_a load_a cmp_a 0
vcmp_b load_b cmp_b 0
xload_src load_src load_src vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; as the source's own diode
xload_a load_a load_a vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; as the comparator's own diode
xload_b load_b load_b vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; as the comparator's own diode
xw_src src 0 cparasitic c=20f  ; route to the source
xw_cmp_a cmp_a 0 cparasitic c=20f  ; route to slice a
xw_cmp_b cmp_b 0 cparasitic c=20f  ; route to slice b
xw_bgood bgood 0 cparasitic c=10f  ; route to the logic
.ends case

* the ramp case holds pd low from its own supply
xramp vdd_ramp vdd_ramp case
xpd0p3 in_pd0p3 vdd_pd0p3 case
xpd1 in_pd1 vdd_pd1 case
xpd3 in_pd3 vdd_pd3 case
xpd10 in_pd10 vdd_pd10 case
xpd30 in_pd30 vdd_pd30 case

* 1 TOhm from every node to ground: at ss, -40 C and 1.2 V or more the operating point failed
* without it, every node of the ramp case sitting at 0 V between devices with no bias. Its
* 1.3 pA at most is 1e-6 of the 1.2 uA that is timed
.options rshunt=1e12
.tran 1n {tend} 0 5n
.save v(vdd_ramp) v(vdd_pd1)
.save v(xpd0p3.pd) v(xpd1.pd) v(xpd3.pd) v(xpd10.pd) v(xpd30.pd) v(xpd1.bgood)
.save i(v.xramp.vsrc) i(v.xpd0p3.vsrc) i(v.xpd1.vsrc) i(v.xpd3.vsrc) i(v.xpd10.vsrc) i(v.xpd30.vsrc)
.save i(v.xpd1.vsup) i(v.xpd30.vsup) i(v.xpd30.vcmp_a) i(v.xpd30.vcmp_b)

.control
run

* levels and windows
let vdd_level = v(vdd_pd1)[0]
let half = 0.5*vdd_level
let ramp_level = 0.9*vdd_level
let tend = time[length(time)-1]
let tfinal = tend - 0.5e-6

* release of each case
meas tran trel_ramp when v(vdd_ramp)=$&ramp_level rise=1
foreach case pd0p3 pd1 pd3 pd10 pd30
  meas tran trel_{$case} when v(x{$case}.pd)=$&half fall=last
end

* settling to 1 % of the final current
let worst = 0
foreach case ramp pd0p3 pd1 pd3 pd10 pd30
  meas tran final_{$case} avg i(v.x{$case}.vsrc) from=$&tfinal to=$&tend
  let final = final_{$case}
  let error_{$case} = abs(i(v.x{$case}.vsrc) - final)/abs(final)
  meas tran tsettle_{$case} when error_{$case}=0.01 cross=last
  let settle = (tsettle_{$case} - trel_{$case})*1e6
  if final < 0.2e-6
    let settle = 1000
  end
  if final > 5e-6
    let settle = 1000
  end
  echo "startup_{$case}_us = $&settle"
  if settle > worst
    let worst = settle
  end
end
echo "startup_us = $&worst"

* operating figures, pd1 case
let ib_src = final_pd1*1e6
echo "ib_src_ua = $&ib_src"
meas tran idd_ref avg i(v.xpd1.vsup) from=$&tfinal to=$&tend
let idd = idd_ref*1e6
echo "idd_ua = $&idd"
meas tran tgood when v(xpd1.bgood)=$&half rise=last
let bgood = (tgood - trel_pd1)*1e6
echo "bgood_us = $&bgood"

* power-down current, pd30 case from 2 us into the pulse
meas tran tsleep when v(xpd30.pd)=$&half rise=last
let tfrom = tsleep + 2e-6
let tto = trel_pd30 - 0.1e-6
let isleep = i(v.xpd30.vsup) + i(v.xpd30.vsrc) + i(v.xpd30.vcmp_a) + i(v.xpd30.vcmp_b)
meas tran idd_sleep avg isleep from=$&tfrom to=$&tto
let idd_pd = idd_sleep*1e9
echo "idd_pd_na = $&idd_pd"
.endc
.end
