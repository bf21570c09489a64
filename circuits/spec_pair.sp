* Speculative sampler pair
.subckt spec_pair in_p in_n ck_p ck_n sel_p sel_n d_p d_n inj_plus_p inj_plus_n inj_minus_p
+ inj_minus_n dbias tbias vcas nbias vcc vdd vss

* DAC unit currents
xm_dac_ref dac_pgate nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.6u ps=20.6u ; 100 uA reference, off with nbias in sleep
xm_dac_pdiode dac_pgate dac_pgate vdd vdd sg13_lv_pmos w=5u l=0.5u m=4 ad=1.45p as=1.45p pd=10.6u ps=10.6u ; Vsd 0.6 V, leaves the reference 0.5 V at ss_cold
xm_dac_pcopy dbias dac_pgate vdd vdd sg13_lv_pmos w=5u l=0.5u m=4 ad=1.45p as=1.45p pd=10.6u ps=10.6u ; 100 uA, charges the DAC gates in about 10 ns
xm_dac_diode dbias dbias vss vss sg13_lv_nmos w=0.5u l=1u m=56 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; 1.79 uA a unit, 2 mV a code with 1.1 kohm
xm_trim_pcopy tbias dac_pgate vdd vdd sg13_lv_pmos w=5u l=0.5u m=4 ad=1.45p as=1.45p pd=10.6u ps=10.6u ; 100 uA into the trim unit diode, as the threshold DAC's
xm_trim_diode tbias tbias vss vss sg13_lv_nmos w=0.5u l=1u m=56 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; 1.79 uA a unit, 2 mV a code, +-62 mV over +-31 codes

* +alpha preamp
xq_plus_in_p plus_amp_n in_p plus_emit_p vss npn13G2 Nx=1 ; 500 uA, low input load
xq_plus_in_n plus_amp_p in_n plus_emit_n vss npn13G2 Nx=1 ; matches its pair
xr_plus_degen plus_emit_p plus_emit_n vss rppd w=1u l=3.71u ; 1 kohm, 1.1 kohm with both re, as in every sampler
* Each tail is two l=0.5u devices in series, twice the bias diode's length, which halves the
* tails' share of the offset. A single l=1u device does not track the l=0.5u diode on nbias: at
* the same W/L its current went from 0.98 (ss_hot) to 0.63 (ff_cold) of the l=0.5u tail's.
xm_plus_tail_p plus_emit_p nbias plus_tail_mid_p vss sg13_hv_nmos w=23u l=0.5u ng=2 m=5 ad=6.67p as=6.67p pd=46.6u ps=46.6u ; 500 uA, linear within 3 % to 400 mV
xm_plus_tail_p_bottom plus_tail_mid_p nbias vss vss sg13_hv_nmos w=23u l=0.5u ng=2 m=5 ad=6.67p as=6.67p pd=46.6u ps=46.6u ; w=23u for 469 (ss_cold) to 539 uA (ss_hot), 506 at ff_cold
xm_plus_tail_n plus_emit_n nbias plus_tail_mid_n vss sg13_hv_nmos w=23u l=0.5u ng=2 m=5 ad=6.67p as=6.67p pd=46.6u ps=46.6u ; matches its pair
xm_plus_tail_n_bottom plus_tail_mid_n nbias vss vss sg13_hv_nmos w=23u l=0.5u ng=2 m=5 ad=6.67p as=6.67p pd=46.6u ps=46.6u ; matches its pair
xr_plus_load_p vcc plus_amp_p vss rppd w=2u l=2.75u ; 390 ohm, 0.27 V drop with the DACs' standing 170 uA, gain 0.66
xr_plus_load_n vcc plus_amp_n vss rppd w=2u l=2.75u ; matches its pair
xw_plus_amp_p plus_amp_p vss cparasitic c=6f
xw_plus_amp_n plus_amp_n vss cparasitic c=6f

* +alpha DAC injection
xm_plus_cas_p plus_amp_p vcas inj_plus_p vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=2.9p as=2.9p pd=20.6u ps=20.6u ; 34 uA/um at full scale with the wider trim, near the vcas replica's 33
xm_plus_cas_n plus_amp_n vcas inj_plus_n vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=2.9p as=2.9p pd=20.6u ps=20.6u ; matches its pair

