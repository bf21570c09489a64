* Speculative sampler pair
.subckt spec_pair in_p in_n ck_p ck_n sel_p sel_n d_p d_n
+ thp0 thp1 thp2 thp3 thp4 thp5 thp6 thp7 thm0 thm1 thm2
+ thm3 thm4 thm5 thm6 thm7 trp0 trp1 trp2 trp3 trp4 trp5
+ trm0 trm1 trm2 trm3 trm4 trm5 nbias vcc vdd vss

* DAC unit bias
xm_ref ref nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u $ 100 uA, the bias unit
xm_ref_diode ref ref vcc vcc sg13_hv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u m=2 $ two halves, so the copy is 50 uA
xm_ref_copy dbias ref vcc vcc sg13_hv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u $ 50 uA into the cell diode
xm_cell_diode dbias dbias vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=32 $ 32 cells, 1.56 uA each

* +alpha sampler

* preamp
xq_plus_in_p plus_amp_n in_p plus_emit_p vss npn13G2 Nx=1                $ 400 uA per side, small input load
xq_plus_in_n plus_amp_p in_n plus_emit_n vss npn13G2 Nx=1                $ matches its pair
xr_plus_degen plus_emit_p plus_emit_n vss rppd w=1u l=4.3u               $ sets 2 mV per threshold LSB, linear past full code
xm_plus_tail_p plus_emit_p nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u m=4 $ 400 uA, split tails keep the drop off the degeneration
xm_plus_tail_n plus_emit_n nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u m=4 $ matches its pair
xr_plus_load_p vcc plus_amp_p vss rppd w=2u l=2.33u                      $ common mode about vcc - 0.2 V with the DAC current
xr_plus_load_n vcc plus_amp_n vss rppd w=2u l=2.33u                      $ matches its pair
xw_plus_amp_p plus_amp_p vss cparasitic c=8f                             $ preamp to master wire
xw_plus_amp_n plus_amp_n vss cparasitic c=8f                             $ matches its pair

* DAC steering to the loads
xq_plus_th_to_p plus_amp_p plus_th_base_p plus_th_bus vss npn13G2 Nx=1   $ up to 0.8 mA of threshold current
xq_plus_th_to_n plus_amp_n plus_th_base_n plus_th_bus vss npn13G2 Nx=1   $ matches its pair
xq_plus_tr_to_p plus_amp_p plus_tr_base_p plus_tr_bus vss npn13G2 Nx=1   $ smallest device, trim is under 50 uA
xq_plus_tr_to_n plus_amp_n plus_tr_base_n plus_tr_bus vss npn13G2 Nx=1   $ matches its pair
xq_plus_th_back_p plus_amp_p plus_th_base_n plus_th_back vss npn13G2 Nx=1 $ returns the bleed of the threshold bus
xq_plus_th_back_n plus_amp_n plus_th_base_p plus_th_back vss npn13G2 Nx=1 $ matches its pair
xq_plus_tr_back_p plus_amp_p plus_tr_base_n plus_tr_back vss npn13G2 Nx=1 $ returns the bleed of the trim bus
xq_plus_tr_back_n plus_amp_n plus_tr_base_p plus_tr_back vss npn13G2 Nx=1 $ matches its pair
xq_plus_dump_p plus_amp_p vcc plus_dump_bus vss npn13G2 Nx=1             $ half of the unused DAC current
xq_plus_dump_n plus_amp_n vcc plus_dump_bus vss npn13G2 Nx=1             $ the other half, so the common mode holds

* bus bleeds
* Keep one cell on every bus, so no steering emitter floats at code 0 or full scale.
* Each bleed on a signal bus is returned by an equal one on its cross-wired pair.
xm_plus_th_bus_bleed plus_th_bus dbias vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ one cell
xm_plus_th_back_bleed plus_th_back dbias vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ one cell
xm_plus_tr_bus_bleed plus_tr_bus dbias vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ one cell
xm_plus_tr_back_bleed plus_tr_back dbias vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ one cell
xm_plus_dump_bus_bleed plus_dump_bus dbias vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ one cell

