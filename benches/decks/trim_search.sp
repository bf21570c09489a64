Trim search: both DFE phases on an idle line, codes set between stops
.include header.spice
.include cells.spice
.include levels.spice
.option warn=1 method=gear reltol=1e-4 klu
* reltol 1e-4: at the default the supply ramp ended in an HBT's NaN temperature and a time step too small;
* KLU: with the sparse solver 3 of 16 mismatch samples stopped with a time step too small in the odd retimer
* the clock starts as the bias comes up, so the latches reach their clocked temperatures
* before the search (wasatch.trim CLOCK_START and SEARCH_START)
.param tclock=30n
* The bench runs this deck in ngspice's pipe mode. It stops the transient at the end of
* each search step, alters the code sources of codes.spice and resumes (wasatch.trim).

* supplies and bias block, every source ramped with vcc
vvcc vcc 0 pwl(0 0 5n {vcc})
vvdd vdd 0 {vdd}
iiref vcc iref 100u
vsleep sleep 0 0
xbias iref sleep nbias vterm vcas vcc vdd 0 bias
xwvcas vcas 0 cparasitic c=100f

* 5 GHz clock at the clock buffers' output level (cml_clocks: 680 mVppd about vcc - 0.85 V),
* from tclock; the even phase samples on its rising edge (tclock + 10 ps + n * 200 ps), the
* odd on the falling
vckcm ckcm 0 pwl(0 0 5n {vcc-0.85})
vckev_p ckev_p ckcm pulse(-0.17 0.17 {tclock} 20p 20p 80p 200p)
vckev_n ckev_n ckcm pulse(0.17 -0.17 {tclock} 20p 20p 80p 200p)
vckod_p ckod_p ckcm pulse(0.17 -0.17 {tclock} 20p 20p 80p 200p)
vckod_n ckod_n ckcm pulse(-0.17 0.17 {tclock} 20p 20p 80p 200p)
xwckev_p ckev_p 0 cparasitic c=80f
xwckev_n ckev_n 0 cparasitic c=80f
xwckod_p ckod_p 0 cparasitic c=80f
xwckod_n ckod_n 0 cparasitic c=80f

* idle line at the CTLE output level; the input difference is vdif_dc plus vramp_on times a
* ramp of ramp_slope V/s from the time held by vramp_t0 (in volts)
.param ramp_slope=4e6
vcm cm 0 pwl(0 0 5n {vcc-0.45})
vdif_dc dif_dc 0 0
vramp_on ramp_on 0 0
vramp_t0 ramp_t0 0 0
bdif dif 0 v = v(dif_dc) + v(ramp_on) * (time - v(ramp_t0)) * {ramp_slope}
ein_p in_p cm dif 0 0.5
ein_n in_n cm dif 0 -0.5
xwin_p in_p 0 cparasitic c=60f
xwin_n in_n 0 cparasitic c=60f

* code pins of both phases, one source a bit
.include codes.spice

* both phases, each selected by the other's retimed decision as in rx_slice
xeven in_p in_n ckev_p ckev_n od_q_p od_q_n ev_q_p ev_q_n ev_e_p ev_e_n ev_thp0 ev_thp1 ev_thp2
+ ev_thp3 ev_thp4 ev_thp5 ev_thp6 ev_thm0 ev_thm1 ev_thm2 ev_thm3 ev_thm4 ev_thm5 ev_thm6 ev_trp0
+ ev_trp1 ev_trp2 ev_trp3 ev_trp4 ev_trp5 ev_trm0 ev_trm1 ev_trm2 ev_trm3 ev_trm4 ev_trm5 ev_eth0
+ ev_eth1 ev_eth2 ev_eth3 ev_eth4 ev_eth5 ev_eth6 ev_eth7 ev_eth8 ev_etr0 ev_etr1 ev_etr2 ev_etr3
+ ev_etr4 ev_etr5 vcas nbias vcc vdd 0 rx_phase
xodd in_p in_n ckod_p ckod_n ev_q_p ev_q_n od_q_p od_q_n od_e_p od_e_n od_thp0 od_thp1 od_thp2
+ od_thp3 od_thp4 od_thp5 od_thp6 od_thm0 od_thm1 od_thm2 od_thm3 od_thm4 od_thm5 od_thm6 od_trp0
+ od_trp1 od_trp2 od_trp3 od_trp4 od_trp5 od_trm0 od_trm1 od_trm2 od_trm3 od_trm4 od_trm5 od_eth0
+ od_eth1 od_eth2 od_eth3 od_eth4 od_eth5 od_eth6 od_eth7 od_eth8 od_etr0 od_etr1 od_etr2 od_etr3
+ od_etr4 od_etr5 vcas nbias vcc vdd 0 rx_phase
xwev_q_p ev_q_p 0 cparasitic c=25f
xwev_q_n ev_q_n 0 cparasitic c=25f
xwod_q_p od_q_p 0 cparasitic c=25f
xwod_q_n od_q_n 0 cparasitic c=25f

* error outputs on the wire to the relaunch and demultiplexer inputs
xwev_e_p ev_e_p 0 cparasitic c=25f
xwev_e_n ev_e_n 0 cparasitic c=25f
xwod_e_p od_e_p 0 cparasitic c=25f
xwod_e_n od_e_n 0 cparasitic c=25f
.end
