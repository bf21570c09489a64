* Receiver slice
.subckt rx_slice pad_p pad_n ck5_p ck5_n ck2g5_p ck2g5_n ck1g25_p ck1g25_n ck312 iref sleep boost0
+ boost1 boost2 ev_thp0 ev_thp1 ev_thp2 ev_thp3 ev_thp4 ev_thp5 ev_thp6 ev_thm0 ev_thm1 ev_thm2
+ ev_thm3 ev_thm4 ev_thm5 ev_thm6 ev_trp0 ev_trp1 ev_trp2 ev_trp3 ev_trp4 ev_trp5 ev_trm0 ev_trm1
+ ev_trm2 ev_trm3 ev_trm4 ev_trm5 ev_eth0 ev_eth1 ev_eth2 ev_eth3 ev_eth4 ev_eth5 ev_eth6 ev_eth7
+ ev_eth8 ev_etr0 ev_etr1 ev_etr2 ev_etr3 ev_etr4 ev_etr5 od_thp0 od_thp1 od_thp2 od_thp3 od_thp4
+ od_thp5 od_thp6 od_thm0 od_thm1 od_thm2 od_thm3 od_thm4 od_thm5 od_thm6 od_trp0 od_trp1 od_trp2
+ od_trp3 od_trp4 od_trp5 od_trm0 od_trm1 od_trm2 od_trm3 od_trm4 od_trm5 od_eth0 od_eth1 od_eth2
+ od_eth3 od_eth4 od_eth5 od_eth6 od_eth7 od_eth8 od_etr0 od_etr1 od_etr2 od_etr3 od_etr4 od_etr5
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14
+ dout15 dout16 dout17 dout18 dout19 dout20 dout21 dout22 dout23 dout24 dout25 dout26 dout27 dout28
+ dout29 dout30 dout31 err0 err1 vcc vdd vss

* pads, termination, bias and equaliser
xpad pad_p pad_n in_p in_n vcc vss rx_pad
xterm in_p in_n vterm vss rx_term
xbias iref sleep nbias vterm vcas vcc vdd vss bias
xwvcas vcas vss cparasitic c=100f ; cascode gates of both phases
xctle in_p in_n ctle_p ctle_n boost0 boost1 boost2 nbias vcc vdd vss ctle
xwctle_p ctle_p vss cparasitic c=60f ; six sampler inputs across both phases
xwctle_n ctle_n vss cparasitic c=60f

* clock input terminations, 50 ohm per side
* Each pin pair is terminated here and not inside clkbuf_cml, because both 5 GHz
* buffers hang on ck5 and a termination in each would load the bench clock twice.
xrck5_p ck5_p ck5_term vss rppd w=4u l=0.5u
xrck5_n ck5_n ck5_term vss rppd w=4u l=0.5u
xrck2g5_p ck2g5_p ck2g5_term vss rppd w=4u l=0.5u
xrck2g5_n ck2g5_n ck2g5_term vss rppd w=4u l=0.5u
xrck1g25_p ck1g25_p ck1g25_term vss rppd w=4u l=0.5u
xrck1g25_n ck1g25_n ck1g25_term vss rppd w=4u l=0.5u

* clock buffers, one 5 GHz buffer a phase
xck5ev ck5_p ck5_n ckev_p ckev_n ckevd_p ckevd_n nbias vcc vss clkbuf_cml
xck5od ck5_p ck5_n ckod_p ckod_n ckodd_p ckodd_n nbias vcc vss clkbuf_cml
* The slower buffers are sized to stay within 15 ps of the 5 GHz buffers at ss_hot. The
* 2.5 GHz buffer takes 2.9 mA at tt for that, and the 1.25 GHz buffer, with four
* demultiplexers and four subsampling latches on its clock, 4.7 mA. At its 2.5 mA
* budget (unit 8) the 1.25 GHz buffer lags by 54 ps at ss_hot. Keep unit a multiple of 4,
* because units of 9 and 22 failed the operating point of the clock deck at ss_hot.
xck2g5 ck2g5_p ck2g5_n ck2_p ck2_n ck2d_p ck2d_n nbias vcc vss clkbuf_cml unit=12
xck1g25 ck1g25_p ck1g25_n ck1_p ck1_n ck1d_p ck1d_n nbias vcc vss clkbuf_cml unit=24
xwckev_p ckev_p vss cparasitic c=80f
xwckev_n ckev_n vss cparasitic c=80f
xwckod_p ckod_p vss cparasitic c=80f
xwckod_n ckod_n vss cparasitic c=80f
xwck2_p ck2_p vss cparasitic c=40f
xwck2_n ck2_n vss cparasitic c=40f
xwck1_p ck1_p vss cparasitic c=60f
xwck1_n ck1_n vss cparasitic c=60f