* threshold sign
xr_plus_th_base_p vcc plus_th_base_p vss rppd w=1u l=38u                 $ 10 kohm, 0.3 V off-drive with 20 cells
xr_plus_th_base_n vcc plus_th_base_n vss rppd w=1u l=38u                 $ matches its pair
xm_plus_th_plus_on plus_th_plus thp7 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ minimum, static gate switch
xm_plus_th_plus_off plus_th_plus thp7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ minimum, static gate switch
xm_plus_th_minus_on plus_th_minus plus_th_plus dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_plus_th_minus_off plus_th_minus plus_th_plus vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_plus_th_pull_n plus_th_base_n plus_th_plus vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=20 $ 31 uA, positive sign pulls the n base down
xm_plus_th_pull_p plus_th_base_p plus_th_minus vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=20 $ matches its pair

* trim sign
xr_plus_tr_base_p vcc plus_tr_base_p vss rppd w=1u l=38u                 $ 10 kohm, 0.3 V off-drive with 20 cells
xr_plus_tr_base_n vcc plus_tr_base_n vss rppd w=1u l=38u                 $ matches its pair
xm_plus_tr_plus_on plus_tr_plus trp5 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ minimum, static gate switch
xm_plus_tr_plus_off plus_tr_plus trp5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ minimum, static gate switch
xm_plus_tr_minus_on plus_tr_minus plus_tr_plus dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_plus_tr_minus_off plus_tr_minus plus_tr_plus vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_plus_tr_pull_n plus_tr_base_n plus_tr_plus vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=20 $ 31 uA, positive sign pulls the n base down
xm_plus_tr_pull_p plus_tr_base_p plus_tr_minus vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=20 $ matches its pair

* threshold magnitude cells
xm_plus_thp0_dump_on plus_thp0_dump thp0 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_plus_thp0_dump_off plus_thp0_dump thp0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_plus_thp0_signal_on plus_thp0_signal plus_thp0_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_plus_thp0_signal_off plus_thp0_signal plus_thp0_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_plus_thp0_signal plus_th_bus plus_thp0_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=2 $ 2 cells
xm_plus_thp0_dump plus_dump_bus plus_thp0_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=2 $ 2 cells
xm_plus_thp1_dump_on plus_thp1_dump thp1 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_plus_thp1_dump_off plus_thp1_dump thp1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_plus_thp1_signal_on plus_thp1_signal plus_thp1_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_plus_thp1_signal_off plus_thp1_signal plus_thp1_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_plus_thp1_signal plus_th_bus plus_thp1_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=4 $ 4 cells
xm_plus_thp1_dump plus_dump_bus plus_thp1_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=4 $ 4 cells
xm_plus_thp2_dump_on plus_thp2_dump thp2 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_plus_thp2_dump_off plus_thp2_dump thp2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_plus_thp2_signal_on plus_thp2_signal plus_thp2_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_plus_thp2_signal_off plus_thp2_signal plus_thp2_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_plus_thp2_signal plus_th_bus plus_thp2_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=8 $ 8 cells
xm_plus_thp2_dump plus_dump_bus plus_thp2_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=8 $ 8 cells
xm_plus_thp3_dump_on plus_thp3_dump thp3 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_plus_thp3_dump_off plus_thp3_dump thp3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_plus_thp3_signal_on plus_thp3_signal plus_thp3_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_plus_thp3_signal_off plus_thp3_signal plus_thp3_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_plus_thp3_signal plus_th_bus plus_thp3_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=16 $ 16 cells
xm_plus_thp3_dump plus_dump_bus plus_thp3_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=16 $ 16 cells
xm_plus_thp4_dump_on plus_thp4_dump thp4 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_plus_thp4_dump_off plus_thp4_dump thp4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_plus_thp4_signal_on plus_thp4_signal plus_thp4_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_plus_thp4_signal_off plus_thp4_signal plus_thp4_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_plus_thp4_signal plus_th_bus plus_thp4_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=32 $ 32 cells
xm_plus_thp4_dump plus_dump_bus plus_thp4_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=32 $ 32 cells
xm_plus_thp5_dump_on plus_thp5_dump thp5 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_plus_thp5_dump_off plus_thp5_dump thp5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_plus_thp5_signal_on plus_thp5_signal plus_thp5_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_plus_thp5_signal_off plus_thp5_signal plus_thp5_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_plus_thp5_signal plus_th_bus plus_thp5_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=64 $ 64 cells
xm_plus_thp5_dump plus_dump_bus plus_thp5_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=64 $ 64 cells
xm_plus_thp6_dump_on plus_thp6_dump thp6 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_plus_thp6_dump_off plus_thp6_dump thp6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_plus_thp6_signal_on plus_thp6_signal plus_thp6_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_plus_thp6_signal_off plus_thp6_signal plus_thp6_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_plus_thp6_signal plus_th_bus plus_thp6_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=128 $ 128 cells
xm_plus_thp6_dump plus_dump_bus plus_thp6_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=128 $ 128 cells

