Sampler DAC transfer
.include header.spice
.include cells.spice
.option warn=1 rshunt=1e12 method=gear

* supplies and bias stand-in
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vcc_spec vcc vcc_spec 0
vcc_err vcc vcc_err 0
vdd_spec vdd vdd_spec 0
vdd_err vdd vdd_err 0
ibias vcc nbias 100u
xm_bias nbias nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u

* input around the CTLE common mode
vcm cm 0 {vcc-0.45}
ep src_p cm dif 0 0.5
en src_n cm dif 0 -0.5
rs_p src_p in_p 200
rs_n src_n in_n 200

* clock parked high, select high
vck_p ck_p 0 {vcc-0.85+0.15}
vck_n ck_n 0 {vcc-0.85-0.15}
vsel_p sel_p 0 {vcc}
vsel_n sel_n 0 {vcc-0.3}

* codes, one set every 70 ns from 1 ns
vthp0 thp0 0 pwl(0 0 211n {0*vdd} 211.1n {1*vdd} 351n {1*vdd} 351.1n {0*vdd} 491n {0*vdd} 491.1n {1*vdd})
vthp1 thp1 0 pwl(0 0 211n {0*vdd} 211.1n {1*vdd} 351n {1*vdd} 351.1n {0*vdd})
vthp2 thp2 0 pwl(0 0 211n {0*vdd} 211.1n {1*vdd} 351n {1*vdd} 351.1n {0*vdd})
vthp3 thp3 0 pwl(0 0 211n {0*vdd} 211.1n {1*vdd} 351n {1*vdd} 351.1n {0*vdd})
vthp4 thp4 0 pwl(0 0 211n {0*vdd} 211.1n {1*vdd} 351n {1*vdd} 351.1n {0*vdd})
vthp5 thp5 0 pwl(0 0 211n {0*vdd} 211.1n {1*vdd} 351n {1*vdd} 351.1n {0*vdd})
vthp6 thp6 0 pwl(0 0 71n {0*vdd} 71.1n {1*vdd} 351n {1*vdd} 351.1n {0*vdd})
vthp7 thp7 0 pwl(0 0 141n {0*vdd} 141.1n {1*vdd} 211n {1*vdd} 211.1n {0*vdd} 281n {0*vdd} 281.1n {1*vdd} 351n {1*vdd} 351.1n {0*vdd})
vthm0 thm0 0 pwl(0 0 211n {0*vdd} 211.1n {1*vdd} 351n {1*vdd} 351.1n {0*vdd} 491n {0*vdd} 491.1n {1*vdd})
vthm1 thm1 0 pwl(0 0 211n {0*vdd} 211.1n {1*vdd} 351n {1*vdd} 351.1n {0*vdd})
vthm2 thm2 0 pwl(0 0 211n {0*vdd} 211.1n {1*vdd} 351n {1*vdd} 351.1n {0*vdd})
vthm3 thm3 0 pwl(0 0 211n {0*vdd} 211.1n {1*vdd} 351n {1*vdd} 351.1n {0*vdd})
vthm4 thm4 0 pwl(0 0 211n {0*vdd} 211.1n {1*vdd} 351n {1*vdd} 351.1n {0*vdd})
vthm5 thm5 0 pwl(0 0 211n {0*vdd} 211.1n {1*vdd} 351n {1*vdd} 351.1n {0*vdd})
vthm6 thm6 0 pwl(0 0 71n {0*vdd} 71.1n {1*vdd} 351n {1*vdd} 351.1n {0*vdd})
vthm7 thm7 0 pwl(0 0 71n {0*vdd} 71.1n {1*vdd} 141n {1*vdd} 141.1n {0*vdd} 211n {0*vdd} 211.1n {1*vdd} 281n {1*vdd} 281.1n {0*vdd} 491n {0*vdd} 491.1n {1*vdd})
vtrp0 trp0 0 pwl(0 0)
vtrp1 trp1 0 pwl(0 0)
vtrp2 trp2 0 pwl(0 0)
vtrp3 trp3 0 pwl(0 0)
vtrp4 trp4 0 pwl(0 0 351n {0*vdd} 351.1n {1*vdd} 491n {1*vdd} 491.1n {0*vdd})
vtrp5 trp5 0 pwl(0 0 421n {0*vdd} 421.1n {1*vdd} 491n {1*vdd} 491.1n {0*vdd})
vtrm0 trm0 0 pwl(0 0)
vtrm1 trm1 0 pwl(0 0)
vtrm2 trm2 0 pwl(0 0)
vtrm3 trm3 0 pwl(0 0)
vtrm4 trm4 0 pwl(0 0 351n {0*vdd} 351.1n {1*vdd} 491n {1*vdd} 491.1n {0*vdd})
vtrm5 trm5 0 pwl(0 0 351n {0*vdd} 351.1n {1*vdd} 421n {1*vdd} 421.1n {0*vdd})
vth0 th0 0 pwl(0 0 71n {0*vdd} 71.1n {1*vdd} 211n {1*vdd} 211.1n {0*vdd} 491n {0*vdd} 491.1n {1*vdd})
vth1 th1 0 pwl(0 0 71n {0*vdd} 71.1n {1*vdd} 211n {1*vdd} 211.1n {0*vdd})
vth2 th2 0 pwl(0 0 71n {0*vdd} 71.1n {1*vdd} 211n {1*vdd} 211.1n {0*vdd})
vth3 th3 0 pwl(0 0 71n {0*vdd} 71.1n {1*vdd} 351n {1*vdd} 351.1n {0*vdd})
vth4 th4 0 pwl(0 0 71n {0*vdd} 71.1n {1*vdd} 211n {1*vdd} 211.1n {0*vdd})
vth5 th5 0 pwl(0 0 71n {0*vdd} 71.1n {1*vdd} 211n {1*vdd} 211.1n {0*vdd})
vth6 th6 0 pwl(0 0 71n {0*vdd} 71.1n {1*vdd} 351n {1*vdd} 351.1n {0*vdd})
vth7 th7 0 pwl(0 0 71n {0*vdd} 71.1n {1*vdd} 351n {1*vdd} 351.1n {0*vdd})
vth8 th8 0 pwl(0 0 141n {0*vdd} 141.1n {1*vdd} 211n {1*vdd} 211.1n {0*vdd} 281n {0*vdd} 281.1n {1*vdd} 351n {1*vdd} 351.1n {0*vdd})
vtr0 tr0 0 pwl(0 0 351n {0*vdd} 351.1n {1*vdd} 491n {1*vdd} 491.1n {0*vdd})
vtr1 tr1 0 pwl(0 0 351n {0*vdd} 351.1n {1*vdd} 491n {1*vdd} 491.1n {0*vdd})
vtr2 tr2 0 pwl(0 0 351n {0*vdd} 351.1n {1*vdd} 491n {1*vdd} 491.1n {0*vdd})
vtr3 tr3 0 pwl(0 0 351n {0*vdd} 351.1n {1*vdd} 491n {1*vdd} 491.1n {0*vdd})
vtr4 tr4 0 pwl(0 0 351n {0*vdd} 351.1n {1*vdd} 491n {1*vdd} 491.1n {0*vdd})
vtr5 tr5 0 pwl(0 0 421n {0*vdd} 421.1n {1*vdd} 491n {1*vdd} 491.1n {0*vdd})

