* Error sampler
.subckt err_sampler in_p in_n ck_p ck_n e_p e_n
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 tr0 tr1
+ tr2 tr3 tr4 tr5 nbias vcc vdd vss

* DAC unit bias
xm_ref ref nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u $ 100 uA, the bias unit
xm_ref_diode ref ref vcc vcc sg13_hv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u m=2 $ two halves, so the copy is 50 uA
xm_ref_copy dbias ref vcc vcc sg13_hv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u $ 50 uA into the cell diode
xm_cell_diode dbias dbias vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=32 $ 32 cells, 1.56 uA each

* preamp
xq_in_p amp_n in_p emit_p vss npn13G2 Nx=1                               $ 500 uA per side, small input load
xq_in_n amp_p in_n emit_n vss npn13G2 Nx=1                               $ matches its pair
xr_degen emit_p emit_n vss rppd w=1u l=4.4u                              $ sets 2 mV per threshold LSB, linear past full code
xm_tail_p emit_p nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u m=5 $ 500 uA, split tails keep the drop off the degeneration
xm_tail_n emit_n nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u m=5 $ matches its pair
xr_load_p vcc amp_p vss rppd w=2u l=1.53u                                $ common mode about vcc - 0.2 V with the DAC current
xr_load_n vcc amp_n vss rppd w=2u l=1.53u                                $ matches its pair
xw_amp_p amp_p vss cparasitic c=8f                                       $ preamp to master wire
xw_amp_n amp_n vss cparasitic c=8f                                       $ matches its pair

* DAC steering to the loads
xq_th_to_p amp_p th_base_p th_bus vss npn13G2 Nx=1                       $ up to 0.8 mA of threshold current
xq_th_to_n amp_n th_base_n th_bus vss npn13G2 Nx=1                       $ matches its pair
xq_tr_to_p amp_p tr_base_p tr_bus vss npn13G2 Nx=1                       $ smallest device, trim is under 50 uA
xq_tr_to_n amp_n tr_base_n tr_bus vss npn13G2 Nx=1                       $ matches its pair
xq_th_back_p amp_p th_base_n th_back vss npn13G2 Nx=1                    $ returns the bleed of the threshold bus
xq_th_back_n amp_n th_base_p th_back vss npn13G2 Nx=1                    $ matches its pair
xq_tr_back_p amp_p tr_base_n tr_back vss npn13G2 Nx=1                    $ returns the bleed of the trim bus
xq_tr_back_n amp_n tr_base_p tr_back vss npn13G2 Nx=1                    $ matches its pair
xq_dump_p amp_p vcc dump_bus vss npn13G2 Nx=1                            $ half of the unused DAC current
xq_dump_n amp_n vcc dump_bus vss npn13G2 Nx=1                            $ the other half, so the common mode holds

* bus bleeds
* Keep one cell on every bus, so no steering emitter floats at code 0 or full scale.
* Each bleed on a signal bus is returned by an equal one on its cross-wired pair.
xm_th_bus_bleed th_bus dbias vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ one cell
xm_th_back_bleed th_back dbias vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ one cell
xm_tr_bus_bleed tr_bus dbias vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ one cell
xm_tr_back_bleed tr_back dbias vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ one cell
xm_dump_bus_bleed dump_bus dbias vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ one cell

* threshold sign
xr_th_base_p vcc th_base_p vss rppd w=1u l=38u                           $ 10 kohm, 0.3 V off-drive with 20 cells
xr_th_base_n vcc th_base_n vss rppd w=1u l=38u                           $ matches its pair
xm_th_plus_on th_plus th8 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ minimum, static gate switch
xm_th_plus_off th_plus th8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ minimum, static gate switch
xm_th_minus_on th_minus th_plus dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_th_minus_off th_minus th_plus vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_th_pull_n th_base_n th_plus vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=20 $ 31 uA, positive sign pulls the n base down
xm_th_pull_p th_base_p th_minus vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=20 $ matches its pair

* trim sign
xr_tr_base_p vcc tr_base_p vss rppd w=1u l=38u                           $ 10 kohm, 0.3 V off-drive with 20 cells
xr_tr_base_n vcc tr_base_n vss rppd w=1u l=38u                           $ matches its pair
xm_tr_plus_on tr_plus tr5 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ minimum, static gate switch
xm_tr_plus_off tr_plus tr5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ minimum, static gate switch
xm_tr_minus_on tr_minus tr_plus dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_tr_minus_off tr_minus tr_plus vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_tr_pull_n tr_base_n tr_plus vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=20 $ 31 uA, positive sign pulls the n base down
xm_tr_pull_p tr_base_p tr_minus vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=20 $ matches its pair