* trim magnitude cells
xm_plus_trp0_dump_on plus_trp0_dump trp0 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_plus_trp0_dump_off plus_trp0_dump trp0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_plus_trp0_signal_on plus_trp0_signal plus_trp0_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_plus_trp0_signal_off plus_trp0_signal plus_trp0_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_plus_trp0_signal plus_tr_bus plus_trp0_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=1 $ 1 cells
xm_plus_trp0_dump plus_dump_bus plus_trp0_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=1 $ 1 cells
xm_plus_trp1_dump_on plus_trp1_dump trp1 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_plus_trp1_dump_off plus_trp1_dump trp1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_plus_trp1_signal_on plus_trp1_signal plus_trp1_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_plus_trp1_signal_off plus_trp1_signal plus_trp1_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_plus_trp1_signal plus_tr_bus plus_trp1_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=2 $ 2 cells
xm_plus_trp1_dump plus_dump_bus plus_trp1_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=2 $ 2 cells
xm_plus_trp2_dump_on plus_trp2_dump trp2 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_plus_trp2_dump_off plus_trp2_dump trp2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_plus_trp2_signal_on plus_trp2_signal plus_trp2_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_plus_trp2_signal_off plus_trp2_signal plus_trp2_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_plus_trp2_signal plus_tr_bus plus_trp2_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=4 $ 4 cells
xm_plus_trp2_dump plus_dump_bus plus_trp2_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=4 $ 4 cells
xm_plus_trp3_dump_on plus_trp3_dump trp3 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_plus_trp3_dump_off plus_trp3_dump trp3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_plus_trp3_signal_on plus_trp3_signal plus_trp3_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_plus_trp3_signal_off plus_trp3_signal plus_trp3_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_plus_trp3_signal plus_tr_bus plus_trp3_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=8 $ 8 cells
xm_plus_trp3_dump plus_dump_bus plus_trp3_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=8 $ 8 cells
xm_plus_trp4_dump_on plus_trp4_dump trp4 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_plus_trp4_dump_off plus_trp4_dump trp4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_plus_trp4_signal_on plus_trp4_signal plus_trp4_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_plus_trp4_signal_off plus_trp4_signal plus_trp4_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_plus_trp4_signal plus_tr_bus plus_trp4_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=16 $ 16 cells
xm_plus_trp4_dump plus_dump_bus plus_trp4_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=16 $ 16 cells

* master latch, transparent while ck is low
xr_plus_master_load_p vcc plus_master_p vss rppd w=2u l=1.8u             $ 250 ohm, 0.3 V swing at 1.2 mA
xr_plus_master_load_n vcc plus_master_n vss rppd w=2u l=1.8u             $ matches its pair
xq_plus_master_data_p plus_master_n plus_amp_p plus_master_track vss npn13G2 Nx=1 $ 1.2 mA peak, near peak fT
xq_plus_master_data_n plus_master_p plus_amp_n plus_master_track vss npn13G2 Nx=1 $ matches its pair
xq_plus_master_keep_p plus_master_n plus_master_p plus_master_hold vss npn13G2 Nx=1 $ loop gain about 6
xq_plus_master_keep_n plus_master_p plus_master_n plus_master_hold vss npn13G2 Nx=1 $ matches its pair
xq_plus_master_clock_track plus_master_track ck_n plus_master_tail vss npn13G2 Nx=1 $ 1.2 mA
xq_plus_master_clock_hold plus_master_hold ck_p plus_master_tail vss npn13G2 Nx=1 $ 1.2 mA
xm_plus_master_tail plus_master_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u m=12 $ 1.2 mA, Vds about 0.43 V at ss_cold
xw_plus_master_q_p plus_master_p vss cparasitic c=8f                     $ output wire
xw_plus_master_q_n plus_master_n vss cparasitic c=8f                     $ matches its pair

