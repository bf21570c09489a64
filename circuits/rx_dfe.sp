* Two-phase unrolled DFE
* The supplies lead the port list, because ngspice 45 disconnects a net named after a
* parameter (vcc, vdd) that stands past about the hundredth port of an instance.
.subckt rx_dfe vcc vdd vss vcas nbias ctle_p ctle_n ckev_p ckev_n ckod_p ckod_n ev_q_p ev_q_n od_q_p
+ od_q_n ev_e_p ev_e_n od_e_p od_e_n ev_thp0 ev_thp1 ev_thp2 ev_thp3 ev_thp4 ev_thp5 ev_thp6 ev_thm0
+ ev_thm1 ev_thm2 ev_thm3 ev_thm4 ev_thm5 ev_thm6 ev_trp0 ev_trp1 ev_trp2 ev_trp3 ev_trp4 ev_trp5
+ ev_trm0 ev_trm1 ev_trm2 ev_trm3 ev_trm4 ev_trm5 ev_eth0 ev_eth1 ev_eth2 ev_eth3 ev_eth4 ev_eth5
+ ev_eth6 ev_eth7 ev_eth8 ev_etr0 ev_etr1 ev_etr2 ev_etr3 ev_etr4 ev_etr5 od_thp0 od_thp1 od_thp2
+ od_thp3 od_thp4 od_thp5 od_thp6 od_thm0 od_thm1 od_thm2 od_thm3 od_thm4 od_thm5 od_thm6 od_trp0
+ od_trp1 od_trp2 od_trp3 od_trp4 od_trp5 od_trm0 od_trm1 od_trm2 od_trm3 od_trm4 od_trm5 od_eth0
+ od_eth1 od_eth2 od_eth3 od_eth4 od_eth5 od_eth6 od_eth7 od_eth8 od_etr0 od_etr1 od_etr2 od_etr3
+ od_etr4 od_etr5

* phases: even samples on the rising 5 GHz edge, odd on the falling one
xeven ctle_p ctle_n ckev_p ckev_n od_q_p od_q_n ev_q_p ev_q_n ev_e_p ev_e_n ev_thp0 ev_thp1 ev_thp2
+ ev_thp3 ev_thp4 ev_thp5 ev_thp6 ev_thm0 ev_thm1 ev_thm2 ev_thm3 ev_thm4 ev_thm5 ev_thm6 ev_trp0
+ ev_trp1 ev_trp2 ev_trp3 ev_trp4 ev_trp5 ev_trm0 ev_trm1 ev_trm2 ev_trm3 ev_trm4 ev_trm5 ev_eth0
+ ev_eth1 ev_eth2 ev_eth3 ev_eth4 ev_eth5 ev_eth6 ev_eth7 ev_eth8 ev_etr0 ev_etr1 ev_etr2 ev_etr3
+ ev_etr4 ev_etr5 vcas nbias vcc vdd vss rx_phase
xodd ctle_p ctle_n ckod_n ckod_p ev_q_p ev_q_n od_q_p od_q_n od_e_p od_e_n od_thp0 od_thp1 od_thp2
+ od_thp3 od_thp4 od_thp5 od_thp6 od_thm0 od_thm1 od_thm2 od_thm3 od_thm4 od_thm5 od_thm6 od_trp0
+ od_trp1 od_trp2 od_trp3 od_trp4 od_trp5 od_trm0 od_trm1 od_trm2 od_trm3 od_trm4 od_trm5 od_eth0
+ od_eth1 od_eth2 od_eth3 od_eth4 od_eth5 od_eth6 od_eth7 od_eth8 od_etr0 od_etr1 od_etr2 od_etr3
+ od_etr4 od_etr5 vcas nbias vcc vdd vss rx_phase

* select wires, each to the other phase and the next stage
xwev_q_p ev_q_p vss cparasitic c=25f
xwev_q_n ev_q_n vss cparasitic c=25f
xwod_q_p od_q_p vss cparasitic c=25f
xwod_q_n od_q_n vss cparasitic c=25f
.ends rx_dfe
