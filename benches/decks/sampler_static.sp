Sampler thresholds through the threshold and trim DACs
.include header.spice
.include cells.spice
.option warn=1 method=gear
.param thp=50 thm=-50 trp=0 trm=0 eth=150 etr=0
.func bit(code, k, width) {vdd*(floor((code+2**(width-1))/2**k) - 2*floor((code+2**(width-1))/2**(k+1)))}

* supplies and bias block, vcc and the reference ramped together
* The reference ramps with vcc because 100 uA forced into the bias block from the first instant,
* while vcc was still near zero, left runs stopping with a time step too small as the tails came up,
* each after a NaN from the HBT model's temperature limiter.
vvcc vcc 0 pwl(0 0 5n {vcc})
vvdd vdd 0 {vdd}
iiref vcc iref pwl(0 0 5n 100u)
vsleep sleep 0 0
xbias iref sleep nbias vterm vcas vcc vdd 0 bias

* clock held so both master latches track, at the clock buffer's levels (about vcc - 1.05 V)
vck_p ck_p 0 pwl(0 0 5n {vcc-1.2})
vck_n ck_n 0 pwl(0 0 5n {vcc-0.9})
vsel_p sel_p 0 pwl(0 0 5n {vcc})
vsel_n sel_n 0 pwl(0 0 5n {vcc-0.3})

* input at the CTLE output level, swept from -450 to +450 mV after the bias settles
vcm cm 0 pwl(0 0 5n {vcc-0.45})
vdif dif 0 pwl(0 -0.45 60n -0.45 150n 0.45)
ein_p in_p cm dif 0 0.5
ein_n in_n cm dif 0 -0.5

* codes on offset-binary pins
vthp0 thp0 0 {bit(thp, 0, 7)}
vthp1 thp1 0 {bit(thp, 1, 7)}
vthp2 thp2 0 {bit(thp, 2, 7)}
vthp3 thp3 0 {bit(thp, 3, 7)}
vthp4 thp4 0 {bit(thp, 4, 7)}
vthp5 thp5 0 {bit(thp, 5, 7)}
vthp6 thp6 0 {bit(thp, 6, 7)}
vthm0 thm0 0 {bit(thm, 0, 7)}
vthm1 thm1 0 {bit(thm, 1, 7)}
vthm2 thm2 0 {bit(thm, 2, 7)}
vthm3 thm3 0 {bit(thm, 3, 7)}
vthm4 thm4 0 {bit(thm, 4, 7)}
vthm5 thm5 0 {bit(thm, 5, 7)}
vthm6 thm6 0 {bit(thm, 6, 7)}
vtrp0 trp0 0 {bit(trp, 0, 6)}
vtrp1 trp1 0 {bit(trp, 1, 6)}
vtrp2 trp2 0 {bit(trp, 2, 6)}
vtrp3 trp3 0 {bit(trp, 3, 6)}
vtrp4 trp4 0 {bit(trp, 4, 6)}
vtrp5 trp5 0 {bit(trp, 5, 6)}
vtrm0 trm0 0 {bit(trm, 0, 6)}
vtrm1 trm1 0 {bit(trm, 1, 6)}
vtrm2 trm2 0 {bit(trm, 2, 6)}
vtrm3 trm3 0 {bit(trm, 3, 6)}
vtrm4 trm4 0 {bit(trm, 4, 6)}
vtrm5 trm5 0 {bit(trm, 5, 6)}
veth0 eth0 0 {bit(eth, 0, 9)}
veth1 eth1 0 {bit(eth, 1, 9)}
veth2 eth2 0 {bit(eth, 2, 9)}
veth3 eth3 0 {bit(eth, 3, 9)}
veth4 eth4 0 {bit(eth, 4, 9)}
veth5 eth5 0 {bit(eth, 5, 9)}
veth6 eth6 0 {bit(eth, 6, 9)}
veth7 eth7 0 {bit(eth, 7, 9)}
veth8 eth8 0 {bit(eth, 8, 9)}
vetr0 etr0 0 {bit(etr, 0, 6)}
vetr1 etr1 0 {bit(etr, 1, 6)}
vetr2 etr2 0 {bit(etr, 2, 6)}
vetr3 etr3 0 {bit(etr, 3, 6)}
vetr4 etr4 0 {bit(etr, 4, 6)}
vetr5 etr5 0 {bit(etr, 5, 6)}

