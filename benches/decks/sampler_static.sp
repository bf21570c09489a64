Sampler operating points, DAC transfer and headroom
.include header.spice
.include cells.spice
.option warn=1
.param ckcm={vcc-0.85}
.param thp=0 thm=0 trp=0 trm=0 eth=0 etr=0
.func bit(code, k) {vdd*(floor(abs(code)/2**k) - 2*floor(abs(code)/2**(k+1)))}
.func sign(code) {code < 0 ? vdd : 0}

* supplies and bias stand-in
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vcc_pair vcc vcc_pair 0
vcc_err vcc vcc_err 0
vdd_pair vdd vdd_pair 0
vdd_err vdd vdd_err 0
ibias vcc nbias 100u
xm_bias nbias nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.6u ps=20.6u

* clock held low, so both master latches track
vck_p ckp_src 0 {ckcm-0.15}
vck_n ckn_src 0 {ckcm+0.15}
rck_p ckp_src ck_p 50
rck_n ckn_src ck_n 50

* input from the CTLE
vcm cm 0 {vcc-0.45}
vdif dif 0 0
ein_p src_p cm dif 0 0.5
ein_n src_n cm dif 0 -0.5
rin_p src_p in_p 100
rin_n src_n in_n 100

* codes, signed integers on sign-magnitude pins
vthp0 thp0 0 {bit(thp,0)}
vthp1 thp1 0 {bit(thp,1)}
vthp2 thp2 0 {bit(thp,2)}
vthp3 thp3 0 {bit(thp,3)}
vthp4 thp4 0 {bit(thp,4)}
vthp5 thp5 0 {bit(thp,5)}
vthp6 thp6 0 {bit(thp,6)}
vthp7 thp7 0 {sign(thp)}
vthm0 thm0 0 {bit(thm,0)}
vthm1 thm1 0 {bit(thm,1)}
vthm2 thm2 0 {bit(thm,2)}
vthm3 thm3 0 {bit(thm,3)}
vthm4 thm4 0 {bit(thm,4)}
vthm5 thm5 0 {bit(thm,5)}
vthm6 thm6 0 {bit(thm,6)}
vthm7 thm7 0 {sign(thm)}
vtrp0 trp0 0 {bit(trp,0)}
vtrp1 trp1 0 {bit(trp,1)}
vtrp2 trp2 0 {bit(trp,2)}
vtrp3 trp3 0 {bit(trp,3)}
vtrp4 trp4 0 {bit(trp,4)}
vtrp5 trp5 0 {sign(trp)}
vtrm0 trm0 0 {bit(trm,0)}
vtrm1 trm1 0 {bit(trm,1)}
vtrm2 trm2 0 {bit(trm,2)}
vtrm3 trm3 0 {bit(trm,3)}
vtrm4 trm4 0 {bit(trm,4)}
vtrm5 trm5 0 {sign(trm)}
veth0 eth0 0 {bit(eth,0)}
veth1 eth1 0 {bit(eth,1)}
veth2 eth2 0 {bit(eth,2)}
veth3 eth3 0 {bit(eth,3)}
veth4 eth4 0 {bit(eth,4)}
veth5 eth5 0 {bit(eth,5)}
veth6 eth6 0 {bit(eth,6)}
veth7 eth7 0 {bit(eth,7)}
veth8 eth8 0 {sign(eth)}
vetr0 etr0 0 {bit(etr,0)}
vetr1 etr1 0 {bit(etr,1)}
vetr2 etr2 0 {bit(etr,2)}
vetr3 etr3 0 {bit(etr,3)}
vetr4 etr4 0 {bit(etr,4)}
vetr5 etr5 0 {sign(etr)}

* samplers, select held high
xpair in_p in_n ck_p ck_n sel_p sel_n d_p d_n thp0 thp1 thp2 thp3 thp4 thp5 thp6 thp7
+ thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7 trp0 trp1 trp2 trp3 trp4 trp5 trm0 trm1 trm2 trm3 trm4
+ trm5 nbias vcc_pair vdd_pair 0 spec_pair
xerr in_p in_n ck_p ck_n e_p e_n eth0 eth1 eth2 eth3 eth4 eth5 eth6 eth7 eth8 etr0 etr1 etr2
+ etr3 etr4 etr5 nbias vcc_err vdd_err 0 err_sampler
vsel_p selp_src 0 {vcc}
vsel_n seln_src 0 {vcc-0.3}
rsel_p selp_src sel_p 250
rsel_n seln_src sel_n 250
xw_sel_p sel_p 0 cparasitic c=20f
xw_sel_n sel_n 0 cparasitic c=20f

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