* DFE phases and their cross-wired selects
xdfe vcc vdd vss vcas nbias ctle_p ctle_n ckev_p ckev_n ckod_p ckod_n ev_q_p ev_q_n od_q_p od_q_n ev_e_p
+ ev_e_n od_e_p od_e_n ev_thp0 ev_thp1 ev_thp2 ev_thp3 ev_thp4 ev_thp5 ev_thp6 ev_thm0 ev_thm1 ev_thm2
+ ev_thm3 ev_thm4 ev_thm5 ev_thm6 ev_trp0 ev_trp1 ev_trp2 ev_trp3 ev_trp4 ev_trp5 ev_trm0 ev_trm1
+ ev_trm2 ev_trm3 ev_trm4 ev_trm5 ev_eth0 ev_eth1 ev_eth2 ev_eth3 ev_eth4 ev_eth5 ev_eth6 ev_eth7
+ ev_eth8 ev_etr0 ev_etr1 ev_etr2 ev_etr3 ev_etr4 ev_etr5 od_thp0 od_thp1 od_thp2 od_thp3 od_thp4
+ od_thp5 od_thp6 od_thm0 od_thm1 od_thm2 od_thm3 od_thm4 od_thm5 od_thm6 od_trp0 od_trp1 od_trp2
+ od_trp3 od_trp4 od_trp5 od_trm0 od_trm1 od_trm2 od_trm3 od_trm4 od_trm5 od_eth0 od_eth1 od_eth2
+ od_eth3 od_eth4 od_eth5 od_eth6 od_eth7 od_eth8 od_etr0 od_etr1 od_etr2 od_etr3 od_etr4 od_etr5
+ rx_dfe

* relaunch the odd data and the even error bit while 5 GHz is low
xrelaunchod od_q_p od_q_n ckod_n ckod_p od_s_p od_s_n nbias vcc vss relaunch
xrelaunchev ev_e_p ev_e_n ckev_n ckev_p ev_es_p ev_es_n nbias vcc vss relaunch

* 1:2 at 2.5 GHz, then 1:2 at 1.25 GHz on the inverted clock
xdemuxev ev_q_p ev_q_n ck2_p ck2_n ev_h0_p ev_h0_n ev_h1_p ev_h1_n nbias vcc vss demux12 unit=6
xdemuxeva ev_h0_p ev_h0_n ck1_n ck1_p ev_l0_p ev_l0_n ev_l2_p ev_l2_n nbias vcc vss demux12 unit=3
xdemuxevb ev_h1_p ev_h1_n ck1_n ck1_p ev_l1_p ev_l1_n ev_l3_p ev_l3_n nbias vcc vss demux12 unit=3
xdemuxod od_s_p od_s_n ck2_p ck2_n od_h0_p od_h0_n od_h1_p od_h1_n nbias vcc vss demux12 unit=6
xdemuxoda od_h0_p od_h0_n ck1_n ck1_p od_l0_p od_l0_n od_l2_p od_l2_n nbias vcc vss demux12 unit=3
xdemuxodb od_h1_p od_h1_n ck1_n ck1_p od_l1_p od_l1_n od_l3_p od_l3_n nbias vcc vss demux12 unit=3

* CMOS clock for the deserialisers, rising on the falling 1.25 GHz edge
xc2cclock ck1d_n ck1d_p ckcmos nbias vcc vdd vss c2c drive=8
xwckcmos ckcmos vss cparasitic c=60f

* word clock for the deserialiser output registers
* Capture half a ckcmos cycle after a shift. The bench ck312 only selects the word,
* because its edges race the shift register at the slow corners.
xwordclk ckcmos ck312 wck vdd vss wordclk
xwwck wck vss cparasitic c=60f

* lanes to CMOS and 1:4 deserialisers
xc2cev0 ev_l0_p ev_l0_n ev_c0 nbias vcc vdd vss c2c
xdeserev0 ev_c0 ckcmos wck dout0 dout1 dout2 dout3 vdd vss deser4
xc2cev1 ev_l1_p ev_l1_n ev_c1 nbias vcc vdd vss c2c
xdeserev1 ev_c1 ckcmos wck dout4 dout5 dout6 dout7 vdd vss deser4
xc2cev2 ev_l2_p ev_l2_n ev_c2 nbias vcc vdd vss c2c
xdeserev2 ev_c2 ckcmos wck dout8 dout9 dout10 dout11 vdd vss deser4
xc2cev3 ev_l3_p ev_l3_n ev_c3 nbias vcc vdd vss c2c
xdeserev3 ev_c3 ckcmos wck dout12 dout13 dout14 dout15 vdd vss deser4
xc2cod0 od_l0_p od_l0_n od_c0 nbias vcc vdd vss c2c
xdeserod0 od_c0 ckcmos wck dout16 dout17 dout18 dout19 vdd vss deser4
xc2cod1 od_l1_p od_l1_n od_c1 nbias vcc vdd vss c2c
xdeserod1 od_c1 ckcmos wck dout20 dout21 dout22 dout23 vdd vss deser4
xc2cod2 od_l2_p od_l2_n od_c2 nbias vcc vdd vss c2c
xdeserod2 od_c2 ckcmos wck dout24 dout25 dout26 dout27 vdd vss deser4
xc2cod3 od_l3_p od_l3_n od_c3 nbias vcc vdd vss c2c
xdeserod3 od_c3 ckcmos wck dout28 dout29 dout30 dout31 vdd vss deser4

