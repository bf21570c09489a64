Speculative pair decisions, sensitivity and select delay
.include header.spice
.include cells.spice
.option warn=1 rshunt=1e12 method=gear
.param ckcm={vcc-0.85}
.param alpha_plus=0.128 alpha_minus=-0.128

* supplies and bias stand-in
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vcc_dut vcc vcc_dut 0
vdd_dut vdd vdd_dut 0
ibias vcc nbias 100u
xm_bias nbias nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u

* 5 GHz clock, rising crossings at 300 ps + k * 200 ps
vck_p ckp_src 0 pulse({ckcm-0.15} {ckcm+0.15} 290p 20p 20p 80p 200p)
vck_n ckn_src 0 pulse({ckcm+0.15} {ckcm-0.15} 290p 20p 20p 80p 200p)
rck_p ckp_src ck_p 50
rck_n ckn_src ck_n 50

* input from the CTLE, one level per sampling instant, 30 ps edges
* Levels sit around the thresholds that the first short run finds, because the DAC gain is only known to about 15 %.
vcm cm 0 {vcc-0.45}
vdif dif 0 pwl(0 {alpha_plus+0.06} 385p {alpha_plus+0.06} 415p {alpha_plus-0.06} 585p {alpha_plus-0.06} 615p {alpha_plus+0.06} 785p {alpha_plus+0.06} 815p {alpha_plus-0.06} 985p {alpha_plus-0.06} 1015p {alpha_plus+0.01} 1185p {alpha_plus+0.01} 1215p {alpha_plus-0.01} 1385p {alpha_plus-0.01} 1415p {alpha_plus+0.01} 1585p {alpha_plus+0.01} 1615p {alpha_plus-0.01} 1785p {alpha_plus-0.01} 1815p {alpha_plus+0.01} 1985p {alpha_plus+0.01} 2015p {alpha_plus-0.01} 2185p {alpha_plus-0.01} 2215p {alpha_plus+0.004} 2385p {alpha_plus+0.004} 2415p {alpha_plus-0.004} 2585p {alpha_plus-0.004} 2615p {alpha_plus+0.004} 2785p {alpha_plus+0.004} 2815p {alpha_plus-0.004} 2985p {alpha_plus-0.004} 3015p {alpha_plus+0.004} 3185p {alpha_plus+0.004} 3215p {alpha_plus-0.004} 3385p {alpha_plus-0.004} 3415p {alpha_plus+0.002} 3585p {alpha_plus+0.002} 3615p {alpha_plus-0.002} 3785p {alpha_plus-0.002} 3815p {alpha_plus+0.002} 3985p {alpha_plus+0.002} 4015p {alpha_plus-0.002} 4185p {alpha_plus-0.002} 4215p {alpha_plus+0.002} 4385p {alpha_plus+0.002} 4415p {alpha_plus-0.002} 4585p {alpha_plus-0.002} 4615p {alpha_plus+0.001} 4785p {alpha_plus+0.001} 4815p {alpha_plus-0.001} 4985p {alpha_plus-0.001} 5015p {alpha_plus+0.001} 5185p {alpha_plus+0.001} 5215p {alpha_plus-0.001} 5385p {alpha_plus-0.001} 5415p {alpha_plus+0.001} 5585p {alpha_plus+0.001} 5615p {alpha_plus-0.001} 5785p {alpha_plus-0.001} 5815p {alpha_minus+0.01} 5985p {alpha_minus+0.01} 6015p {alpha_minus-0.01} 6185p {alpha_minus-0.01} 6215p {alpha_minus+0.01} 6385p {alpha_minus+0.01} 6415p {alpha_minus-0.01} 6585p {alpha_minus-0.01} 6615p {alpha_minus+0.01} 6785p {alpha_minus+0.01} 6815p {alpha_minus-0.01} 6985p {alpha_minus-0.01} 7015p 0 7185p 0 7215p 0 7385p 0 7415p 0 7585p 0 7615p 0 7785p 0 7815p 0 7985p 0 8015p 0 8185p 0 8215p 0 8385p 0 8415p 0)
ep src_p cm dif 0 0.5
en src_n cm dif 0 -0.5
rs_p src_p in_p 200
rs_n src_n in_n 200
xw_in_p in_p 0 cparasitic c=30f
xw_in_n in_n 0 cparasitic c=30f