* code sets: thp thm eth, each with trims 0, +31 and -31
compose set_thp values 7 0 127 (-127)
compose set_thm values (-7) 0 (-127) 127
compose set_eth values 149 0 255 (-255)
compose set_trim values 0 31 (-31)
let converged = 0
let margin_min = 10
let vce_max = 0
let plus_out = vector(12)
let minus_out = vector(12)
let error_out = vector(12)
let pair_ma = 0
let err_ma = 0
let pair_vdd_ua = 0
let err_vdd_ua = 0
let cm_zero = 0
let cm_full = 0
let src_pair_v = 0
let src_err_v = 0

* run every operating point at zero input
let row = 0
while row < 4
  let col = 0
  while col < 3
    let code_p = set_thp[row]
    let code_m = set_thm[row]
    let code_e = set_eth[row]
    let code_t = set_trim[col]
    let k = 3 * row + col
    set value = "$&code_p"
    alterparam thp = $value
    set value = "$&code_m"
    alterparam thm = $value
    set value = "$&code_e"
    alterparam eth = $value
    set value = "$&code_t"
    alterparam trp = $value
    alterparam trm = $value
    alterparam etr = $value
    reset
    echo "op: thp thm eth" $&code_p $&code_m $&code_e "trims" $&code_t
    op
    set point = $curplot

    * tail and DAC cell headroom, Vds less Vdsat
    let m = vector(16)
    let m[0] = v(xpair.plus_emit_p) - @n.xpair.xm_plus_tail_p.nsg13_hv_nmos[vdss]
    let m[1] = v(xpair.minus_emit_n) - @n.xpair.xm_minus_tail_n.nsg13_hv_nmos[vdss]
    let m[2] = v(xpair.plus_master_tail) - @n.xpair.xm_plus_master_tail.nsg13_hv_nmos[vdss]
    let m[3] = v(xpair.plus_slave_tail) - @n.xpair.xm_plus_slave_tail.nsg13_hv_nmos[vdss]
    let m[4] = v(xpair.mux_tail) - @n.xpair.xm_mux_tail.nsg13_hv_nmos[vdss]
    let m[5] = v(xpair.shift_n) - @n.xpair.xm_shift_n.nsg13_hv_nmos[vdss]
    let m[6] = v(xpair.plus_th6_a_src) - @n.xpair.xm_plus_th6_a_cell.nsg13_hv_nmos[vdss]
    let m[7] = v(xpair.plus_th0_b_src) - @n.xpair.xm_plus_th0_b_cell.nsg13_hv_nmos[vdss]
    let m[8] = v(xpair.minus_tr4_a_src) - @n.xpair.xm_minus_tr4_a_cell.nsg13_hv_nmos[vdss]
    let m[9] = v(xerr.emit_p) - @n.xerr.xm_tail_p.nsg13_hv_nmos[vdss]
    let m[10] = v(xerr.emit_n) - @n.xerr.xm_tail_n.nsg13_hv_nmos[vdss]
    let m[11] = v(xerr.master_tail) - @n.xerr.xm_master_tail.nsg13_hv_nmos[vdss]
    let m[12] = v(xerr.th7_a_src) - @n.xerr.xm_th7_a_cell.nsg13_hv_nmos[vdss]
    let m[13] = v(xerr.th7_b_src) - @n.xerr.xm_th7_b_cell.nsg13_hv_nmos[vdss]
    let m[14] = v(xerr.tr0_a_src) - @n.xerr.xm_tr0_a_cell.nsg13_hv_nmos[vdss]
    let m[15] = v(xpair.dac_pgate) - @n.xpair.xm_dac_ref.nsg13_hv_nmos[vdss]
    let margin = vecmin(m)

    * largest collector-emitter voltage
    let c = vector(6)
    let c[0] = v(xpair.plus_amp_n) - v(xpair.plus_emit_p)
    let c[1] = v(xpair.plus_master_n) - v(xpair.plus_master_track)
    let c[2] = v(xpair.plus_master_track) - v(xpair.plus_master_tail)
    let c[3] = v(vcc) - v(xpair.shift_p)
    let c[4] = v(xerr.amp_p) - v(xerr.emit_n)
    let c[5] = v(xerr.master_hold) - v(xerr.master_tail)
    let vce = vecmax(c)
    let plus = v(xpair.plus_amp_p) - v(xpair.plus_amp_n)
    let minus = v(xpair.minus_amp_p) - v(xpair.minus_amp_n)
    let error = v(xerr.amp_p) - v(xerr.amp_n)
    let vcc_pair_ma = 1000 * i(vcc_pair)
    let vcc_err_ma = 1000 * i(vcc_err)
    let vdd_pair_ua = 1e6 * i(vdd_pair)
    let vdd_err_ua = 1e6 * i(vdd_err)
    let cm = (v(xerr.amp_p) + v(xerr.amp_n)) / 2
    let src_pair = v(xpair.plus_th6_a_src)
    let src_err = v(xerr.th7_a_src)
    let alive = v(nbias)

    * keep the results in the constants plot
    setplot const
    if {$point}.alive > 0.5
      let converged = converged + 1
    end
    let plus_out[k] = {$point}.plus
    let minus_out[k] = {$point}.minus
    let error_out[k] = {$point}.error
    if {$point}.margin < margin_min
      let margin_min = {$point}.margin
    end
    if {$point}.vce > vce_max
      let vce_max = {$point}.vce
    end
    if k = 3
      let pair_ma = {$point}.vcc_pair_ma
      let err_ma = {$point}.vcc_err_ma
      let pair_vdd_ua = {$point}.vdd_pair_ua
      let err_vdd_ua = {$point}.vdd_err_ua
      let cm_zero = {$point}.cm
    end
    if k = 6
      let cm_full = {$point}.cm
      let src_pair_v = {$point}.src_pair
      let src_err_v = {$point}.src_err
    end
    let col = col + 1
  end
  let row = row + 1
