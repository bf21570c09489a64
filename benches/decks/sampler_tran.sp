Sampler decisions, clock-to-q and select delay
.include header.spice
.include cells.spice
.option warn=1 method=gear
.param ckcm={vcc-1.05}

* supplies and bias stand-in
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vcc_pair vcc vcc_pair 0
vcc_err vcc vcc_err 0
vdd_pair vdd vdd_pair 0
vdd_err vdd vdd_err 0
ibias vcc nbias 100u
xm_bias nbias nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.6u ps=20.6u

* 5 GHz clock, rising crossings at 300 ps + n * 200 ps
vck_p ckp_src 0 pulse({ckcm-0.15} {ckcm+0.15} 290p 20p 20p 80p 200p)
vck_n ckn_src 0 pulse({ckcm+0.15} {ckcm-0.15} 290p 20p 20p 80p 200p)
rck_p ckp_src ck_p 50
rck_n ckn_src ck_n 50

* input, one level per 100 ps, 10 mV either side of +20, -20 and +300 mV
* The window before each sample sits on the other side of the threshold, so the preamp must recover in one UI.
vcm cm 0 {vcc-0.45}
vdif dif 0 pwl(0 0.01 240p 0.01 260p 0.03 340p 0.03 360p 0.03 440p 0.03 460p 0.01 
+ 540p 0.01 560p 0.01 640p 0.01 660p 0.03 740p 0.03 760p 0.01 840p 0.01 860p 0.03 
+ 940p 0.03 960p 0.03 1040p 0.03 1060p 0.01 1140p 0.01 1160p 0.03 1240p 0.03 1260p 0.01 
+ 1340p 0.01 1360p 0.01 1440p 0.01 1460p 0.03 1540p 0.03 1560p 0.03 1640p 0.03 1660p 0.01 
+ 1740p 0.01 1760p 0.01 1840p 0.01 1860p 0.03 1940p 0.03 1960p 0.03 2040p 0.03 2060p 0.01 
+ 2140p 0.01 2160p -0.03 2240p -0.03 2260p -0.01 2340p -0.01 2360p -0.01 2440p -0.01 2460p -0.03 
+ 2540p -0.03 2560p -0.03 2640p -0.03 2660p -0.01 2740p -0.01 2760p -0.03 2840p -0.03 2860p -0.01 
+ 2940p -0.01 2960p -0.01 3040p -0.01 3060p -0.03 3140p -0.03 3160p -0.01 3240p -0.01 3260p -0.03 
+ 3340p -0.03 3360p -0.03 3440p -0.03 3460p -0.01 3540p -0.01 3560p -0.01 3640p -0.01 3660p -0.03 
+ 3740p -0.03 3760p -0.03 3840p -0.03 3860p -0.01 3940p -0.01 3960p -0.01 4040p -0.01 4060p -0.03 
+ 4140p -0.03 4160p 0.29 4240p 0.29 4260p 0.31 4340p 0.31 4360p 0.31 4440p 0.31 4460p 0.29 
+ 4540p 0.29 4560p 0.29 4640p 0.29 4660p 0.31 4740p 0.31 4760p 0.29 4840p 0.29 4860p 0.31 
+ 4940p 0.31 4960p 0.31 5040p 0.31 5060p 0.29 5140p 0.29 5160p 0.31 5240p 0.31 5260p 0.29 
+ 5340p 0.29 5360p 0.29 5440p 0.29 5460p 0.31 5540p 0.31 5560p 0.31 5640p 0.31 5660p 0.29 
+ 5740p 0.29 5760p 0.29 5840p 0.29 5860p 0.31 5940p 0.31 5960p 0.31 6040p 0.31 6060p 0.29 
+ 6140p 0.29 6160p 0 6240p 0 6260p 0 6340p 0 6360p 0 6440p 0 6460p 0 6540p 0 6560p 0 6640p 0 6660p 0 
+ 6740p 0 6760p 0 6840p 0 6860p 0 6940p 0 6960p 0 7040p 0 7060p 0 7140p 0 7160p 0 7240p 0 7260p 0)
ein_p src_p cm dif 0 0.5
ein_n src_n cm dif 0 -0.5
rin_p src_p in_p 100
rin_n src_n in_n 100
xw_in_p in_p 0 cparasitic c=30f
xw_in_n in_n 0 cparasitic c=30f

* select high, then toggling one UI after each rising crossing
vsel_p selp_src 0 pwl(0 {vcc} 6390p {vcc} 6410p {vcc-0.3} 6590p {vcc-0.3} 6610p {vcc} 6790p {vcc}
+ 6810p {vcc-0.3} 6990p {vcc-0.3} 7010p {vcc} 7190p {vcc} 7210p {vcc-0.3})
vsel_n seln_src 0 pwl(0 {vcc-0.3} 6390p {vcc-0.3} 6410p {vcc} 6590p {vcc} 6610p {vcc-0.3} 6790p {vcc-0.3}
+ 6810p {vcc} 6990p {vcc} 7010p {vcc-0.3} 7190p {vcc-0.3} 7210p {vcc})
rsel_p selp_src sel_p 250
rsel_n seln_src sel_n 250
xw_sel_p sel_p 0 cparasitic c=20f
xw_sel_n sel_n 0 cparasitic c=20f