* +alpha limiting gain stage: the latch's memory of its last decision, about 5 mV at its input,
* is divided by this gain as well as the preamp's before it reaches the sampler's input
xq_plus_gain_in_p plus_gain_n plus_amp_p plus_gain_emit vss npn13G2 Nx=1 ; 500 uA, undegenerated, gain 5.8
xq_plus_gain_in_n plus_gain_p plus_amp_n plus_gain_emit vss npn13G2 Nx=1 ; matches its pair
xm_plus_gain_tail plus_gain_emit nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=5 ad=2.9p as=2.9p pd=20.6u ps=20.6u ; 500 uA, limits at 300 mV
xr_plus_gain_load_p vcc plus_gain_p vss rppd w=1u l=2.17u ; 600 ohm, 300 mV at the data level the clock replica assumes
xr_plus_gain_load_n vcc plus_gain_n vss rppd w=1u l=2.17u ; matches its pair
xw_plus_gain_p plus_gain_p vss cparasitic c=4f
xw_plus_gain_n plus_gain_n vss cparasitic c=4f

* +alpha master latch, transparent while ck is low
xr_plus_master_load_p vcc plus_master_p vss rppd w=2u l=1.65u ; 250 ohm, 300 mV at 1.2 mA
xr_plus_master_load_n vcc plus_master_n vss rppd w=2u l=1.65u ; 250 ohm, 300 mV at 1.2 mA
xq_plus_master_in_p plus_master_n plus_gain_p plus_master_track vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_plus_master_in_n plus_master_p plus_gain_n plus_master_track vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_plus_master_hold_p plus_master_n plus_master_p plus_master_hold vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_plus_master_hold_n plus_master_p plus_master_n plus_master_hold vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_plus_master_ck_track plus_master_track ck_n plus_master_tail vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_plus_master_ck_hold plus_master_hold ck_p plus_master_tail vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xm_plus_master_tail plus_master_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=12 ad=2.9p as=2.9p pd=20.6u ps=20.6u ; 1.2 mA tail, Vds 0.39 V at ss_cold on the 5 GHz buffer
xw_plus_master_p plus_master_p vss cparasitic c=4f
xw_plus_master_n plus_master_n vss cparasitic c=4f

* +alpha slave latch, transparent while ck is high
xr_plus_slave_load_n vcc plus_q_n vss rppd w=2u l=1.65u ; 250 ohm, 300 mV at 1.2 mA
xr_plus_slave_load_p vcc plus_q_p vss rppd w=2u l=1.65u ; 250 ohm, 300 mV at 1.2 mA
xq_plus_slave_in_p plus_q_n plus_master_p plus_slave_track vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_plus_slave_in_n plus_q_p plus_master_n plus_slave_track vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
* Dummy junctions cross-coupled on the slave input pair. Each dummy's Cbc carries the opposite
* output's swing into the same master node, so the slave's collectors no longer kick the master
* toward the previous decision at the clock edge. The emitter is tied to the base, which leaves
* only the base-collector junction, of the same area and bias range as the pair it cancels.
xq_plus_slave_neut_p plus_q_p plus_master_p plus_master_p vss npn13G2 Nx=1 ; Cbc of xq_plus_slave_in_p, to the other collector
xq_plus_slave_neut_n plus_q_n plus_master_n plus_master_n vss npn13G2 Nx=1 ; Cbc of xq_plus_slave_in_n, to the other collector
xq_plus_slave_hold_p plus_q_n plus_q_p plus_slave_hold vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_plus_slave_hold_n plus_q_p plus_q_n plus_slave_hold vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_plus_slave_ck_track plus_slave_track ck_p plus_slave_tail vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_plus_slave_ck_hold plus_slave_hold ck_n plus_slave_tail vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xm_plus_slave_tail plus_slave_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=12 ad=2.9p as=2.9p pd=20.6u ps=20.6u ; 1.2 mA tail, Vds 0.39 V at ss_cold on the 5 GHz buffer
xw_plus_q_p plus_q_p vss cparasitic c=6f
xw_plus_q_n plus_q_n vss cparasitic c=6f

