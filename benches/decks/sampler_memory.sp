Sampler memory: the overdrive each sampler needs after a run of the opposite decision
.include header.spice
.include cells.spice
.option warn=1 method=gear reltol=1e-4 klu
* reltol 1e-4 as in the trim search deck, whose supply ramp failed at the default; KLU because
* under the sparse solver this deck stopped with a time step too small at 12.5 ns at ss_hot
.param thp=0 thm=0 trp=0 trm=0 eth=0 etr=0
.func bit(code, k, width) {vdd*(floor((code+2**(width-1))/2**k) - 2*floor((code+2**(width-1))/2**(k+1)))}

* supplies and bias block, every source ramped with vcc
vvcc vcc 0 pwl(0 0 5n {vcc})
vvdd vdd 0 {vdd}
iiref vcc iref 100u
vsleep sleep 0 0
xbias iref sleep nbias vterm vcas vcc vdd 0 bias

* 5 GHz clock at the clock buffers' output level (cml_clocks: 680 mVppd about vcc - 0.85 V),
* rising crossings at 15.01 ns + n * 200 ps, started as the bias comes up so that the latches
* reach their clocked temperatures (thermal time constant about 4.9 ns) before the ramp.
* Keep the clock 21 ns ahead of the ramp, because with a lead of 16 ns switching points moved
* at every corner.
vckcm ckcm 0 pwl(0 0 5n {vcc-0.85})
vck_p ck_p ckcm pulse(-0.17 0.17 15n 20p 20p 80p 200p)
vck_n ck_n ckcm pulse(0.17 -0.17 15n 20p 20p 80p 200p)
vsel_p sel_p 0 pwl(0 0 5n {vcc})
vsel_n sel_n 0 pwl(0 0 5n {vcc-0.3})

* input at the CTLE output level: down to -12 mV, up to +12 mV over 12 ns (0.4 mV a decision),
* and down again, so each sampler leaves a long run of one decision at each turn.
* Start the ramp no earlier than 36 ns, because vcas and the DAC lines settle last at ss_hot.
* A ramp from 34 ns moved a switching point there by 0.4 mV, and one from 35 ns stopped with a
* time step too small after the HBT model's NaN message.
vcm cm 0 pwl(0 0 5n {vcc-0.45})
vdif dif 0 pwl(0 0 36n 0 37n -12m 49n 12m 61n -12m)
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

* both samplers of one phase, each with its own DACs, on their next stages' wire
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
xw_d_p d_p 0 cparasitic c=30f
xw_d_n d_n 0 cparasitic c=30f
xw_e_p e_p 0 cparasitic c=30f
xw_e_n e_n 0 cparasitic c=30f

.control
set noaskquit
tran 2p 61n 0 50p uic

* Each flip-flop output turns after the first clock edge at which the input has passed the
* sampler's switching point; the input is read at that edge, the last rising crossing
* (15.01 ns + n * 200 ps) before the output's zero crossing.
let q_plus = v(xpair.plus_q_p) - v(xpair.plus_q_n)
let q_minus = v(xpair.minus_q_p) - v(xpair.minus_q_n)
let q_err = v(e_p) - v(e_n)
meas tran t_plus_up when q_plus=0 rise=1 td=37.5n
meas tran t_plus_down when q_plus=0 fall=1 td=49n
meas tran t_minus_up when q_minus=0 rise=1 td=37.5n
meas tran t_minus_down when q_minus=0 fall=1 td=49n
meas tran t_err_up when q_err=0 rise=1 td=37.5n
meas tran t_err_down when q_err=0 fall=1 td=49n
let edge_plus_up = 15.01n + 200p * floor((t_plus_up - 15.01n) / 200p)
let edge_plus_down = 15.01n + 200p * floor((t_plus_down - 15.01n) / 200p)
let edge_minus_up = 15.01n + 200p * floor((t_minus_up - 15.01n) / 200p)
let edge_minus_down = 15.01n + 200p * floor((t_minus_down - 15.01n) / 200p)
let edge_err_up = 15.01n + 200p * floor((t_err_up - 15.01n) / 200p)
let edge_err_down = 15.01n + 200p * floor((t_err_down - 15.01n) / 200p)
let plus_up_mv = -12 + (edge_plus_up - 37n) * 2e9
let plus_down_mv = 12 - (edge_plus_down - 49n) * 2e9
let minus_up_mv = -12 + (edge_minus_up - 37n) * 2e9
let minus_down_mv = 12 - (edge_minus_down - 49n) * 2e9
let err_up_mv = -12 + (edge_err_up - 37n) * 2e9
let err_down_mv = 12 - (edge_err_down - 49n) * 2e9

* half the distance between the two switching points: the overdrive past the sampler's
* centre that turns it after a run of the opposite decision
let plus_memory_mv = (plus_up_mv - plus_down_mv) / 2
let minus_memory_mv = (minus_up_mv - minus_down_mv) / 2
let err_memory_mv = (err_up_mv - err_down_mv) / 2
print plus_up_mv plus_down_mv minus_up_mv minus_down_mv err_up_mv err_down_mv
print plus_memory_mv minus_memory_mv err_memory_mv

* forward base-collector voltage of the twelve clock pairs once clocked, the largest; each
* pair's base is the clock named on the loop and its collector the node listed
let vbc = vector(12)
let k = 0
foreach node xpair.plus_master_track xpair.plus_slave_hold xpair.minus_master_track xpair.minus_slave_hold xerr.master_track xerr.slave_hold
  let vbc_now = v(ck_n) - v($node)
  meas tran vbc_most max vbc_now from=20n to=61n
  let vbc[k] = vbc_most
  let k = k + 1
end
foreach node xpair.plus_master_hold xpair.plus_slave_track xpair.minus_master_hold xpair.minus_slave_track xerr.master_hold xerr.slave_track
  let vbc_now = v(ck_p) - v($node)
  meas tran vbc_most max vbc_now from=20n to=61n
  let vbc[k] = vbc_most
  let k = k + 1
end
let clock_vbc_v = vecmax(vbc)
print clock_vbc_v
.endc
.end
