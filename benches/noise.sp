kauri-slicer decision noise, an estimate from .noise at the integrate and compare bias

.param f_mhz=6 vcap=0.4

vdd vdd 0 {vdd}
vss vss 0 0

* source integrating into slice a, outputs held at the end voltage of c1
vint_a int_a_n 0 0
vint_b int_b_n 0 {vdd}
vsmp_a smp_a_n 0 0
vsmp_b smp_b_n 0 {vdd}
vpd pd_n 0 {vdd}
xint_a int_a int_a_n vdd vss sg13g2_inv_1
xint_b int_b int_b_n vdd vss sg13g2_inv_1
xsmp_a smp_a smp_a_n vdd vss sg13g2_inv_1
xsmp_b smp_b smp_b_n vdd vss sg13g2_inv_1
xpd pd pd_n vdd vss sg13g2_inv_1

xref pd ib_src ib_cmp_a ib_cmp_b bgood vdd vss kauri_ref
xsrc ib_src pd int_a int_b smp_a smp_b c1a c1b c2a c2b vdd vss kauri_src
vout1 c1a 0 dc {vcap} ac 1
vout2 c2a 0 {vcap}
vidle1 c1b 0 0
vidle2 c2b 0 0

* output currents as voltages, 1 V per A
hout1 out1 0 vout1 1
hout2 out2 0 vout2 1
hdiff2 difference half vout2 1
hdiff1 half 0 vout1 -1

* comparator of slice a in compare, latch held reset
vdec dec_n 0 {vdd}
xdec dec dec_n vdd vss sg13g2_inv_1
xslice c1 c2 int_a_off dec ib_cmp_a pd q vdd vss kauri_slice
vint_off int_a_off 0 0
vc1 c1 0 {vcap}
vc2 c2 0 dc {vcap} ac 1
xload_b ib_cmp_b ib_cmp_b vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

xw_ib_src ib_src vss cparasitic c=20f
xw_ib_cmp_a ib_cmp_a vss cparasitic c=20f
xw_ib_cmp_b ib_cmp_b vss cparasitic c=20f

.options sparse

.control
let period = 1e-6/6
let kelvin = $temp + 273.15

* comparator, input-referred through its dc gain
noise v(xslice.d1, xslice.d2) vc2 dec 20 10k 10g
setplot noise1
let gain = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise2
let comparator_v2 = (onoise_total/noise1.gain)^2

* source output currents from 10 kHz, slower drift is counted as offset
noise v(out1) vout1 dec 20 10k 10g
setplot noise3
let density = onoise_spectrum^2
wrdata noise_out1.dat density
noise v(out2) vout1 dec 20 10k 10g
setplot noise5
let density = onoise_spectrum^2
wrdata noise_out2.dat density
noise v(difference) vout1 dec 20 10k 10g
setplot noise7
let density = onoise_spectrum^2
wrdata noise_difference.dat density

echo "the decision noise is an estimate from stationary .noise spectra, not a periodic noise analysis"
echo "period = $&period" > noise_parameters.txt
echo "c2 = 1e-12" >> noise_parameters.txt
echo "temperature = $&kelvin" >> noise_parameters.txt
echo "comparator_v2 = $&noise2.comparator_v2" >> noise_parameters.txt
.endc
.end