* -alpha preamp
xq_minus_in_p minus_amp_n in_p minus_emit_p vss npn13G2 Nx=1 ; 500 uA, low input load
xq_minus_in_n minus_amp_p in_n minus_emit_n vss npn13G2 Nx=1 ; matches its pair
xr_minus_degen minus_emit_p minus_emit_n vss rppd w=1u l=3.71u ; 1 kohm, 1.1 kohm with both re, as in every sampler
* Each tail is two l=0.5u devices in series, twice the bias diode's length, which halves the
* tails' share of the offset. A single l=1u device does not track the l=0.5u diode on nbias: at
* the same W/L its current went from 0.98 (ss_hot) to 0.63 (ff_cold) of the l=0.5u tail's.
xm_minus_tail_p minus_emit_p nbias minus_tail_mid_p vss sg13_hv_nmos w=23u l=0.5u ng=2 m=5 ad=6.67p as=6.67p pd=46.6u ps=46.6u ; 500 uA, linear within 3 % to 400 mV
xm_minus_tail_p_bottom minus_tail_mid_p nbias vss vss sg13_hv_nmos w=23u l=0.5u ng=2 m=5 ad=6.67p as=6.67p pd=46.6u ps=46.6u ; w=23u for 469 (ss_cold) to 539 uA (ss_hot), 506 at ff_cold
xm_minus_tail_n minus_emit_n nbias minus_tail_mid_n vss sg13_hv_nmos w=23u l=0.5u ng=2 m=5 ad=6.67p as=6.67p pd=46.6u ps=46.6u ; matches its pair
xm_minus_tail_n_bottom minus_tail_mid_n nbias vss vss sg13_hv_nmos w=23u l=0.5u ng=2 m=5 ad=6.67p as=6.67p pd=46.6u ps=46.6u ; matches its pair
xr_minus_load_p vcc minus_amp_p vss rppd w=2u l=2.75u ; 390 ohm, 0.27 V drop with the DACs' standing 170 uA, gain 0.66
xr_minus_load_n vcc minus_amp_n vss rppd w=2u l=2.75u ; matches its pair
xw_minus_amp_p minus_amp_p vss cparasitic c=6f
xw_minus_amp_n minus_amp_n vss cparasitic c=6f

* -alpha DAC injection
xm_minus_cas_p minus_amp_p vcas inj_minus_p vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=2.9p as=2.9p pd=20.6u ps=20.6u ; 34 uA/um at full scale with the wider trim, near the vcas replica's 33
xm_minus_cas_n minus_amp_n vcas inj_minus_n vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=2.9p as=2.9p pd=20.6u ps=20.6u ; matches its pair

* -alpha limiting gain stage: the latch's memory of its last decision, about 5 mV at its input,
* is divided by this gain as well as the preamp's before it reaches the sampler's input
xq_minus_gain_in_p minus_gain_n minus_amp_p minus_gain_emit vss npn13G2 Nx=1 ; 500 uA, undegenerated, gain 5.8
xq_minus_gain_in_n minus_gain_p minus_amp_n minus_gain_emit vss npn13G2 Nx=1 ; matches its pair
xm_minus_gain_tail minus_gain_emit nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=5 ad=2.9p as=2.9p pd=20.6u ps=20.6u ; 500 uA, limits at 300 mV
xr_minus_gain_load_p vcc minus_gain_p vss rppd w=1u l=2.17u ; 600 ohm, 300 mV at the data level the clock replica assumes
xr_minus_gain_load_n vcc minus_gain_n vss rppd w=1u l=2.17u ; matches its pair
xw_minus_gain_p minus_gain_p vss cparasitic c=4f
xw_minus_gain_n minus_gain_n vss cparasitic c=4f

