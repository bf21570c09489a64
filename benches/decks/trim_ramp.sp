Trim ramps: the six samplers of both phases on slow input ramps, codes set between stops
.include header.spice
.include cells.spice
.option warn=1 method=gear reltol=1e-4 klu rshunt=1e12
* reltol 1e-4 and KLU as in the sampler memory deck, whose supply ramp failed at the default
* The bench runs this deck in ngspice's pipe mode. It stops the transient after each ramp,
* reads the decisions, alters the trim sources of codes.spice and resumes (wasatch.trim).

* clock start and ramp schedule, written by the bench (wasatch.trim); ramp A runs with every
* trim at code 0, ramps B and C at the codes that the bench sets at the stop before each
.include ramps.spice

* supplies and bias block, every source ramped with vcc
vvcc vcc 0 pwl(0 0 5n {vcc})
vvdd vdd 0 {vdd}
iiref vcc iref pwl(0 0 5n 100u)
vsleep sleep 0 0
xbias iref sleep nbias vterm vcas vcc vdd 0 bias
xwvcas vcas 0 cparasitic c=100f

* 5 GHz clock at the clock buffers' output level (cml_clocks: 680 mVppd about vcc - 0.85 V);
* the even samplers decide at its rising crossings (tclock + 10 ps + n * 200 ps), the odd ones
* at its falling crossings 100 ps later
vckcm ckcm 0 pwl(0 0 5n {vcc-0.85})
vck_p ck_p ckcm pulse(-0.17 0.17 {tclock} 20p 20p 80p 200p)
vck_n ck_n ckcm pulse(0.17 -0.17 {tclock} 20p 20p 80p 200p)
vsel_p sel_p 0 pwl(0 0 5n {vcc})
vsel_n sel_n 0 pwl(0 0 5n {vcc-0.3})

* input at the CTLE output level: ramp A up and down over +-a_span, then ramps B and C over
* +-bc_span, each after a settling time at its low end, with noise_rms of noise held for 100 ps
* The noise steps halfway between two decisions, from the clock's start: stepping at the supply
* ramp's end stopped the run with a time step too small.
vcm cm 0 pwl(0 0 5n {vcc-0.45})
vramp ramp 0 pwl(0 0 5n {-a_span} {a_start} {-a_span} {a_top} {a_span} {a_top+hold} {a_span}
+ {a_end} {-a_span} {a_stop} {-a_span} {a_stop+1p} {-bc_span} {b_start} {-bc_span}
+ {b_top} {bc_span} {b_top+hold} {bc_span} {b_end} {-bc_span} {c_start} {-bc_span}
+ {c_top} {bc_span} {c_top+hold} {bc_span} {c_end} {-bc_span})
vnoise noise 0 dc 0 trrandom(2 100p {tclock+50p} {noise_rms} 0)
bdif dif 0 v = v(ramp) + v(noise)
ein_p in_p cm dif 0 0.5
ein_n in_n cm dif 0 -0.5

* code pins of both phases, one source a bit
.include codes.spice

* even phase: both speculative samplers and the error sampler, each with its DACs
xevpair in_p in_n ck_p ck_n sel_p sel_n ev_d_p ev_d_n ev_inj_plus_p ev_inj_plus_n ev_inj_minus_p
+ ev_inj_minus_n ev_pair_dbias ev_pair_tbias vcas nbias vcc vdd 0 spec_pair
xeverr in_p in_n ck_p ck_n ev_e_p ev_e_n ev_inj_err_p ev_inj_err_n ev_err_dbias ev_err_tbias vcas
+ nbias vcc vdd 0 err_sampler
xevthp ev_thp0 ev_thp1 ev_thp2 ev_thp3 ev_thp4 ev_thp5 ev_thp6 ev_inj_plus_p ev_inj_plus_n
+ ev_pair_dbias vdd 0 thdac7
xevtrp ev_trp0 ev_trp1 ev_trp2 ev_trp3 ev_trp4 ev_trp5 ev_inj_plus_p ev_inj_plus_n ev_pair_tbias
+ vdd 0 trimdac
xevthm ev_thm0 ev_thm1 ev_thm2 ev_thm3 ev_thm4 ev_thm5 ev_thm6 ev_inj_minus_p ev_inj_minus_n
+ ev_pair_dbias vdd 0 thdac7
xevtrm ev_trm0 ev_trm1 ev_trm2 ev_trm3 ev_trm4 ev_trm5 ev_inj_minus_p ev_inj_minus_n ev_pair_tbias
+ vdd 0 trimdac
xeveth ev_eth0 ev_eth1 ev_eth2 ev_eth3 ev_eth4 ev_eth5 ev_eth6 ev_eth7 ev_eth8 ev_inj_err_p
+ ev_inj_err_n ev_err_dbias vdd 0 thdac
xevetr ev_etr0 ev_etr1 ev_etr2 ev_etr3 ev_etr4 ev_etr5 ev_inj_err_p ev_inj_err_n ev_err_tbias
+ vdd 0 trimdac

* odd phase, on the inverted clock
xodpair in_p in_n ck_n ck_p sel_p sel_n od_d_p od_d_n od_inj_plus_p od_inj_plus_n od_inj_minus_p
+ od_inj_minus_n od_pair_dbias od_pair_tbias vcas nbias vcc vdd 0 spec_pair
xoderr in_p in_n ck_n ck_p od_e_p od_e_n od_inj_err_p od_inj_err_n od_err_dbias od_err_tbias vcas
+ nbias vcc vdd 0 err_sampler
xodthp od_thp0 od_thp1 od_thp2 od_thp3 od_thp4 od_thp5 od_thp6 od_inj_plus_p od_inj_plus_n
+ od_pair_dbias vdd 0 thdac7
xodtrp od_trp0 od_trp1 od_trp2 od_trp3 od_trp4 od_trp5 od_inj_plus_p od_inj_plus_n od_pair_tbias
+ vdd 0 trimdac
xodthm od_thm0 od_thm1 od_thm2 od_thm3 od_thm4 od_thm5 od_thm6 od_inj_minus_p od_inj_minus_n
+ od_pair_dbias vdd 0 thdac7
xodtrm od_trm0 od_trm1 od_trm2 od_trm3 od_trm4 od_trm5 od_inj_minus_p od_inj_minus_n od_pair_tbias
+ vdd 0 trimdac
xodeth od_eth0 od_eth1 od_eth2 od_eth3 od_eth4 od_eth5 od_eth6 od_eth7 od_eth8 od_inj_err_p
+ od_inj_err_n od_err_dbias vdd 0 thdac
xodetr od_etr0 od_etr1 od_etr2 od_etr3 od_etr4 od_etr5 od_inj_err_p od_inj_err_n od_err_tbias
+ vdd 0 trimdac

* mux and error outputs on their next stages' wire
xwev_d_p ev_d_p 0 cparasitic c=30f
xwev_d_n ev_d_n 0 cparasitic c=30f
xwev_e_p ev_e_p 0 cparasitic c=30f
xwev_e_n ev_e_n 0 cparasitic c=30f
xwod_d_p od_d_p 0 cparasitic c=30f
xwod_d_n od_d_n 0 cparasitic c=30f
xwod_e_p od_e_p 0 cparasitic c=30f
xwod_e_n od_e_n 0 cparasitic c=30f
.end