* input ramps up then down in each set, so the preamp lag averages out
vdif dif 0 pwl(0 0 1n -0.75 11n -0.75 41n 0.75 71n -0.75 81n -0.75 111n 0.75 141n -0.75 151n -0.75 181n 0.75 211n -0.75 221n -0.75 251n 0.75 281n -0.75 291n -0.75 321n 0.75 351n -0.75 361n -0.75 391n 0.75 421n -0.75 431n -0.75 461n 0.75 491n -0.75 501n -0.75 531n 0.75 561n -0.75)

* blocks under test
xspec in_p in_n ck_p ck_n sel_p sel_n d_p d_n
+ thp0 thp1 thp2 thp3 thp4 thp5 thp6 thp7 thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7
+ trp0 trp1 trp2 trp3 trp4 trp5 trm0 trm1 trm2 trm3 trm4 trm5 nbias vcc_spec vdd_spec 0 spec_pair
xerr in_p in_n ck_p ck_n e_p e_n th0 th1 th2 th3 th4 th5 th6 th7 th8
+ tr0 tr1 tr2 tr3 tr4 tr5 nbias vcc_err vdd_err 0 err_sampler

.control
set noaskquit
echo "static: operating point"
op
let spec_ma = -1000 * i(vcc_spec)
let spec_vdd_ma = -1000 * i(vdd_spec)
let err_ma = -1000 * i(vcc_err)
let err_vdd_ma = -1000 * i(vdd_err)
print spec_ma spec_vdd_ma err_ma err_vdd_ma

