* Error sampler
.subckt err_sampler in_p in_n ck_p ck_n e_p e_n inj_p inj_n dbias tbias vcas nbias vcc vdd vss

* DAC unit currents
xm_dac_ref dac_pgate nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.6u ps=20.6u ; 100 uA reference, off with nbias in sleep
xm_dac_pdiode dac_pgate dac_pgate vdd vdd sg13_lv_pmos w=5u l=0.5u m=4 ad=1.45p as=1.45p pd=10.6u ps=10.6u ; Vsd 0.6 V, leaves the reference 0.5 V at ss_cold
xm_dac_pcopy dbias dac_pgate vdd vdd sg13_lv_pmos w=5u l=0.5u m=4 ad=1.45p as=1.45p pd=10.6u ps=10.6u ; 100 uA, charges the DAC gates in about 10 ns
xm_dac_diode dbias dbias vss vss sg13_lv_nmos w=0.5u l=1u m=56 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; 1.79 uA a unit, 2 mV a code with 1.1 kohm
xm_trim_pcopy tbias dac_pgate vdd vdd sg13_lv_pmos w=5u l=0.5u m=6 ad=1.45p as=1.45p pd=10.6u ps=10.6u ; 150 uA into the trim unit diode
xm_trim_diode tbias tbias vss vss sg13_lv_nmos w=0.5u l=1u m=56 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; 2.68 uA a unit, 3 mV a code, +-93 mV over +-31 codes

* preamp
xq_in_p amp_n in_p emit_p vss npn13G2 Nx=1 ; 500 uA, low input load
xq_in_n amp_p in_n emit_n vss npn13G2 Nx=1 ; matches its pair
xr_degen emit_p emit_n vss rppd w=1u l=3.71u ; 1 kohm, 1.1 kohm with both re, as in every sampler
* Each tail is two l=0.5u devices in series, twice the bias diode's length, which halves the
* tails' share of the offset. A single l=1u device does not track the l=0.5u diode on nbias: at
* the same W/L its current went from 0.98 (ss_hot) to 0.63 (ff_cold) of the l=0.5u tail's.
xm_tail_p emit_p nbias tail_mid_p vss sg13_hv_nmos w=23u l=0.5u ng=2 m=5 ad=6.67p as=6.67p pd=46.6u ps=46.6u ; 500 uA, linear within 3 % to 400 mV
xm_tail_p_bottom tail_mid_p nbias vss vss sg13_hv_nmos w=23u l=0.5u ng=2 m=5 ad=6.67p as=6.67p pd=46.6u ps=46.6u ; w=23u for 469 (ss_cold) to 539 uA (ss_hot), 506 at ff_cold
xm_tail_n emit_n nbias tail_mid_n vss sg13_hv_nmos w=23u l=0.5u ng=2 m=5 ad=6.67p as=6.67p pd=46.6u ps=46.6u ; matches its pair
xm_tail_n_bottom tail_mid_n nbias vss vss sg13_hv_nmos w=23u l=0.5u ng=2 m=5 ad=6.67p as=6.67p pd=46.6u ps=46.6u ; matches its pair
xr_load_p vcc amp_p vss rppd w=2u l=1.69u ; 253 ohm, 0.26 V drop with the DACs' standing 540 uA, gain 0.43
xr_load_n vcc amp_n vss rppd w=2u l=1.69u ; matches its pair
xw_amp_p amp_p vss cparasitic c=6f
xw_amp_n amp_n vss cparasitic c=6f

* DAC injection
xm_cas_p amp_p vcas inj_p vss sg13_hv_nmos w=8u l=0.45u ng=2 m=4 ad=2.32p as=2.32p pd=16.6u ps=16.6u ; 34 uA/um at full scale with the wider trim, near the vcas replica's 33
xm_cas_n amp_n vcas inj_n vss sg13_hv_nmos w=8u l=0.45u ng=2 m=4 ad=2.32p as=2.32p pd=16.6u ps=16.6u ; matches its pair

* limiting gain stage: the latch's memory of its last decision, about 5 mV at its input,
* is divided by this gain as well as the preamp's before it reaches the sampler's input
xq_gain_in_p gain_n amp_p gain_emit vss npn13G2 Nx=1 ; 500 uA, undegenerated, gain 5.8
xq_gain_in_n gain_p amp_n gain_emit vss npn13G2 Nx=1 ; matches its pair
xm_gain_tail gain_emit nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=5 ad=2.9p as=2.9p pd=20.6u ps=20.6u ; 500 uA, limits at 300 mV
xr_gain_load_p vcc gain_p vss rppd w=1u l=2.17u ; 600 ohm, 300 mV at the data level the clock replica assumes
xr_gain_load_n vcc gain_n vss rppd w=1u l=2.17u ; matches its pair
xw_gain_p gain_p vss cparasitic c=4f
xw_gain_n gain_n vss cparasitic c=4f

* master latch, transparent while ck is low
xr_master_load_p vcc master_p vss rppd w=2u l=1.65u ; 250 ohm, 300 mV at 1.2 mA
xr_master_load_n vcc master_n vss rppd w=2u l=1.65u ; 250 ohm, 300 mV at 1.2 mA
xq_master_in_p master_n gain_p master_track vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_master_in_n master_p gain_n master_track vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_master_hold_p master_n master_p master_hold vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_master_hold_n master_p master_n master_hold vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_master_ck_track master_track ck_n master_tail vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_master_ck_hold master_hold ck_p master_tail vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xm_master_tail master_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=12 ad=2.9p as=2.9p pd=20.6u ps=20.6u ; 1.2 mA tail, Vds 0.39 V at ss_cold on the 5 GHz buffer
xw_master_p master_p vss cparasitic c=4f
xw_master_n master_n vss cparasitic c=4f

* slave latch, transparent while ck is high
xr_slave_load_n vcc e_n vss rppd w=2u l=1.65u ; 250 ohm, 300 mV at 1.2 mA
xr_slave_load_p vcc e_p vss rppd w=2u l=1.65u ; 250 ohm, 300 mV at 1.2 mA
xq_slave_in_p e_n master_p slave_track vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_slave_in_n e_p master_n slave_track vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
* Dummy junctions cross-coupled on the slave input pair. Each dummy's Cbc carries the opposite
* output's swing into the same master node, so the slave's collectors no longer kick the master
* toward the previous decision at the clock edge. The emitter is tied to the base, which leaves
* only the base-collector junction, of the same area and bias range as the pair it cancels.
xq_slave_neut_p e_p master_p master_p vss npn13G2 Nx=1 ; Cbc of xq_slave_in_p, to the other collector
xq_slave_neut_n e_n master_n master_n vss npn13G2 Nx=1 ; Cbc of xq_slave_in_n, to the other collector
xq_slave_hold_p e_n e_p slave_hold vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_slave_hold_n e_p e_n slave_hold vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_slave_ck_track slave_track ck_p slave_tail vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_slave_ck_hold slave_hold ck_n slave_tail vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xm_slave_tail slave_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=12 ad=2.9p as=2.9p pd=20.6u ps=20.6u ; 1.2 mA tail, Vds 0.39 V at ss_cold on the 5 GHz buffer
xw_e_p e_p vss cparasitic c=6f
xw_e_n e_n vss cparasitic c=6f
.ends err_sampler