* slave latch, transparent while ck is high
xr_plus_slave_load_p vcc plus_q_p vss rppd w=2u l=1.8u                   $ 250 ohm, 0.3 V swing at 1.2 mA
xr_plus_slave_load_n vcc plus_q_n vss rppd w=2u l=1.8u                   $ matches its pair
xq_plus_slave_data_p plus_q_n plus_master_p plus_slave_track vss npn13G2 Nx=1 $ 1.2 mA peak, near peak fT
xq_plus_slave_data_n plus_q_p plus_master_n plus_slave_track vss npn13G2 Nx=1 $ matches its pair
xq_plus_slave_keep_p plus_q_n plus_q_p plus_slave_hold vss npn13G2 Nx=1  $ loop gain about 6
xq_plus_slave_keep_n plus_q_p plus_q_n plus_slave_hold vss npn13G2 Nx=1  $ matches its pair
xq_plus_slave_clock_track plus_slave_track ck_p plus_slave_tail vss npn13G2 Nx=1 $ 1.2 mA
xq_plus_slave_clock_hold plus_slave_hold ck_n plus_slave_tail vss npn13G2 Nx=1 $ 1.2 mA
xm_plus_slave_tail plus_slave_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u m=12 $ 1.2 mA, Vds about 0.43 V at ss_cold
xw_plus_slave_q_p plus_q_p vss cparasitic c=10f                          $ output wire
xw_plus_slave_q_n plus_q_n vss cparasitic c=10f                          $ matches its pair

* -alpha sampler

* preamp
xq_minus_in_p minus_amp_n in_p minus_emit_p vss npn13G2 Nx=1             $ 400 uA per side, small input load
xq_minus_in_n minus_amp_p in_n minus_emit_n vss npn13G2 Nx=1             $ matches its pair
xr_minus_degen minus_emit_p minus_emit_n vss rppd w=1u l=4.3u            $ sets 2 mV per threshold LSB, linear past full code
xm_minus_tail_p minus_emit_p nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u m=4 $ 400 uA, split tails keep the drop off the degeneration
xm_minus_tail_n minus_emit_n nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u m=4 $ matches its pair
xr_minus_load_p vcc minus_amp_p vss rppd w=2u l=2.33u                    $ common mode about vcc - 0.2 V with the DAC current
xr_minus_load_n vcc minus_amp_n vss rppd w=2u l=2.33u                    $ matches its pair
xw_minus_amp_p minus_amp_p vss cparasitic c=8f                           $ preamp to master wire
xw_minus_amp_n minus_amp_n vss cparasitic c=8f                           $ matches its pair

* DAC steering to the loads
xq_minus_th_to_p minus_amp_p minus_th_base_p minus_th_bus vss npn13G2 Nx=1 $ up to 0.8 mA of threshold current
xq_minus_th_to_n minus_amp_n minus_th_base_n minus_th_bus vss npn13G2 Nx=1 $ matches its pair
xq_minus_tr_to_p minus_amp_p minus_tr_base_p minus_tr_bus vss npn13G2 Nx=1 $ smallest device, trim is under 50 uA
xq_minus_tr_to_n minus_amp_n minus_tr_base_n minus_tr_bus vss npn13G2 Nx=1 $ matches its pair
xq_minus_th_back_p minus_amp_p minus_th_base_n minus_th_back vss npn13G2 Nx=1 $ returns the bleed of the threshold bus
xq_minus_th_back_n minus_amp_n minus_th_base_p minus_th_back vss npn13G2 Nx=1 $ matches its pair
xq_minus_tr_back_p minus_amp_p minus_tr_base_n minus_tr_back vss npn13G2 Nx=1 $ returns the bleed of the trim bus
xq_minus_tr_back_n minus_amp_n minus_tr_base_p minus_tr_back vss npn13G2 Nx=1 $ matches its pair
xq_minus_dump_p minus_amp_p vcc minus_dump_bus vss npn13G2 Nx=1          $ half of the unused DAC current
xq_minus_dump_n minus_amp_n vcc minus_dump_bus vss npn13G2 Nx=1          $ the other half, so the common mode holds