* select from the other phase, 25 ps after each rising crossing
vsel_p selp_src 0 pwl(0p {vcc-0.3+0.3*1} 5915p {vcc-0.3+0.3*1} 5935p {vcc-0.3+0.3*0} 7315p {vcc-0.3+0.3*0} 7335p {vcc-0.3+0.3*1} 7515p {vcc-0.3+0.3*1} 7535p {vcc-0.3+0.3*0} 7715p {vcc-0.3+0.3*0} 7735p {vcc-0.3+0.3*1} 7915p {vcc-0.3+0.3*1} 7935p {vcc-0.3+0.3*0} 8115p {vcc-0.3+0.3*0} 8135p {vcc-0.3+0.3*1} 8315p {vcc-0.3+0.3*1} 8335p {vcc-0.3+0.3*0} 8515p {vcc-0.3+0.3*0} 8535p {vcc-0.3+0.3*1})
vsel_n seln_src 0 pwl(0p {vcc-0.3*1} 5915p {vcc-0.3*1} 5935p {vcc-0.3*0} 7315p {vcc-0.3*0} 7335p {vcc-0.3*1} 7515p {vcc-0.3*1} 7535p {vcc-0.3*0} 7715p {vcc-0.3*0} 7735p {vcc-0.3*1} 7915p {vcc-0.3*1} 7935p {vcc-0.3*0} 8115p {vcc-0.3*0} 8135p {vcc-0.3*1} 8315p {vcc-0.3*1} 8335p {vcc-0.3*0} 8515p {vcc-0.3*0} 8535p {vcc-0.3*1})
rsel_p selp_src sel_p 250
rsel_n seln_src sel_n 250

* thresholds +64 and -64 codes, trims 0
vhi hi 0 {vdd}
vlo lo 0 0

xspec in_p in_n ck_p ck_n sel_p sel_n d_p d_n
+ lo lo lo lo lo lo hi lo lo lo lo lo lo lo hi hi
+ lo lo lo lo lo lo lo lo lo lo lo lo nbias vcc_dut vdd_dut 0 spec_pair

* load: retimer input pair and wire
xq_next_p next_n d_p next_tail 0 npn13G2 Nx=1
xq_next_n next_p d_n next_tail 0 npn13G2 Nx=1
xm_next next_tail nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=12 ad=2.9p as=2.9p pd=20.58u ps=20.58u
r_next_p vcc next_p 250
r_next_n vcc next_n 250
xw_d_p d_p 0 cparasitic c=20f
xw_d_n d_n 0 cparasitic c=20f


.control
set noaskquit
compose expect values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose first values 4 10 16 22 28 34
compose last values 9 15 21 27 33 41
compose overdrive values 10 4 2 1 10 0

* find both thresholds from the preamp outputs of the four settling bits
echo "tran: locating the thresholds"
tran 1p 1n
let pd = v(xspec.plus_amp_p) - v(xspec.plus_amp_n)
let md = v(xspec.minus_amp_p) - v(xspec.minus_amp_n)
meas tran p_hi find pd at=700p
meas tran p_lo find pd at=500p
meas tran m_hi find md at=700p
meas tran m_lo find md at=500p
let alpha_plus_mv = 1000 * (0.128 + 0.06 - 0.12 * p_hi / (p_hi - p_lo))
let alpha_minus_mv = 1000 * (0.128 + 0.06 - 0.12 * m_hi / (m_hi - m_lo))
print alpha_plus_mv alpha_minus_mv
let value = alpha_plus_mv / 1000
set value = "$&value"
alterparam alpha_plus = $value
let value = alpha_minus_mv / 1000
set value = "$&value"
alterparam alpha_minus = $value
reset

echo "tran: 42 decisions"
tran 1p 8.7n
let dd = v(d_p) - v(d_n)
let qd = v(xspec.plus_q_p) - v(xspec.plus_q_n)
let ckd = v(ck_p) - v(ck_n)
let sd = v(sel_p) - v(sel_n)

* check every decision
let errors = 0 * vector(6)
let j = 4
while j < 42
  let tq = 450p + j * 200p
  meas tran dv find dd at=$&tq
  let s = 0
  while j > last[s]
    let s = s + 1
  end
  if (dv > 0) ne (expect[j] > 0)
    let errors[s] = errors[s] + 1
  end
  let j = j + 1
end
let errors_10mv = errors[0]
let errors_4mv = errors[1]
let errors_2mv = errors[2]
let errors_1mv = errors[3]
let errors_minus = errors[4]
let errors_select = errors[5]
let sensitivity_mv = 100
if errors[0] = 0
  let sensitivity_mv = 10
  if errors[1] = 0
    let sensitivity_mv = 4
    if errors[2] = 0
      let sensitivity_mv = 2
      if errors[3] = 0
        let sensitivity_mv = 1
      end
    end
  end
end
print errors_10mv errors_4mv errors_2mv errors_1mv errors_minus errors_select sensitivity_mv

