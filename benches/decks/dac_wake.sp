DAC bias wake on both phases' samplers
.include header.spice
.include cells.spice
.include levels.spice
.option warn=1

* supplies and reference current
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvss vss 0 0
iiref vcc iref 100u

* asleep from the operating point until 5 ns, then awake
vsleep sleep_src 0 pwl(0 {vdd} 5n {vdd} 5.02n 0)
rsleep sleep_src sleep 1k

* bias block
xbias iref sleep nbias vterm vcas vcc vdd vss bias
xwnbias nbias vss cparasitic c=200f

* The two phases hold 538 of the slice's 996 tail units, and these stand for the other 458.
xtails tails nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=458 ad=1.45p as=2.9p pd=10.6u ps=21.2u
vtails tails 0 1.45

* Clocks held at their common mode, where every latch's input pair shares the tail with its hold
* pair. Each latch then settles toward its input as the tails wake. With one clock side high,
* each holding latch woke from an exact balance and its regeneration stopped the run with a time
* step too small at ss_hot, ss_hot_fast_passives and ff_cold.
vck_p ck_p_src 0 {vcc-1.05}
vck_n ck_n_src 0 {vcc-1.05}
rck_p ck_p_src ck_p 50
rck_n ck_n_src ck_n 50

* selects held to the +alpha sampler
vsel_p sel_p_src 0 {vcc}
vsel_n sel_n_src 0 {vcc-0.3}
rsel_p sel_p_src sel_p 50
rsel_n sel_n_src sel_n 50

* balanced input at the CTLE output level, behind the CTLE's load resistance
vin in_src 0 {vcc-0.45}
rin_p in_src in_p 250
rin_n in_src in_n 250
xwin_p in_p vss cparasitic c=60f
xwin_n in_n vss cparasitic c=60f

* Every code pin sits at a rail, which in offset binary is full scale: +63 on thp, -64 on thm,
* +31 and -32 on the trims, +255 on eth and +31 on etr.
xev in_p in_n ck_p ck_n sel_p sel_n ev_q_p ev_q_n ev_e_p ev_e_n
+ vdd vdd vdd vdd vdd vdd vdd  vss vss vss vss vss vss vss  vdd vdd vdd vdd vdd vdd
+ vss vss vss vss vss vss  vdd vdd vdd vdd vdd vdd vdd vdd vdd  vdd vdd vdd vdd vdd vdd
+ vcas nbias vcc vdd vss rx_phase
xod in_p in_n ck_n ck_p sel_n sel_p od_q_p od_q_n od_e_p od_e_n
+ vdd vdd vdd vdd vdd vdd vdd  vss vss vss vss vss vss vss  vdd vdd vdd vdd vdd vdd
+ vss vss vss vss vss vss  vdd vdd vdd vdd vdd vdd vdd vdd vdd  vdd vdd vdd vdd vdd vdd
+ vcas nbias vcc vdd vss rx_phase

* next stages: the other phase's select and a sub-sampling latch input on each output
xwev_q_p ev_q_p vss cparasitic c=20f
xwev_q_n ev_q_n vss cparasitic c=20f
xwod_q_p od_q_p vss cparasitic c=20f
xwod_q_n od_q_n vss cparasitic c=20f
xwev_e_p ev_e_p vss cparasitic c=20f
xwev_e_n ev_e_n vss cparasitic c=20f
xwod_e_p od_e_p vss cparasitic c=20f
xwod_e_n od_e_n vss cparasitic c=20f

* The slowest line settled 41.4 ns after the wake (ss_hot, blocks of commit 91b59a0), so the
* stop leaves 19 ns beyond it before the last 30 ns, in which every line must hold its band.
.tran 10p 100n 0 100p
.control
echo "running 100 ns: asleep to 5 ns, then the wake of nbias, vcas and eight DAC bias lines"
run
let wake = 5.01n
let final = 95n
let missing_measures = 0
let dead_lines = 0
let unsettled_lines = 0
let dac_wake_ns = 0

* thresholds at the preamp outputs, full scale
let ev_plus_v = v(xev.xpair.plus_amp_p) - v(xev.xpair.plus_amp_n)
let ev_minus_v = v(xev.xpair.minus_amp_p) - v(xev.xpair.minus_amp_n)
let ev_err_v = v(xev.xerror.amp_p) - v(xev.xerror.amp_n)
let od_plus_v = v(xod.xpair.plus_amp_p) - v(xod.xpair.plus_amp_n)
let od_minus_v = v(xod.xpair.minus_amp_p) - v(xod.xpair.minus_amp_n)
let od_err_v = v(xod.xerror.amp_p) - v(xod.xerror.amp_n)
let nbias_v = v(nbias)
let vcas_v = v(vcas)
let ev_pair_dbias_v = v(xev.pair_dbias)
let ev_pair_tbias_v = v(xev.pair_tbias)
let ev_err_dbias_v = v(xev.err_dbias)
let ev_err_tbias_v = v(xev.err_tbias)
let od_pair_dbias_v = v(xod.pair_dbias)
let od_pair_tbias_v = v(xod.pair_tbias)
let od_err_dbias_v = v(xod.err_dbias)
let od_err_tbias_v = v(xod.err_tbias)

* settling of each line to 1 % of its awake value, from its last sample outside that band
* A line still outside it in the last 30 ns has not settled, and its awake value is not known.
* A line that moves less than 50 mV from sleep to wake is dead, because every one of them
* starts at or near a rail.
let after_wake = time gt wake
foreach line nbias_v vcas_v ev_pair_dbias_v ev_pair_tbias_v ev_err_dbias_v ev_err_tbias_v od_pair_dbias_v od_pair_tbias_v od_err_dbias_v od_err_tbias_v ev_plus_v ev_minus_v ev_err_v od_plus_v od_minus_v od_err_v
  let asleep = -99
  meas tran asleep find $line at=4n
  let awake = -99
  meas tran awake find $line at=$&final
  let missing_measures = missing_measures + (asleep eq -99) + (awake eq -99)
  let dead_lines = dead_lines + (abs(awake - asleep) lt 0.05)
  let outside = (abs($line - awake) gt abs(awake) * 0.01) * after_wake
  let last = vecmax(outside * time)
  let missing_measures = missing_measures + (last lt wake)
  let unsettled_lines = unsettled_lines + (last gt final - 30n)
  let settle_ns = (last - wake) * 1e9
  echo "$line settles in $&settle_ns ns, $&asleep V asleep, $&awake V awake"
  let dac_wake_ns = dac_wake_ns + (settle_ns gt dac_wake_ns) * (settle_ns - dac_wake_ns)
end

* drift of the thresholds over the last 30 ns
let drift_mv = 0
foreach line ev_plus_v ev_minus_v ev_err_v od_plus_v od_minus_v od_err_v
  let before = -99
  meas tran before find $line at=65n
  let after = -99
  meas tran after find $line at=$&final
  let missing_measures = missing_measures + (before eq -99) + (after eq -99)
  let step = abs(after - before) * 1000
  let drift_mv = drift_mv + (step gt drift_mv) * (step - drift_mv)
end
print dac_wake_ns drift_mv dead_lines unsettled_lines missing_measures
.endc
.end