* bus bleeds
* Keep one cell on every bus, so no steering emitter floats at code 0 or full scale.
* Each bleed on a signal bus is returned by an equal one on its cross-wired pair.
xm_minus_th_bus_bleed minus_th_bus dbias vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ one cell
xm_minus_th_back_bleed minus_th_back dbias vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ one cell
xm_minus_tr_bus_bleed minus_tr_bus dbias vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ one cell
xm_minus_tr_back_bleed minus_tr_back dbias vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ one cell
xm_minus_dump_bus_bleed minus_dump_bus dbias vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ one cell

* threshold sign
xr_minus_th_base_p vcc minus_th_base_p vss rppd w=1u l=38u               $ 10 kohm, 0.3 V off-drive with 20 cells
xr_minus_th_base_n vcc minus_th_base_n vss rppd w=1u l=38u               $ matches its pair
xm_minus_th_plus_on minus_th_plus thm7 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ minimum, static gate switch
xm_minus_th_plus_off minus_th_plus thm7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ minimum, static gate switch
xm_minus_th_minus_on minus_th_minus minus_th_plus dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_minus_th_minus_off minus_th_minus minus_th_plus vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_minus_th_pull_n minus_th_base_n minus_th_plus vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=20 $ 31 uA, positive sign pulls the n base down
xm_minus_th_pull_p minus_th_base_p minus_th_minus vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=20 $ matches its pair

* trim sign
xr_minus_tr_base_p vcc minus_tr_base_p vss rppd w=1u l=38u               $ 10 kohm, 0.3 V off-drive with 20 cells
xr_minus_tr_base_n vcc minus_tr_base_n vss rppd w=1u l=38u               $ matches its pair
xm_minus_tr_plus_on minus_tr_plus trm5 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ minimum, static gate switch
xm_minus_tr_plus_off minus_tr_plus trm5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ minimum, static gate switch
xm_minus_tr_minus_on minus_tr_minus minus_tr_plus dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_minus_tr_minus_off minus_tr_minus minus_tr_plus vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_minus_tr_pull_n minus_tr_base_n minus_tr_plus vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=20 $ 31 uA, positive sign pulls the n base down
xm_minus_tr_pull_p minus_tr_base_p minus_tr_minus vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=20 $ matches its pair

* threshold magnitude cells
xm_minus_thm0_dump_on minus_thm0_dump thm0 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_minus_thm0_dump_off minus_thm0_dump thm0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_minus_thm0_signal_on minus_thm0_signal minus_thm0_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_minus_thm0_signal_off minus_thm0_signal minus_thm0_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_minus_thm0_signal minus_th_bus minus_thm0_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=2 $ 2 cells
xm_minus_thm0_dump minus_dump_bus minus_thm0_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=2 $ 2 cells
xm_minus_thm1_dump_on minus_thm1_dump thm1 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_minus_thm1_dump_off minus_thm1_dump thm1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_minus_thm1_signal_on minus_thm1_signal minus_thm1_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_minus_thm1_signal_off minus_thm1_signal minus_thm1_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_minus_thm1_signal minus_th_bus minus_thm1_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=4 $ 4 cells
xm_minus_thm1_dump minus_dump_bus minus_thm1_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=4 $ 4 cells
xm_minus_thm2_dump_on minus_thm2_dump thm2 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_minus_thm2_dump_off minus_thm2_dump thm2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_minus_thm2_signal_on minus_thm2_signal minus_thm2_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_minus_thm2_signal_off minus_thm2_signal minus_thm2_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_minus_thm2_signal minus_th_bus minus_thm2_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=8 $ 8 cells
xm_minus_thm2_dump minus_dump_bus minus_thm2_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=8 $ 8 cells
xm_minus_thm3_dump_on minus_thm3_dump thm3 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_minus_thm3_dump_off minus_thm3_dump thm3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_minus_thm3_signal_on minus_thm3_signal minus_thm3_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_minus_thm3_signal_off minus_thm3_signal minus_thm3_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_minus_thm3_signal minus_th_bus minus_thm3_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=16 $ 16 cells
xm_minus_thm3_dump minus_dump_bus minus_thm3_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=16 $ 16 cells
xm_minus_thm4_dump_on minus_thm4_dump thm4 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_minus_thm4_dump_off minus_thm4_dump thm4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_minus_thm4_signal_on minus_thm4_signal minus_thm4_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_minus_thm4_signal_off minus_thm4_signal minus_thm4_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_minus_thm4_signal minus_th_bus minus_thm4_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=32 $ 32 cells
xm_minus_thm4_dump minus_dump_bus minus_thm4_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=32 $ 32 cells
xm_minus_thm5_dump_on minus_thm5_dump thm5 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_minus_thm5_dump_off minus_thm5_dump thm5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_minus_thm5_signal_on minus_thm5_signal minus_thm5_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_minus_thm5_signal_off minus_thm5_signal minus_thm5_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_minus_thm5_signal minus_th_bus minus_thm5_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=64 $ 64 cells
xm_minus_thm5_dump minus_dump_bus minus_thm5_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=64 $ 64 cells
xm_minus_thm6_dump_on minus_thm6_dump thm6 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_minus_thm6_dump_off minus_thm6_dump thm6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_minus_thm6_signal_on minus_thm6_signal minus_thm6_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_minus_thm6_signal_off minus_thm6_signal minus_thm6_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_minus_thm6_signal minus_th_bus minus_thm6_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=128 $ 128 cells
xm_minus_thm6_dump minus_dump_bus minus_thm6_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=128 $ 128 cells