* -alpha master latch, transparent while ck is low
xr_minus_master_load_p vcc minus_master_p vss rppd w=2u l=1.65u ; 250 ohm, 300 mV at 1.2 mA
xr_minus_master_load_n vcc minus_master_n vss rppd w=2u l=1.65u ; 250 ohm, 300 mV at 1.2 mA
xq_minus_master_in_p minus_master_n minus_gain_p minus_master_track vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_minus_master_in_n minus_master_p minus_gain_n minus_master_track vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_minus_master_hold_p minus_master_n minus_master_p minus_master_hold vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_minus_master_hold_n minus_master_p minus_master_n minus_master_hold vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_minus_master_ck_track minus_master_track ck_n minus_master_tail vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_minus_master_ck_hold minus_master_hold ck_p minus_master_tail vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xm_minus_master_tail minus_master_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=12 ad=2.9p as=2.9p pd=20.6u ps=20.6u ; 1.2 mA tail, Vds 0.39 V at ss_cold on the 5 GHz buffer
xw_minus_master_p minus_master_p vss cparasitic c=4f
xw_minus_master_n minus_master_n vss cparasitic c=4f

* -alpha slave latch, transparent while ck is high
xr_minus_slave_load_n vcc minus_q_n vss rppd w=2u l=1.65u ; 250 ohm, 300 mV at 1.2 mA
xr_minus_slave_load_p vcc minus_q_p vss rppd w=2u l=1.65u ; 250 ohm, 300 mV at 1.2 mA
xq_minus_slave_in_p minus_q_n minus_master_p minus_slave_track vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_minus_slave_in_n minus_q_p minus_master_n minus_slave_track vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
* Dummy junctions cross-coupled on the slave input pair. Each dummy's Cbc carries the opposite
* output's swing into the same master node, so the slave's collectors no longer kick the master
* toward the previous decision at the clock edge. The emitter is tied to the base, which leaves
* only the base-collector junction, of the same area and bias range as the pair it cancels.
xq_minus_slave_neut_p minus_q_p minus_master_p minus_master_p vss npn13G2 Nx=1 ; Cbc of xq_minus_slave_in_p, to the other collector
xq_minus_slave_neut_n minus_q_n minus_master_n minus_master_n vss npn13G2 Nx=1 ; Cbc of xq_minus_slave_in_n, to the other collector
xq_minus_slave_hold_p minus_q_n minus_q_p minus_slave_hold vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_minus_slave_hold_n minus_q_p minus_q_n minus_slave_hold vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_minus_slave_ck_track minus_slave_track ck_p minus_slave_tail vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_minus_slave_ck_hold minus_slave_hold ck_n minus_slave_tail vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xm_minus_slave_tail minus_slave_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=12 ad=2.9p as=2.9p pd=20.6u ps=20.6u ; 1.2 mA tail, Vds 0.39 V at ss_cold on the 5 GHz buffer
xw_minus_q_p minus_q_p vss cparasitic c=6f
xw_minus_q_n minus_q_n vss cparasitic c=6f

* select level shift
xq_shift_p vcc sel_p shift_p vss npn13G2 Nx=1 ; 300 uA, one Vbe down
xq_shift_n vcc sel_n shift_n vss npn13G2 Nx=1 ; matches its pair
xm_shift_p shift_p nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=3 ad=2.9p as=2.9p pd=20.6u ps=20.6u ; 300 uA, fast enough into the select pair
xm_shift_n shift_n nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=3 ad=2.9p as=2.9p pd=20.6u ps=20.6u ; matches its pair
xw_shift_p shift_p vss cparasitic c=4f
xw_shift_n shift_n vss cparasitic c=4f

* select mux
xr_mux_load_n vcc d_n vss rppd w=2u l=1.65u ; 250 ohm, 300 mV at 1.2 mA
xr_mux_load_p vcc d_p vss rppd w=2u l=1.65u ; 250 ohm, 300 mV at 1.2 mA
xq_mux_plus_p d_n plus_q_p mux_plus vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_mux_plus_n d_p plus_q_n mux_plus vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_mux_minus_p d_n minus_q_p mux_minus vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_mux_minus_n d_p minus_q_n mux_minus vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_mux_sel_p mux_plus shift_p mux_tail vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_mux_sel_n mux_minus shift_n mux_tail vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xm_mux_tail mux_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=12 ad=2.9p as=2.9p pd=20.6u ps=20.6u ; 1.2 mA tail, Vds 0.35 V at ss_cold
xw_mux_plus mux_plus vss cparasitic c=3f
xw_mux_minus mux_minus vss cparasitic c=3f
.ends spec_pair