end
let op_converged = 0
if converged = 12
  let op_converged = 1
end
let tail_margin_mv = 1000 * margin_min
let cm_shift_mv = 1000 * (cm_full - cm_zero)
let vce_awake_v = vce_max
print op_converged
print pair_ma err_ma pair_vdd_ua err_vdd_ua
print tail_margin_mv src_pair_v src_err_v cm_shift_mv vce_awake_v

* preamp gain at code 0, against the zero-input point
echo "op: gain at code 0"
alterparam thp=0
alterparam thm=0
alterparam eth=0
alterparam trp=0
alterparam trm=0
alterparam etr=0
reset
alter vdif dc=0.01
op
set point = $curplot
let plus = v(xpair.plus_amp_p) - v(xpair.plus_amp_n)
let minus = v(xpair.minus_amp_p) - v(xpair.minus_amp_n)
let error = v(xerr.amp_p) - v(xerr.amp_n)
setplot const
let plus_gain = ({$point}.plus - plus_out[3]) / 0.01
let minus_gain = ({$point}.minus - minus_out[3]) / 0.01
let error_gain = ({$point}.error - error_out[3]) / 0.01
print plus_gain minus_gain error_gain

* input-referred DAC steps from the zero-input outputs
let th_lsb_mv = 1000 * (plus_out[9] - plus_out[6]) / plus_gain / 254
let th_lsb_minus_mv = 1000 * (minus_out[6] - minus_out[9]) / minus_gain / 254
let th_lsb_small_mv = 1000 * (minus_out[0] - plus_out[0]) / plus_gain / 14
let th_lsb_err_mv = 1000 * (error_out[9] - error_out[6]) / error_gain / 510
let trim_lsb_mv = 1000 * (plus_out[5] - plus_out[4]) / plus_gain / 62
let trim_lsb_minus_mv = 1000 * (minus_out[5] - minus_out[4]) / minus_gain / 62
let trim_lsb_err_mv = 1000 * (error_out[5] - error_out[4]) / error_gain / 62
print th_lsb_mv th_lsb_minus_mv th_lsb_small_mv th_lsb_err_mv
print trim_lsb_mv trim_lsb_minus_mv trim_lsb_err_mv

* error threshold reach, interpolated between 0 and 500 mV input
echo "op: error reach"
alterparam eth=255
reset
alter vdif dc=0.5
op
set point = $curplot
let error = v(xerr.amp_p) - v(xerr.amp_n)
setplot const
let error_high = 0.5 * error_out[6] / (error_out[6] - {$point}.error)
alterparam eth=-255
reset
alter vdif dc=-0.5
op
set point = $curplot
let error = v(xerr.amp_p) - v(xerr.amp_n)
setplot const
let error_low = -0.5 * error_out[9] / (error_out[9] - {$point}.error)
let err_reach_mv = 1000 * error_high
if -error_low < error_high
  let err_reach_mv = -1000 * error_low
end
print error_high error_low err_reach_mv

* cut the bias and check the largest Vce asleep
echo "op: asleep"
alter vdif dc=0
alter ibias dc=0
op
let c = vector(8)
let c[0] = v(xpair.plus_amp_n) - v(xpair.plus_emit_p)
let c[1] = v(xpair.plus_master_n) - v(xpair.plus_master_track)
let c[2] = v(xpair.plus_master_track) - v(xpair.plus_master_tail)
let c[3] = v(vcc) - v(xpair.shift_p)
let c[4] = v(d_p) - v(xpair.mux_plus)
let c[5] = v(xpair.mux_plus) - v(xpair.mux_tail)
let c[6] = v(xerr.amp_p) - v(xerr.emit_n)
let c[7] = v(xerr.master_hold) - v(xerr.master_tail)
let vce_asleep_v = vecmax(c)
let sleep_ua = 1e6 * (i(vcc_pair) + i(vcc_err) + i(vdd_pair) + i(vdd_err))
print vce_asleep_v sleep_ua
.endc
.end