* thresholds +10, -10 and +150 codes, trims 0
vhi hi 0 {vdd}
vlo lo 0 0
xpair in_p in_n ck_p ck_n sel_p sel_n d_p d_n lo hi lo hi lo lo lo lo
+ lo hi lo hi lo lo lo hi lo lo lo lo lo lo lo lo lo lo lo
+ lo nbias vcc_pair vdd_pair 0 spec_pair
xerr in_p in_n ck_p ck_n e_p e_n lo hi hi lo hi lo lo hi lo lo lo lo
+ lo lo lo nbias vcc_err vdd_err 0 err_sampler

* mux output load, retimer input pair
xq_next_p next_n d_p next_tail 0 npn13G2 Nx=1
xq_next_n next_p d_n next_tail 0 npn13G2 Nx=1
xm_next next_tail nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=12 ad=2.9p as=2.9p pd=20.6u ps=20.6u
xr_next_p vcc next_p 0 rppd w=2u l=1.65u
xr_next_n vcc next_n 0 rppd w=2u l=1.65u
xw_d_p d_p 0 cparasitic c=20f
xw_d_n d_n 0 cparasitic c=20f

* error output load, one latch pair
xq_load_p load_n e_p load_tail 0 npn13G2 Nx=1
xq_load_n load_p e_n load_tail 0 npn13G2 Nx=1
xm_load load_tail nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=12 ad=2.9p as=2.9p pd=20.6u ps=20.6u
xr_load_p vcc load_p 0 rppd w=2u l=1.65u
xr_load_n vcc load_n 0 rppd w=2u l=1.65u
xw_e_p e_p 0 cparasitic c=20f
xw_e_n e_n 0 cparasitic c=20f

.control
set noaskquit
compose expect values 1 0 1 1 0 0 1 0 1 0

echo "tran: 36 clock periods"
tran 1p 7.5n
let ckd = v(ck_p) - v(ck_n)
let plus_q = v(xpair.plus_q_p) - v(xpair.plus_q_n)
let minus_q = v(xpair.minus_q_p) - v(xpair.minus_q_n)
let error_q = v(e_p) - v(e_n)
let dd = v(d_p) - v(d_n)
let sd = v(sel_p) - v(sel_n)

* check every decision 150 ps after its clock edge
let errors = 0
let n = 0
while n < 30
  let tq = 450p + n * 200p
  let bit = expect[n % 10]
  if n < 10
    meas tran out find plus_q at=$&tq
    meas tran out_d find dd at=$&tq
    if (out_d > 0) ne (bit > 0)
      let errors = errors + 1
    end
  end
  if n >= 10
    meas tran out find minus_q at=$&tq
  end
  if n >= 20
    meas tran out find error_q at=$&tq
  end
  if (out > 0) ne (bit > 0)
    let errors = errors + 1
  end
  let n = n + 1
end
let sensitivity_ok = 0
if errors = 0
  let sensitivity_ok = 1
end
print errors sensitivity_ok

* clock to q on every toggling decision
let tcq = 0
let tcd = 0
let te = 0
let n = 1
while n < 30
  if expect[n % 10] ne expect[(n - 1) % 10]
    let tclk = 300p + n * 200p
    let tstart = tclk - 10p
    if n < 10
      meas tran tout when plus_q=0 td=$&tstart cross=1
      meas tran tdout when dd=0 td=$&tstart cross=1
      if tout - tclk > tcq
        let tcq = tout - tclk
      end
      if tdout - tclk > tcd
        let tcd = tdout - tclk
      end
    end
    if n >= 20
      meas tran tout when error_q=0 td=$&tstart cross=1
      if tout - tclk > te
        let te = tout - tclk
      end
    end
  end
  let n = n + 1
end
let clk_to_q_ps = 1e12 * tcq
let clk_to_d_ps = 1e12 * tcd
let clk_to_e_ps = 1e12 * te

* select to mux output
let tsd = 0
let n = 0
while n < 5
  let tstart = 6390p + n * 200p
  meas tran tsel when sd=0 td=$&tstart cross=1
  meas tran tdout when dd=0 td=$&tstart cross=1
  if tdout - tsel > tsd
    let tsd = tdout - tsel
  end
  let n = n + 1
end
let sel_to_d_ps = 1e12 * tsd
print clk_to_q_ps clk_to_d_ps clk_to_e_ps sel_to_d_ps

* supply and dynamic headroom
let pair_ma = 1000 * mean(i(vcc_pair))
let err_ma = 1000 * mean(i(vcc_err))
let m = vector(4)
let m[0] = vecmin(v(xpair.plus_master_tail)) - @n.xpair.xm_plus_master_tail.nsg13_hv_nmos[vdss]
let m[1] = vecmin(v(xpair.mux_tail)) - @n.xpair.xm_mux_tail.nsg13_hv_nmos[vdss]
let m[2] = vecmin(v(xerr.slave_tail)) - @n.xerr.xm_slave_tail.nsg13_hv_nmos[vdss]
let m[3] = vecmin(v(xpair.plus_emit_n)) - @n.xpair.xm_plus_tail_n.nsg13_hv_nmos[vdss]
let tail_margin_mv = 1000 * vecmin(m)
let c = vector(5)
let c[0] = vecmax(v(xpair.plus_amp_n) - v(xpair.plus_emit_p))
let c[1] = vecmax(v(xpair.plus_master_n) - v(xpair.plus_master_track))
let c[2] = vecmax(v(xpair.plus_master_track) - v(xpair.plus_master_tail))
let c[3] = vecmax(v(d_p) - v(xpair.mux_plus))
let c[4] = vecmax(v(xerr.amp_p) - v(xerr.emit_n))
let vce_awake_v = vecmax(c)
print pair_ma err_ma tail_margin_mv vce_awake_v
.endc
.end