* clock to output on the 10 mV bits
echo "tran: delays"
let tcq_max = 0
let tff_max = 0
let j = 5
while j < 10
  let nclk = j + 1
  let tstart = 280p + j * 200p
  meas tran tclk when ckd=0 rise=$&nclk
  meas tran tq when qd=0 td=$&tstart cross=1
  meas tran td when dd=0 td=$&tstart cross=1
  if (td - tclk) > tcq_max
    let tcq_max = td - tclk
  end
  if (tq - tclk) > tff_max
    let tff_max = tq - tclk
  end
  let j = j + 1
end
let clk_to_d_ps = 1e12 * tcq_max
let clk_to_q_ps = 1e12 * tff_max

* select to output while both samplers hold
let sel_max = 0
let j = 35
while j < 42
  let tstart = 280p + j * 200p
  meas tran ts when sd=0 td=$&tstart cross=1
  meas tran td when dd=0 td=$&tstart cross=1
  if (td - ts) > sel_max
    let sel_max = td - ts
  end
  let j = j + 1
end
let sel_to_d_ps = 1e12 * sel_max
let swing_mv = 1000 * (vecmax(v(d_p)) - vecmin(v(d_p)))
let supply_ma = -1000 * mean(i(vcc_dut))
let vdd_ma = -1000 * mean(i(vdd_dut))
print clk_to_q_ps clk_to_d_ps sel_to_d_ps swing_mv supply_ma vdd_ma

* tail headroom, Vds less Vdsat at the worst instant
let margins = vector(9)
let margins[0] = vecmin(v(xspec.plus_master_tail)) - @n.xspec.xm_plus_master_tail.nsg13_hv_nmos[vdss]
let margins[1] = vecmin(v(xspec.plus_slave_tail)) - @n.xspec.xm_plus_slave_tail.nsg13_hv_nmos[vdss]
let margins[2] = vecmin(v(xspec.minus_master_tail)) - @n.xspec.xm_minus_master_tail.nsg13_hv_nmos[vdss]
let margins[3] = vecmin(v(xspec.minus_slave_tail)) - @n.xspec.xm_minus_slave_tail.nsg13_hv_nmos[vdss]
let margins[4] = vecmin(v(xspec.mux_tail)) - @n.xspec.xm_mux_tail.nsg13_hv_nmos[vdss]
let margins[5] = vecmin(v(xspec.plus_emit_p)) - @n.xspec.xm_plus_tail_p.nsg13_hv_nmos[vdss]
let margins[6] = vecmin(v(xspec.minus_emit_n)) - @n.xspec.xm_minus_tail_n.nsg13_hv_nmos[vdss]
let margins[7] = vecmin(v(xspec.plus_th_bus)) - @n.xspec.xm_plus_thp6_signal.nsg13_hv_nmos[vdss]
let margins[8] = vecmin(v(xspec.shift_p)) - @n.xspec.xm_shift_p.nsg13_hv_nmos[vdss]
let tail_margin_mv = 1000 * vecmin(margins)
print margins tail_margin_mv

* largest collector-emitter voltage awake
let peaks = vector(8)
let peaks[0] = vecmax(v(xspec.plus_amp_n) - v(xspec.plus_emit_p))
let peaks[1] = vecmax(v(xspec.plus_master_track) - v(xspec.plus_master_tail))
let peaks[2] = vecmax(v(xspec.plus_master_hold) - v(xspec.plus_master_tail))
let peaks[3] = vecmax(v(vcc_dut) - v(xspec.plus_slave_track))
let peaks[4] = vecmax(v(xspec.mux_plus) - v(xspec.mux_tail))
let peaks[5] = vecmax(v(d_p) - v(xspec.mux_plus))
let peaks[6] = vecmax(v(vcc_dut) - v(xspec.plus_th_bus))
let peaks[7] = vecmax(v(vcc_dut) - v(xspec.plus_dump_bus))
let vce_awake_v = vecmax(peaks)
print vce_awake_v

* cut the tails and check again
echo "tran: asleep"
alter ibias dc=0
op
let peaks = vector(8)
let peaks[0] = v(xspec.plus_amp_n) - v(xspec.plus_emit_p)
let peaks[1] = v(xspec.plus_master_track) - v(xspec.plus_master_tail)
let peaks[2] = v(xspec.plus_master_hold) - v(xspec.plus_master_tail)
let peaks[3] = v(vcc_dut) - v(xspec.plus_slave_track)
let peaks[4] = v(xspec.mux_plus) - v(xspec.mux_tail)
let peaks[5] = v(d_p) - v(xspec.mux_plus)
let peaks[6] = v(vcc_dut) - v(xspec.plus_th_bus)
let peaks[7] = v(vcc_dut) - v(xspec.plus_dump_bus)
let vce_asleep_v = vecmax(peaks)
let sleep_ua = -1e6 * i(vcc_dut)
print v(nbias) vce_asleep_v sleep_ua
.endc
.end