* trim magnitude cells
xm_minus_trm0_dump_on minus_trm0_dump trm0 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_minus_trm0_dump_off minus_trm0_dump trm0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_minus_trm0_signal_on minus_trm0_signal minus_trm0_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_minus_trm0_signal_off minus_trm0_signal minus_trm0_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_minus_trm0_signal minus_tr_bus minus_trm0_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=1 $ 1 cells
xm_minus_trm0_dump minus_dump_bus minus_trm0_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=1 $ 1 cells
xm_minus_trm1_dump_on minus_trm1_dump trm1 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_minus_trm1_dump_off minus_trm1_dump trm1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_minus_trm1_signal_on minus_trm1_signal minus_trm1_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_minus_trm1_signal_off minus_trm1_signal minus_trm1_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_minus_trm1_signal minus_tr_bus minus_trm1_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=2 $ 2 cells
xm_minus_trm1_dump minus_dump_bus minus_trm1_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=2 $ 2 cells
xm_minus_trm2_dump_on minus_trm2_dump trm2 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_minus_trm2_dump_off minus_trm2_dump trm2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_minus_trm2_signal_on minus_trm2_signal minus_trm2_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_minus_trm2_signal_off minus_trm2_signal minus_trm2_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_minus_trm2_signal minus_tr_bus minus_trm2_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=4 $ 4 cells
xm_minus_trm2_dump minus_dump_bus minus_trm2_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=4 $ 4 cells
xm_minus_trm3_dump_on minus_trm3_dump trm3 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_minus_trm3_dump_off minus_trm3_dump trm3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_minus_trm3_signal_on minus_trm3_signal minus_trm3_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_minus_trm3_signal_off minus_trm3_signal minus_trm3_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_minus_trm3_signal minus_tr_bus minus_trm3_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=8 $ 8 cells
xm_minus_trm3_dump minus_dump_bus minus_trm3_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=8 $ 8 cells
xm_minus_trm4_dump_on minus_trm4_dump trm4 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_minus_trm4_dump_off minus_trm4_dump trm4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_minus_trm4_signal_on minus_trm4_signal minus_trm4_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_minus_trm4_signal_off minus_trm4_signal minus_trm4_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_minus_trm4_signal minus_tr_bus minus_trm4_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=16 $ 16 cells
xm_minus_trm4_dump minus_dump_bus minus_trm4_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=16 $ 16 cells