echo "static: ramping the input through eight code sets"
tran 0.2n 561n 0 0.2n
let dp = v(xspec.plus_amp_p) - v(xspec.plus_amp_n)
let dm = v(xspec.minus_amp_p) - v(xspec.minus_amp_n)
let de = v(xerr.amp_p) - v(xerr.amp_n)
let cp = (v(xspec.plus_amp_p) + v(xspec.plus_amp_n)) / 2
let ce = (v(xerr.amp_p) + v(xerr.amp_n)) / 2
let lag = vector(8)
let tp = vector(8)
let tm = vector(8)
let te = vector(8)
let cmp = vector(8)
let cme = vector(8)

* thresholds, input referred, per code set
meas tran up find v(dif) when dp=0 rise=1 td=11n
meas tran down find v(dif) when dp=0 fall=1 td=41n
let lag[0] = up - down
let tp[0] = (up + down) / 2
meas tran up find v(dif) when dm=0 rise=1 td=11n
meas tran down find v(dif) when dm=0 fall=1 td=41n
let tm[0] = (up + down) / 2
meas tran up find v(dif) when de=0 rise=1 td=11n
meas tran down find v(dif) when de=0 fall=1 td=41n
let te[0] = (up + down) / 2
meas tran x find cp when dp=0 rise=1 td=11n
let cmp[0] = x
meas tran x find ce when de=0 rise=1 td=11n
let cme[0] = x
meas tran up find v(dif) when dp=0 rise=1 td=81n
meas tran down find v(dif) when dp=0 fall=1 td=111n
let lag[1] = up - down
let tp[1] = (up + down) / 2
meas tran up find v(dif) when dm=0 rise=1 td=81n
meas tran down find v(dif) when dm=0 fall=1 td=111n
let tm[1] = (up + down) / 2
meas tran up find v(dif) when de=0 rise=1 td=81n
meas tran down find v(dif) when de=0 fall=1 td=111n
let te[1] = (up + down) / 2
meas tran x find cp when dp=0 rise=1 td=81n
let cmp[1] = x
meas tran x find ce when de=0 rise=1 td=81n
let cme[1] = x
meas tran up find v(dif) when dp=0 rise=1 td=151n
meas tran down find v(dif) when dp=0 fall=1 td=181n
let lag[2] = up - down
let tp[2] = (up + down) / 2
meas tran up find v(dif) when dm=0 rise=1 td=151n
meas tran down find v(dif) when dm=0 fall=1 td=181n
let tm[2] = (up + down) / 2
meas tran up find v(dif) when de=0 rise=1 td=151n
meas tran down find v(dif) when de=0 fall=1 td=181n
let te[2] = (up + down) / 2
meas tran x find cp when dp=0 rise=1 td=151n
let cmp[2] = x
meas tran x find ce when de=0 rise=1 td=151n
let cme[2] = x
meas tran up find v(dif) when dp=0 rise=1 td=221n
meas tran down find v(dif) when dp=0 fall=1 td=251n
let lag[3] = up - down
let tp[3] = (up + down) / 2
meas tran up find v(dif) when dm=0 rise=1 td=221n
meas tran down find v(dif) when dm=0 fall=1 td=251n
let tm[3] = (up + down) / 2
meas tran up find v(dif) when de=0 rise=1 td=221n
meas tran down find v(dif) when de=0 fall=1 td=251n
let te[3] = (up + down) / 2
meas tran x find cp when dp=0 rise=1 td=221n
let cmp[3] = x
meas tran x find ce when de=0 rise=1 td=221n
let cme[3] = x
meas tran up find v(dif) when dp=0 rise=1 td=291n
meas tran down find v(dif) when dp=0 fall=1 td=321n
let lag[4] = up - down
let tp[4] = (up + down) / 2
meas tran up find v(dif) when dm=0 rise=1 td=291n
meas tran down find v(dif) when dm=0 fall=1 td=321n
let tm[4] = (up + down) / 2
meas tran up find v(dif) when de=0 rise=1 td=291n
meas tran down find v(dif) when de=0 fall=1 td=321n
let te[4] = (up + down) / 2
meas tran x find cp when dp=0 rise=1 td=291n
let cmp[4] = x
meas tran x find ce when de=0 rise=1 td=291n
let cme[4] = x
meas tran up find v(dif) when dp=0 rise=1 td=361n
meas tran down find v(dif) when dp=0 fall=1 td=391n
let lag[5] = up - down
let tp[5] = (up + down) / 2
meas tran up find v(dif) when dm=0 rise=1 td=361n
meas tran down find v(dif) when dm=0 fall=1 td=391n
let tm[5] = (up + down) / 2
meas tran up find v(dif) when de=0 rise=1 td=361n
meas tran down find v(dif) when de=0 fall=1 td=391n
let te[5] = (up + down) / 2
meas tran x find cp when dp=0 rise=1 td=361n
let cmp[5] = x
meas tran x find ce when de=0 rise=1 td=361n
let cme[5] = x
meas tran up find v(dif) when dp=0 rise=1 td=431n
meas tran down find v(dif) when dp=0 fall=1 td=461n
let lag[6] = up - down
let tp[6] = (up + down) / 2
meas tran up find v(dif) when dm=0 rise=1 td=431n
meas tran down find v(dif) when dm=0 fall=1 td=461n
let tm[6] = (up + down) / 2
meas tran up find v(dif) when de=0 rise=1 td=431n
meas tran down find v(dif) when de=0 fall=1 td=461n
let te[6] = (up + down) / 2
meas tran x find cp when dp=0 rise=1 td=431n
let cmp[6] = x
meas tran x find ce when de=0 rise=1 td=431n
let cme[6] = x
meas tran up find v(dif) when dp=0 rise=1 td=501n
meas tran down find v(dif) when dp=0 fall=1 td=531n
let lag[7] = up - down
let tp[7] = (up + down) / 2
meas tran up find v(dif) when dm=0 rise=1 td=501n
meas tran down find v(dif) when dm=0 fall=1 td=531n
let tm[7] = (up + down) / 2
meas tran up find v(dif) when de=0 rise=1 td=501n
meas tran down find v(dif) when de=0 fall=1 td=531n
let te[7] = (up + down) / 2
meas tran x find cp when dp=0 rise=1 td=501n
let cmp[7] = x
meas tran x find ce when de=0 rise=1 td=501n
let cme[7] = x
print lag tp tm te