* error bits: a flip-flop at 1.25 GHz on the rising edge, then the earliest deserialiser slot
xsubevm ev_es_p ev_es_n ck1_n ck1_p ev_em_p ev_em_n nbias vcc vss subsample
xsubevs ev_em_p ev_em_n ck1_p ck1_n ev_ef_p ev_ef_n nbias vcc vss subsample
xc2ceev ev_ef_p ev_ef_n ev_ec nbias vcc vdd vss c2c
xdesereev ev_ec ckcmos wck err0 ev_eq1 ev_eq2 ev_eq3 vdd vss deser4
xsubodm od_e_p od_e_n ck1_n ck1_p od_em_p od_em_n nbias vcc vss subsample
xsubods od_em_p od_em_n ck1_p ck1_n od_ef_p od_ef_n nbias vcc vss subsample
xc2ceod od_ef_p od_ef_n od_ec nbias vcc vdd vss c2c
xdesereod od_ec ckcmos wck err1 od_eq1 od_eq2 od_eq3 vdd vss deser4

* wire between the CML blocks of the decision and error paths
xwev_e_p ev_e_p vss cparasitic c=15f ; error sampler to relaunch
xwev_e_n ev_e_n vss cparasitic c=15f
xwod_e_p od_e_p vss cparasitic c=15f ; error sampler to its first subsampler
xwod_e_n od_e_n vss cparasitic c=15f
xwev_es_p ev_es_p vss cparasitic c=10f ; relaunch to subsampler
xwev_es_n ev_es_n vss cparasitic c=10f
xwod_s_p od_s_p vss cparasitic c=15f ; relaunch to demultiplexer
xwod_s_n od_s_n vss cparasitic c=15f
xwev_em_p ev_em_p vss cparasitic c=10f ; between the two subsamplers
xwev_em_n ev_em_n vss cparasitic c=10f
xwod_em_p od_em_p vss cparasitic c=10f
xwod_em_n od_em_n vss cparasitic c=10f
xwev_ef_p ev_ef_p vss cparasitic c=20f ; subsampler to c2c
xwev_ef_n ev_ef_n vss cparasitic c=20f
xwod_ef_p od_ef_p vss cparasitic c=20f
xwod_ef_n od_ef_n vss cparasitic c=20f
xwev_h0_p ev_h0_p vss cparasitic c=15f ; 2.5 to 1.25 GHz demultiplexer
xwev_h0_n ev_h0_n vss cparasitic c=15f
xwev_h1_p ev_h1_p vss cparasitic c=15f
xwev_h1_n ev_h1_n vss cparasitic c=15f
xwod_h0_p od_h0_p vss cparasitic c=15f
xwod_h0_n od_h0_n vss cparasitic c=15f
xwod_h1_p od_h1_p vss cparasitic c=15f
xwod_h1_n od_h1_n vss cparasitic c=15f
xwev_l0_p ev_l0_p vss cparasitic c=20f ; demultiplexer to c2c
xwev_l0_n ev_l0_n vss cparasitic c=20f
xwev_l1_p ev_l1_p vss cparasitic c=20f
xwev_l1_n ev_l1_n vss cparasitic c=20f
xwev_l2_p ev_l2_p vss cparasitic c=20f
xwev_l2_n ev_l2_n vss cparasitic c=20f
xwev_l3_p ev_l3_p vss cparasitic c=20f
xwev_l3_n ev_l3_n vss cparasitic c=20f
xwod_l0_p od_l0_p vss cparasitic c=20f
xwod_l0_n od_l0_n vss cparasitic c=20f
xwod_l1_p od_l1_p vss cparasitic c=20f
xwod_l1_n od_l1_n vss cparasitic c=20f
xwod_l2_p od_l2_p vss cparasitic c=20f
xwod_l2_n od_l2_n vss cparasitic c=20f
xwod_l3_p od_l3_p vss cparasitic c=20f
xwod_l3_n od_l3_n vss cparasitic c=20f

* wire from each c2c to its deserialiser
xwev_c0 ev_c0 vss cparasitic c=10f
xwev_c1 ev_c1 vss cparasitic c=10f
xwev_c2 ev_c2 vss cparasitic c=10f
xwev_c3 ev_c3 vss cparasitic c=10f
xwod_c0 od_c0 vss cparasitic c=10f
xwod_c1 od_c1 vss cparasitic c=10f
xwod_c2 od_c2 vss cparasitic c=10f
xwod_c3 od_c3 vss cparasitic c=10f
xwev_ec ev_ec vss cparasitic c=10f
xwod_ec od_ec vss cparasitic c=10f

* CMOS clock converter input
xwck1d_p ck1d_p vss cparasitic c=20f ; 1.25 GHz buffer to the clock c2c
xwck1d_n ck1d_n vss cparasitic c=20f
.ends rx_slice