* both samplers of one phase, each with its own DACs, on their next stages
xpair in_p in_n ck_p ck_n sel_p sel_n d_p d_n inj_plus_p inj_plus_n inj_minus_p inj_minus_n
+ pair_dbias pair_tbias vcas nbias vcc vdd 0 spec_pair
xerr in_p in_n ck_p ck_n e_p e_n inj_err_p inj_err_n err_dbias err_tbias vcas nbias vcc vdd 0
+ err_sampler
xthp thp0 thp1 thp2 thp3 thp4 thp5 thp6 inj_plus_p inj_plus_n pair_dbias vdd 0 thdac7
xtrp trp0 trp1 trp2 trp3 trp4 trp5 inj_plus_p inj_plus_n pair_tbias vdd 0 trimdac
xthm thm0 thm1 thm2 thm3 thm4 thm5 thm6 inj_minus_p inj_minus_n pair_dbias vdd 0 thdac7
xtrm trm0 trm1 trm2 trm3 trm4 trm5 inj_minus_p inj_minus_n pair_tbias vdd 0 trimdac
xeth eth0 eth1 eth2 eth3 eth4 eth5 eth6 eth7 eth8 inj_err_p inj_err_n err_dbias vdd 0 thdac
xetr etr0 etr1 etr2 etr3 etr4 etr5 inj_err_p inj_err_n err_tbias vdd 0 trimdac

* mux output into a latch input pair
xq_next_p next_n d_p next_tail 0 npn13G2 Nx=1
xq_next_n next_p d_n next_tail 0 npn13G2 Nx=1
xm_next next_tail nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=12 ad=2.9p as=2.9p pd=20.6u ps=20.6u
xr_next_p vcc next_p 0 rppd w=2u l=1.65u
xr_next_n vcc next_n 0 rppd w=2u l=1.65u

* error output into a latch input pair
xq_load_p load_n e_p load_tail 0 npn13G2 Nx=1
xq_load_n load_p e_n load_tail 0 npn13G2 Nx=1
xm_load load_tail nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=12 ad=2.9p as=2.9p pd=20.6u ps=20.6u
xr_load_p vcc load_p 0 rppd w=2u l=1.65u
xr_load_n vcc load_n 0 rppd w=2u l=1.65u

.control
set noaskquit
let lsb = vector(6)
let k = 0
foreach sign 1 -1
  let c_p = 50 * $sign
  let c_m = -50 * $sign
  let c_e = 150 * $sign
  set value = "$&c_p"
  alterparam thp = $value
  set value = "$&c_m"
  alterparam thm = $value
  set value = "$&c_e"
  alterparam eth = $value
  reset
  echo "ramp with thp thm eth" $&c_p $&c_m $&c_e
  tran 0.1n 150n 0 0.5n uic

  * bias and DAC nodes once settled
  if $sign = 1
    meas tran vcas_v find v(vcas) at=59n
    meas tran dac_plus_p find v(inj_plus_p) at=59n
    meas tran dac_plus_n find v(inj_plus_n) at=59n
    meas tran dac_err_p find v(inj_err_p) at=59n
    meas tran dac_err_n find v(inj_err_n) at=59n
    meas tran phase_supply find i(vvcc) at=59n
  end

  * threshold of each preamp, where its output crosses zero
  let plus = v(xpair.plus_amp_p) - v(xpair.plus_amp_n)
  let minus = v(xpair.minus_amp_p) - v(xpair.minus_amp_n)
  let err = v(xerr.amp_p) - v(xerr.amp_n)
  meas tran t_plus when plus=0 td=60n
  meas tran t_minus when minus=0 td=60n
  meas tran t_err when err=0 td=60n
  let lsb[k] = -0.45 + (t_plus - 60n) * 0.9 / 90n
  let lsb[k + 1] = -0.45 + (t_minus - 60n) * 0.9 / 90n
  let lsb[k + 2] = -0.45 + (t_err - 60n) * 0.9 / 90n
  let k = k + 3
end

* volts a code and the half-code offset of each sampler
let plus_mv_per_code = 1000 * (lsb[0] - lsb[3]) / 100
let minus_mv_per_code = 1000 * (lsb[4] - lsb[1]) / 100
let err_mv_per_code = 1000 * (lsb[2] - lsb[5]) / 300
let plus_offset_mv = 1000 * (lsb[0] + lsb[3]) / 2
let minus_offset_mv = 1000 * (lsb[1] + lsb[4]) / 2
let err_offset_mv = 1000 * (lsb[2] + lsb[5]) / 2
print plus_mv_per_code minus_mv_per_code err_mv_per_code
print plus_offset_mv minus_offset_mv err_offset_mv
.endc
.end
