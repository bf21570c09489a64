* One DFE phase
.subckt rx_phase in_p in_n ck_p ck_n sel_p sel_n q_p q_n e_p e_n thp0 thp1 thp2 thp3 thp4 thp5 thp6
+ thm0 thm1 thm2 thm3 thm4 thm5 thm6 trp0 trp1 trp2 trp3 trp4 trp5 trm0 trm1 trm2 trm3 trm4 trm5
+ eth0 eth1 eth2 eth3 eth4 eth5 eth6 eth7 eth8 etr0 etr1 etr2 etr3 etr4 etr5 vcas nbias vcc vdd vss

* speculative pair and error sampler on this phase's edge
xpair in_p in_n ck_p ck_n sel_p sel_n d_p d_n inj_plus_p inj_plus_n inj_minus_p inj_minus_n
+ pair_dbias pair_tbias vcas nbias vcc vdd vss spec_pair
xerror in_p in_n ck_p ck_n e_p e_n inj_err_p inj_err_n err_dbias err_tbias vcas nbias vcc vdd vss
+ err_sampler

* threshold and trim DACs, each on its sampler's own unit currents
xthp thp0 thp1 thp2 thp3 thp4 thp5 thp6 inj_plus_p inj_plus_n pair_dbias vdd vss thdac7
xtrp trp0 trp1 trp2 trp3 trp4 trp5 inj_plus_p inj_plus_n pair_tbias vdd vss trimdac
xthm thm0 thm1 thm2 thm3 thm4 thm5 thm6 inj_minus_p inj_minus_n pair_dbias vdd vss thdac7
xtrm trm0 trm1 trm2 trm3 trm4 trm5 inj_minus_p inj_minus_n pair_tbias vdd vss trimdac
xeth eth0 eth1 eth2 eth3 eth4 eth5 eth6 eth7 eth8 inj_err_p inj_err_n err_dbias vdd vss thdac
xetr etr0 etr1 etr2 etr3 etr4 etr5 inj_err_p inj_err_n err_tbias vdd vss trimdac

* wire from each DAC to its sampler's cascodes
xwinj_plus_p inj_plus_p vss cparasitic c=10f
xwinj_plus_n inj_plus_n vss cparasitic c=10f
xwinj_minus_p inj_minus_p vss cparasitic c=10f
xwinj_minus_n inj_minus_n vss cparasitic c=10f
xwinj_err_p inj_err_p vss cparasitic c=10f
xwinj_err_n inj_err_n vss cparasitic c=10f

* retime the decision on the other edge
xretime d_p d_n ck_n ck_p q_p q_n nbias vcc vss retimer

* wire from the mux to the retimer
xwd_p d_p vss cparasitic c=8f
xwd_n d_n vss cparasitic c=8f
.ends rx_phase
