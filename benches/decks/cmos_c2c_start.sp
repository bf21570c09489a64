c2c behind the odd error path's subsampling latches, through the supply ramp and wake
.include header.spice
.include cells.spice

* supplies and bias as the lane starts them
* The CML supply ramps from zero in 5 ns and the bench reference carries 300 uA while it
* comes up, so nbias and the c2c wake level rise as they do in the lane.
vvcc vcc_rail 0 pwl(0 0 5n {vcc})
vvdd vdd_rail 0 {vdd}
vvdd_c2c vdd_rail vdd_c2c 0
iiref vcc_rail iref pwl(0 0 3n 0 3.5n 300u 8n 300u 8.5n 100u)
vsleep sleep 0 0
xbias iref sleep nbias vterm vcas vcc_rail vdd_rail 0 bias

* gates of the slice's other tail units on nbias, about 996 in all
xmline 0 nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=986 ad=2.9p as=2.9p pd=20.6u ps=20.6u

* 1.25 GHz bench clock behind 50 ohm, running from the start as in the lane
vck_p ck_src_p 0 pulse(-0.3 0.3 600p 20p 20p 380p 800p)
vck_n ck_src_n 0 pulse(0.3 -0.3 600p 20p 20p 380p 800p)
rck_p ck_src_p ck_in_p 50
rck_n ck_src_n ck_in_n 50
xrck_p ck_in_p ck_term 0 rppd w=4u l=0.5u
xrck_n ck_in_n ck_term 0 rppd w=4u l=0.5u
xck1g25 ck_in_p ck_in_n ck1_p ck1_n ck1d_p ck1d_n nbias vcc_rail 0 clkbuf_cml unit=24
xwck1_p ck1_p 0 cparasitic c=60f
xwck1_n ck1_n 0 cparasitic c=60f
xwck1d_p ck1d_p 0 cparasitic c=20f
xwck1d_n ck1d_n 0 cparasitic c=20f

* error sampler output behind its 500 ohm loads
* It follows the CML supply up, rests at vcc on both sides until 12.22 ns and then repeats
* eight error bits at 1.25 Gb/s, changing 400 ps after each sampling edge.
vod_e_p od_src_p 0 pwl(0 0 5n {vcc} 12.24n {vcc} 13.02n {vcc} 13.04n {vcc-0.3} 13.82n {vcc-0.3}
+ 13.84n {vcc} 15.42n {vcc} 15.44n {vcc-0.3} 17.82n {vcc-0.3} 17.84n {vcc} 18.64n {vcc}) r=12.24n
vod_e_n od_src_n 0 pwl(0 0 5n {vcc} 12.22n {vcc} 12.24n {vcc-0.3} 13.02n {vcc-0.3} 13.04n {vcc}
+ 13.82n {vcc} 13.84n {vcc-0.3} 15.42n {vcc-0.3} 15.44n {vcc} 17.82n {vcc} 17.84n {vcc-0.3} 18.64n {vcc-0.3}) r=12.24n
rod_e_p od_src_p od_e_p 500
rod_e_n od_src_n od_e_n 500
xwod_e_p od_e_p 0 cparasitic c=15f
xwod_e_n od_e_n 0 cparasitic c=15f

* odd error path of rx_slice
xsubodm od_e_p od_e_n ck1_n ck1_p od_em_p od_em_n nbias vcc_rail 0 subsample
xsubods od_em_p od_em_n ck1_p ck1_n od_ef_p od_ef_n nbias vcc_rail 0 subsample
xwod_em_p od_em_p 0 cparasitic c=10f
xwod_em_n od_em_n 0 cparasitic c=10f
xwod_ef_p od_ef_p 0 cparasitic c=20f
xwod_ef_n od_ef_n 0 cparasitic c=20f
xc2ceod od_ef_p od_ef_n od_ec nbias vcc_rail vdd_c2c 0 c2c
xwod_ec od_ec 0 cparasitic c=10f
xdeser od_ec vss vss q0 q1 q2 q3 vdd_rail 0 deser4
vdeser_clocks vss 0 0

* the lane's solver, at the default reltol and trtol
.options klu warn=1 maxwarns=100000 method=gear
.tran 1p 30n 0 4p uic

.control
echo "running 30 ns from zero with the supply ramp and the wake"
run
let half = v(vdd_rail)[0] / 2
let missing_measures = 0

* check the emitter branches held at vcc before the wake
let cut_a = -1
meas tran cut_a find v(xc2ceod.cut_a) at=7n
let missing_measures = missing_measures + (cut_a eq -1)
let cut_b = -1
meas tran cut_b find v(xc2ceod.cut_b) at=7n
let missing_measures = missing_measures + (cut_b eq -1)
let rail = v(vcc_rail)[length(time) - 1]
let sleep_hold_mv = 1000 * (rail - (cut_a + (cut_b lt cut_a) * (cut_b - cut_a)))

* compare the c2c output with its input 580 ps after each of 16 sampling edges
* The pattern holds 4 ones in 8 bits, so 8 of the 16 reads must be ones.
let c2c_in = v(od_ef_p) - v(od_ef_n)
let c2c_mismatches = 0
let c2c_ones = 0
let read = 0
while read < 16
  let at = 16.4n + read * 800p
  let input = -1
  meas tran input find c2c_in at=$&at
  let missing_measures = missing_measures + (input eq -1)
  let output = -1
  meas tran output find v(od_ec) at=$&at
  let missing_measures = missing_measures + (output eq -1)
  let c2c_mismatches = c2c_mismatches + ((input gt 0) ne (output gt half))
  let c2c_ones = c2c_ones + (output gt half)
  let read = read + 1
end

* vdd current of the awake c2c
let idd = -1
meas tran idd avg i(vvdd_c2c) from=16.4n to=29.2n
let missing_measures = missing_measures + (idd eq -1)
let c2c_vdd_ua = idd * 1e6
print sleep_hold_mv c2c_mismatches c2c_ones c2c_vdd_ua missing_measures

if (missing_measures gt 0) or (c2c_mismatches gt 0) or (c2c_ones ne 8) or (sleep_hold_mv gt 50)
  echo "error: the c2c did not wake and follow its input"
  quit 1
end
.endc
.end