* threshold magnitude cells
xm_th0_dump_on th0_dump th0 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_th0_dump_off th0_dump th0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_th0_signal_on th0_signal th0_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_th0_signal_off th0_signal th0_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_th0_signal th_bus th0_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=2 $ 2 cells
xm_th0_dump dump_bus th0_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=2 $ 2 cells
xm_th1_dump_on th1_dump th1 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_th1_dump_off th1_dump th1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_th1_signal_on th1_signal th1_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_th1_signal_off th1_signal th1_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_th1_signal th_bus th1_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=4 $ 4 cells
xm_th1_dump dump_bus th1_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=4 $ 4 cells
xm_th2_dump_on th2_dump th2 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_th2_dump_off th2_dump th2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_th2_signal_on th2_signal th2_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_th2_signal_off th2_signal th2_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_th2_signal th_bus th2_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=8 $ 8 cells
xm_th2_dump dump_bus th2_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=8 $ 8 cells
xm_th3_dump_on th3_dump th3 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_th3_dump_off th3_dump th3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_th3_signal_on th3_signal th3_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_th3_signal_off th3_signal th3_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_th3_signal th_bus th3_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=16 $ 16 cells
xm_th3_dump dump_bus th3_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=16 $ 16 cells
xm_th4_dump_on th4_dump th4 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_th4_dump_off th4_dump th4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_th4_signal_on th4_signal th4_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_th4_signal_off th4_signal th4_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_th4_signal th_bus th4_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=32 $ 32 cells
xm_th4_dump dump_bus th4_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=32 $ 32 cells
xm_th5_dump_on th5_dump th5 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_th5_dump_off th5_dump th5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_th5_signal_on th5_signal th5_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_th5_signal_off th5_signal th5_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_th5_signal th_bus th5_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=64 $ 64 cells
xm_th5_dump dump_bus th5_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=64 $ 64 cells
xm_th6_dump_on th6_dump th6 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_th6_dump_off th6_dump th6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_th6_signal_on th6_signal th6_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_th6_signal_off th6_signal th6_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_th6_signal th_bus th6_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=128 $ 128 cells
xm_th6_dump dump_bus th6_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=128 $ 128 cells
xm_th7_dump_on th7_dump th7 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_th7_dump_off th7_dump th7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_th7_signal_on th7_signal th7_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_th7_signal_off th7_signal th7_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_th7_signal th_bus th7_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=256 $ 256 cells
xm_th7_dump dump_bus th7_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=256 $ 256 cells

* trim magnitude cells
xm_tr0_dump_on tr0_dump tr0 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_tr0_dump_off tr0_dump tr0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_tr0_signal_on tr0_signal tr0_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_tr0_signal_off tr0_signal tr0_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_tr0_signal tr_bus tr0_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=1 $ 1 cells
xm_tr0_dump dump_bus tr0_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=1 $ 1 cells
xm_tr1_dump_on tr1_dump tr1 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_tr1_dump_off tr1_dump tr1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_tr1_signal_on tr1_signal tr1_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_tr1_signal_off tr1_signal tr1_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_tr1_signal tr_bus tr1_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=2 $ 2 cells
xm_tr1_dump dump_bus tr1_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=2 $ 2 cells
xm_tr2_dump_on tr2_dump tr2 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_tr2_dump_off tr2_dump tr2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_tr2_signal_on tr2_signal tr2_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_tr2_signal_off tr2_signal tr2_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_tr2_signal tr_bus tr2_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=4 $ 4 cells
xm_tr2_dump dump_bus tr2_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=4 $ 4 cells
xm_tr3_dump_on tr3_dump tr3 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_tr3_dump_off tr3_dump tr3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_tr3_signal_on tr3_signal tr3_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_tr3_signal_off tr3_signal tr3_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_tr3_signal tr_bus tr3_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=8 $ 8 cells
xm_tr3_dump dump_bus tr3_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=8 $ 8 cells
xm_tr4_dump_on tr4_dump tr4 dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ static gate switch
xm_tr4_dump_off tr4_dump tr4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static gate switch
xm_tr4_signal_on tr4_signal tr4_dump dbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter run from dbias
xm_tr4_signal_off tr4_signal tr4_dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ inverter run from dbias
xm_tr4_signal tr_bus tr4_signal vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=16 $ 16 cells
xm_tr4_dump dump_bus tr4_dump vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u m=16 $ 16 cells

* master latch, transparent while ck is low
xr_master_load_p vcc master_p vss rppd w=2u l=1.8u                       $ 250 ohm, 0.3 V swing at 1.2 mA
xr_master_load_n vcc master_n vss rppd w=2u l=1.8u                       $ matches its pair
xq_master_data_p master_n amp_p master_track vss npn13G2 Nx=1            $ 1.2 mA peak, near peak fT
xq_master_data_n master_p amp_n master_track vss npn13G2 Nx=1            $ matches its pair
xq_master_keep_p master_n master_p master_hold vss npn13G2 Nx=1          $ loop gain about 6
xq_master_keep_n master_p master_n master_hold vss npn13G2 Nx=1          $ matches its pair
xq_master_clock_track master_track ck_n master_tail vss npn13G2 Nx=1     $ 1.2 mA
xq_master_clock_hold master_hold ck_p master_tail vss npn13G2 Nx=1       $ 1.2 mA
xm_master_tail master_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u m=12 $ 1.2 mA, Vds about 0.43 V at ss_cold
xw_master_q_p master_p vss cparasitic c=8f                               $ output wire
xw_master_q_n master_n vss cparasitic c=8f                               $ matches its pair

* slave latch, transparent while ck is high
xr_slave_load_p vcc e_p vss rppd w=2u l=1.8u                             $ 250 ohm, 0.3 V swing at 1.2 mA
xr_slave_load_n vcc e_n vss rppd w=2u l=1.8u                             $ matches its pair
xq_slave_data_p e_n master_p slave_track vss npn13G2 Nx=1                $ 1.2 mA peak, near peak fT
xq_slave_data_n e_p master_n slave_track vss npn13G2 Nx=1                $ matches its pair
xq_slave_keep_p e_n e_p slave_hold vss npn13G2 Nx=1                      $ loop gain about 6
xq_slave_keep_n e_p e_n slave_hold vss npn13G2 Nx=1                      $ matches its pair
xq_slave_clock_track slave_track ck_p slave_tail vss npn13G2 Nx=1        $ 1.2 mA
xq_slave_clock_hold slave_hold ck_n slave_tail vss npn13G2 Nx=1          $ 1.2 mA
xm_slave_tail slave_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u m=12 $ 1.2 mA, Vds about 0.43 V at ss_cold
xw_slave_q_p e_p vss cparasitic c=5f                                     $ output wire
xw_slave_q_n e_n vss cparasitic c=5f                                     $ matches its pair

.ends err_sampler