* figures
let th_lsb_mv = 1000 * (tp[1] - tp[2]) / 128
let th_lsb_minus_mv = 1000 * (tm[2] - tm[1]) / 128
let th_full_lsb_mv = 1000 * (tp[3] - tp[4]) / 254
let th_one_mv = 1000 * (tp[7] - tp[0])
let trim_lsb_mv = 1000 * (tp[5] - tp[6]) / 32
let trim_lsb_err_mv = 1000 * (te[5] - te[6]) / 62
let err_plus_mv = 1000 * te[1]
let err_minus_mv = 1000 * te[2]
let err_reach_mv = min(abs(err_plus_mv), abs(err_minus_mv))
let err_lsb_mv = 1000 * (te[1] - te[2]) / 510
let err_lsb_400_mv = 1000 * (te[3] - te[4]) / 400
let offset_mv = 1000 * max(max(abs(tp[0]), abs(tm[0])), abs(te[0]))
let cm_shift_spec_mv = 1000 * (cmp[3] - cmp[0])
let cm_shift_err_mv = 1000 * (cme[1] - cme[0])
print th_lsb_mv th_lsb_minus_mv th_full_lsb_mv th_one_mv trim_lsb_mv trim_lsb_err_mv
print err_plus_mv err_minus_mv err_reach_mv err_lsb_mv err_lsb_400_mv offset_mv
print cm_shift_spec_mv cm_shift_err_mv
.endc
.end