* master latch, transparent while ck is low
xr_minus_master_load_p vcc minus_master_p vss rppd w=2u l=1.8u           $ 250 ohm, 0.3 V swing at 1.2 mA
xr_minus_master_load_n vcc minus_master_n vss rppd w=2u l=1.8u           $ matches its pair
xq_minus_master_data_p minus_master_n minus_amp_p minus_master_track vss npn13G2 Nx=1 $ 1.2 mA peak, near peak fT
xq_minus_master_data_n minus_master_p minus_amp_n minus_master_track vss npn13G2 Nx=1 $ matches its pair
xq_minus_master_keep_p minus_master_n minus_master_p minus_master_hold vss npn13G2 Nx=1 $ loop gain about 6
xq_minus_master_keep_n minus_master_p minus_master_n minus_master_hold vss npn13G2 Nx=1 $ matches its pair
xq_minus_master_clock_track minus_master_track ck_n minus_master_tail vss npn13G2 Nx=1 $ 1.2 mA
xq_minus_master_clock_hold minus_master_hold ck_p minus_master_tail vss npn13G2 Nx=1 $ 1.2 mA
xm_minus_master_tail minus_master_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u m=12 $ 1.2 mA, Vds about 0.43 V at ss_cold
xw_minus_master_q_p minus_master_p vss cparasitic c=8f                   $ output wire
xw_minus_master_q_n minus_master_n vss cparasitic c=8f                   $ matches its pair

* slave latch, transparent while ck is high
xr_minus_slave_load_p vcc minus_q_p vss rppd w=2u l=1.8u                 $ 250 ohm, 0.3 V swing at 1.2 mA
xr_minus_slave_load_n vcc minus_q_n vss rppd w=2u l=1.8u                 $ matches its pair
xq_minus_slave_data_p minus_q_n minus_master_p minus_slave_track vss npn13G2 Nx=1 $ 1.2 mA peak, near peak fT
xq_minus_slave_data_n minus_q_p minus_master_n minus_slave_track vss npn13G2 Nx=1 $ matches its pair
xq_minus_slave_keep_p minus_q_n minus_q_p minus_slave_hold vss npn13G2 Nx=1 $ loop gain about 6
xq_minus_slave_keep_n minus_q_p minus_q_n minus_slave_hold vss npn13G2 Nx=1 $ matches its pair
xq_minus_slave_clock_track minus_slave_track ck_p minus_slave_tail vss npn13G2 Nx=1 $ 1.2 mA
xq_minus_slave_clock_hold minus_slave_hold ck_n minus_slave_tail vss npn13G2 Nx=1 $ 1.2 mA
xm_minus_slave_tail minus_slave_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u m=12 $ 1.2 mA, Vds about 0.43 V at ss_cold
xw_minus_slave_q_p minus_q_p vss cparasitic c=10f                        $ output wire
xw_minus_slave_q_n minus_q_n vss cparasitic c=10f                        $ matches its pair

* select level shift
xr_shift_p sel_p shift_p vss rppd w=1u l=26.8u                           $ 7 kohm, 0.7 V drop, one Vbe less 0.2 V
xr_shift_n sel_n shift_n vss rppd w=1u l=26.8u                           $ matches its pair
xc_shift_p sel_p shift_p cap_cmim w=10u l=10u                            $ 150 fF, five times the base load, passes the edge
xc_shift_n sel_n shift_n cap_cmim w=10u l=10u                            $ matches its pair
xm_shift_p shift_p nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u m=1 $ 100 uA
xm_shift_n shift_n nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u m=1 $ matches its pair
xw_shift_p shift_p vss cparasitic c=15f                                  $ cap bottom plate and wire
xw_shift_n shift_n vss cparasitic c=15f                                  $ matches its pair

* select mux
xr_mux_load_p vcc d_p vss rppd w=2u l=1.8u                               $ 250 ohm, 0.3 V swing at 1.2 mA
xr_mux_load_n vcc d_n vss rppd w=2u l=1.8u                               $ matches its pair
xq_mux_plus_p d_n plus_q_p mux_plus vss npn13G2 Nx=1                     $ 1.2 mA peak
xq_mux_plus_n d_p plus_q_n mux_plus vss npn13G2 Nx=1                     $ matches its pair
xq_mux_minus_p d_n minus_q_p mux_minus vss npn13G2 Nx=1                  $ 1.2 mA peak
xq_mux_minus_n d_p minus_q_n mux_minus vss npn13G2 Nx=1                  $ matches its pair
xq_mux_select_p mux_plus shift_p mux_tail vss npn13G2 Nx=1               $ 1.2 mA
xq_mux_select_n mux_minus shift_n mux_tail vss npn13G2 Nx=1              $ 1.2 mA
xm_mux_tail mux_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u m=12 $ 1.2 mA
xw_mux_p d_p vss cparasitic c=5f                                         $ output stub
xw_mux_n d_n vss cparasitic c=5f                                         $ matches its pair

.ends spec_pair
