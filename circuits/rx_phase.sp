* One DFE phase
.subckt rx_phase in_p in_n ck_p ck_n sel_p sel_n q_p q_n e_p e_n thp0 thp1 thp2 thp3 thp4 thp5 thp6
+ thp7 thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7 trp0 trp1 trp2 trp3 trp4 trp5 trm0 trm1 trm2 trm3
+ trm4 trm5 eth0 eth1 eth2 eth3 eth4 eth5 eth6 eth7 eth8 etr0 etr1 etr2 etr3 etr4 etr5 nbias vcc vdd
+ vss

* speculative pair and error sampler on this phase's edge
xpair in_p in_n ck_p ck_n sel_p sel_n d_p d_n thp0 thp1 thp2 thp3 thp4 thp5 thp6 thp7 thm0 thm1 thm2
+ thm3 thm4 thm5 thm6 thm7 trp0 trp1 trp2 trp3 trp4 trp5 trm0 trm1 trm2 trm3 trm4 trm5 nbias vcc vdd
+ vss spec_pair
xerror in_p in_n ck_p ck_n e_p e_n eth0 eth1 eth2 eth3 eth4 eth5 eth6 eth7 eth8 etr0 etr1 etr2 etr3
+ etr4 etr5 nbias vcc vdd vss err_sampler

* retime the decision on the other edge
xretime d_p d_n ck_n ck_p q_p q_n nbias vcc vss retimer

* wire from the mux to the retimer
xwd_p d_p vss cparasitic c=8f
xwd_n d_n vss cparasitic c=8f
.ends rx_phase
