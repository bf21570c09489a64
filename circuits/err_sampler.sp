* Error sampler
.subckt err_sampler in_p in_n ck_p ck_n e_p e_n th0 th1 th2 th3 th4 th5 th6 th7 th8 tr0 tr1 tr2 tr3
+ tr4 tr5 nbias vcc vdd vss

* DAC bias
xm_dac_ref dac_pgate nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.6u ps=20.6u ; 100 uA reference
xm_dac_pdiode dac_pgate dac_pgate vdd vdd sg13_lv_pmos w=5u l=0.5u m=4 ad=1.45p as=1.45p pd=10.6u ps=10.6u ; Vsd 0.6 V, leaves the reference 0.5 V at ss_cold
xm_dac_pcopy dbias dac_pgate vdd vdd sg13_lv_pmos w=5u l=0.5u ad=1.45p as=1.45p pd=10.6u ps=10.6u ; 25 uA into the unit diode
xm_dac_diode dbias dbias vss vss sg13_hv_nmos w=1u l=2u m=28 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 28 units, so one unit is 0.89 uA

* preamp
xq_in_p amp_n in_p emit_p vss npn13G2 Nx=1 ; 500 uA, low input load
xq_in_n amp_p in_n emit_n vss npn13G2 Nx=1 ; matches its pair
xr_degen emit_p emit_n vss rppd w=1u l=3.71u ; 1 kohm, 1.1 kohm with both re
xm_tail_p emit_p nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=5 ad=2.9p as=2.9p pd=20.6u ps=20.6u ; 500 uA, linear past 400 mV
xm_tail_n emit_n nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=5 ad=2.9p as=2.9p pd=20.6u ps=20.6u ; matches its pair
xr_load_p vcc amp_p vss rppd w=2u l=1.79u ; 250 ohm, 0.25 V drop with the DAC, gain 0.45
xr_load_n vcc amp_n vss rppd w=2u l=1.79u ; matches its pair
xw_amp_p amp_p vss cparasitic c=6f
xw_amp_n amp_n vss cparasitic c=6f

* threshold sign
xm_th_sign_p th_sign_n th8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th_sign_n th_sign_n th8 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size

* threshold bit 0
xm_th0_a_nand_pa th0_a_to_p th0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th0_a_nand_pb th0_a_to_p th8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th0_a_nand_na th0_a_to_p th0 th0_a_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th0_a_nand_nb th0_a_mid th8 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th0_a_inv_p th0_a_to_n th0_a_to_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th0_a_inv_n th0_a_to_n th0_a_to_p vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th0_a_to_p amp_p th0_a_to_p th0_a_src vss sg13_hv_nmos w=0.5u l=0.45u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; 1.79 uA, source 0.3 V at ss_cold
xm_th0_a_to_n amp_n th0_a_to_n th0_a_src vss sg13_hv_nmos w=0.5u l=0.45u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; matches its pair
xm_th0_a_cell th0_a_src dbias vss vss sg13_hv_nmos w=1u l=2u m=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 2 units
xm_th0_b_nand_pa th0_b_to_n th0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th0_b_nand_pb th0_b_to_n th_sign_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th0_b_nand_na th0_b_to_n th0 th0_b_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th0_b_nand_nb th0_b_mid th_sign_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th0_b_inv_p th0_b_to_p th0_b_to_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th0_b_inv_n th0_b_to_p th0_b_to_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th0_b_to_n amp_n th0_b_to_n th0_b_src vss sg13_hv_nmos w=0.5u l=0.45u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; 1.79 uA, source 0.3 V at ss_cold
xm_th0_b_to_p amp_p th0_b_to_p th0_b_src vss sg13_hv_nmos w=0.5u l=0.45u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; matches its pair
xm_th0_b_cell th0_b_src dbias vss vss sg13_hv_nmos w=1u l=2u m=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 2 units

* threshold bit 1
xm_th1_a_nand_pa th1_a_to_p th1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th1_a_nand_pb th1_a_to_p th8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th1_a_nand_na th1_a_to_p th1 th1_a_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th1_a_nand_nb th1_a_mid th8 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th1_a_inv_p th1_a_to_n th1_a_to_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th1_a_inv_n th1_a_to_n th1_a_to_p vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th1_a_to_p amp_p th1_a_to_p th1_a_src vss sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 3.57 uA, source 0.3 V at ss_cold
xm_th1_a_to_n amp_n th1_a_to_n th1_a_src vss sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matches its pair
xm_th1_a_cell th1_a_src dbias vss vss sg13_hv_nmos w=1u l=2u m=4 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 4 units
xm_th1_b_nand_pa th1_b_to_n th1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th1_b_nand_pb th1_b_to_n th_sign_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th1_b_nand_na th1_b_to_n th1 th1_b_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th1_b_nand_nb th1_b_mid th_sign_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th1_b_inv_p th1_b_to_p th1_b_to_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th1_b_inv_n th1_b_to_p th1_b_to_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th1_b_to_n amp_n th1_b_to_n th1_b_src vss sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 3.57 uA, source 0.3 V at ss_cold
xm_th1_b_to_p amp_p th1_b_to_p th1_b_src vss sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matches its pair
xm_th1_b_cell th1_b_src dbias vss vss sg13_hv_nmos w=1u l=2u m=4 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 4 units

* threshold bit 2
xm_th2_a_nand_pa th2_a_to_p th2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th2_a_nand_pb th2_a_to_p th8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th2_a_nand_na th2_a_to_p th2 th2_a_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th2_a_nand_nb th2_a_mid th8 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th2_a_inv_p th2_a_to_n th2_a_to_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th2_a_inv_n th2_a_to_n th2_a_to_p vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th2_a_to_p amp_p th2_a_to_p th2_a_src vss sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 7.14 uA, source 0.3 V at ss_cold
xm_th2_a_to_n amp_n th2_a_to_n th2_a_src vss sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; matches its pair
xm_th2_a_cell th2_a_src dbias vss vss sg13_hv_nmos w=1u l=2u m=8 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 8 units
xm_th2_b_nand_pa th2_b_to_n th2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th2_b_nand_pb th2_b_to_n th_sign_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th2_b_nand_na th2_b_to_n th2 th2_b_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th2_b_nand_nb th2_b_mid th_sign_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th2_b_inv_p th2_b_to_p th2_b_to_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th2_b_inv_n th2_b_to_p th2_b_to_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th2_b_to_n amp_n th2_b_to_n th2_b_src vss sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 7.14 uA, source 0.3 V at ss_cold
xm_th2_b_to_p amp_p th2_b_to_p th2_b_src vss sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; matches its pair
xm_th2_b_cell th2_b_src dbias vss vss sg13_hv_nmos w=1u l=2u m=8 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 8 units

* threshold bit 3
xm_th3_a_nand_pa th3_a_to_p th3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th3_a_nand_pb th3_a_to_p th8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th3_a_nand_na th3_a_to_p th3 th3_a_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th3_a_nand_nb th3_a_mid th8 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th3_a_inv_p th3_a_to_n th3_a_to_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th3_a_inv_n th3_a_to_n th3_a_to_p vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th3_a_to_p amp_p th3_a_to_p th3_a_src vss sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 14.3 uA, source 0.3 V at ss_cold
xm_th3_a_to_n amp_n th3_a_to_n th3_a_src vss sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; matches its pair
xm_th3_a_cell th3_a_src dbias vss vss sg13_hv_nmos w=1u l=2u m=16 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 16 units
xm_th3_b_nand_pa th3_b_to_n th3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th3_b_nand_pb th3_b_to_n th_sign_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th3_b_nand_na th3_b_to_n th3 th3_b_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th3_b_nand_nb th3_b_mid th_sign_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th3_b_inv_p th3_b_to_p th3_b_to_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th3_b_inv_n th3_b_to_p th3_b_to_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th3_b_to_n amp_n th3_b_to_n th3_b_src vss sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 14.3 uA, source 0.3 V at ss_cold
xm_th3_b_to_p amp_p th3_b_to_p th3_b_src vss sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; matches its pair
xm_th3_b_cell th3_b_src dbias vss vss sg13_hv_nmos w=1u l=2u m=16 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 16 units

* threshold bit 4
xm_th4_a_nand_pa th4_a_to_p th4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th4_a_nand_pb th4_a_to_p th8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th4_a_nand_na th4_a_to_p th4 th4_a_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th4_a_nand_nb th4_a_mid th8 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th4_a_inv_p th4_a_to_n th4_a_to_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th4_a_inv_n th4_a_to_n th4_a_to_p vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th4_a_to_p amp_p th4_a_to_p th4_a_src vss sg13_hv_nmos w=8u l=0.45u ng=4 ad=1.16p as=1.16p pd=9.16u ps=9.16u ; 28.6 uA, source 0.3 V at ss_cold
xm_th4_a_to_n amp_n th4_a_to_n th4_a_src vss sg13_hv_nmos w=8u l=0.45u ng=4 ad=1.16p as=1.16p pd=9.16u ps=9.16u ; matches its pair
xm_th4_a_cell th4_a_src dbias vss vss sg13_hv_nmos w=1u l=2u m=32 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 32 units
xm_th4_b_nand_pa th4_b_to_n th4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th4_b_nand_pb th4_b_to_n th_sign_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th4_b_nand_na th4_b_to_n th4 th4_b_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th4_b_nand_nb th4_b_mid th_sign_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th4_b_inv_p th4_b_to_p th4_b_to_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th4_b_inv_n th4_b_to_p th4_b_to_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th4_b_to_n amp_n th4_b_to_n th4_b_src vss sg13_hv_nmos w=8u l=0.45u ng=4 ad=1.16p as=1.16p pd=9.16u ps=9.16u ; 28.6 uA, source 0.3 V at ss_cold
xm_th4_b_to_p amp_p th4_b_to_p th4_b_src vss sg13_hv_nmos w=8u l=0.45u ng=4 ad=1.16p as=1.16p pd=9.16u ps=9.16u ; matches its pair
xm_th4_b_cell th4_b_src dbias vss vss sg13_hv_nmos w=1u l=2u m=32 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 32 units

* threshold bit 5
xm_th5_a_nand_pa th5_a_to_p th5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th5_a_nand_pb th5_a_to_p th8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th5_a_nand_na th5_a_to_p th5 th5_a_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th5_a_nand_nb th5_a_mid th8 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th5_a_inv_p th5_a_to_n th5_a_to_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th5_a_inv_n th5_a_to_n th5_a_to_p vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th5_a_to_p amp_p th5_a_to_p th5_a_src vss sg13_hv_nmos w=16u l=0.45u ng=8 ad=2.32p as=2.32p pd=18.3u ps=18.3u ; 57.2 uA, source 0.3 V at ss_cold
xm_th5_a_to_n amp_n th5_a_to_n th5_a_src vss sg13_hv_nmos w=16u l=0.45u ng=8 ad=2.32p as=2.32p pd=18.3u ps=18.3u ; matches its pair
xm_th5_a_cell th5_a_src dbias vss vss sg13_hv_nmos w=1u l=2u m=64 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 64 units
xm_th5_b_nand_pa th5_b_to_n th5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th5_b_nand_pb th5_b_to_n th_sign_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th5_b_nand_na th5_b_to_n th5 th5_b_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th5_b_nand_nb th5_b_mid th_sign_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th5_b_inv_p th5_b_to_p th5_b_to_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th5_b_inv_n th5_b_to_p th5_b_to_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th5_b_to_n amp_n th5_b_to_n th5_b_src vss sg13_hv_nmos w=16u l=0.45u ng=8 ad=2.32p as=2.32p pd=18.3u ps=18.3u ; 57.2 uA, source 0.3 V at ss_cold
xm_th5_b_to_p amp_p th5_b_to_p th5_b_src vss sg13_hv_nmos w=16u l=0.45u ng=8 ad=2.32p as=2.32p pd=18.3u ps=18.3u ; matches its pair
xm_th5_b_cell th5_b_src dbias vss vss sg13_hv_nmos w=1u l=2u m=64 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 64 units

* threshold bit 6
xm_th6_a_nand_pa th6_a_to_p th6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th6_a_nand_pb th6_a_to_p th8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th6_a_nand_na th6_a_to_p th6 th6_a_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th6_a_nand_nb th6_a_mid th8 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th6_a_inv_p th6_a_to_n th6_a_to_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th6_a_inv_n th6_a_to_n th6_a_to_p vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th6_a_to_p amp_p th6_a_to_p th6_a_src vss sg13_hv_nmos w=32u l=0.45u ng=16 ad=4.64p as=4.64p pd=36.6u ps=36.6u ; 114 uA, source 0.3 V at ss_cold
xm_th6_a_to_n amp_n th6_a_to_n th6_a_src vss sg13_hv_nmos w=32u l=0.45u ng=16 ad=4.64p as=4.64p pd=36.6u ps=36.6u ; matches its pair
xm_th6_a_cell th6_a_src dbias vss vss sg13_hv_nmos w=1u l=2u m=128 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 128 units
xm_th6_b_nand_pa th6_b_to_n th6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th6_b_nand_pb th6_b_to_n th_sign_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th6_b_nand_na th6_b_to_n th6 th6_b_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th6_b_nand_nb th6_b_mid th_sign_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th6_b_inv_p th6_b_to_p th6_b_to_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th6_b_inv_n th6_b_to_p th6_b_to_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th6_b_to_n amp_n th6_b_to_n th6_b_src vss sg13_hv_nmos w=32u l=0.45u ng=16 ad=4.64p as=4.64p pd=36.6u ps=36.6u ; 114 uA, source 0.3 V at ss_cold
xm_th6_b_to_p amp_p th6_b_to_p th6_b_src vss sg13_hv_nmos w=32u l=0.45u ng=16 ad=4.64p as=4.64p pd=36.6u ps=36.6u ; matches its pair
xm_th6_b_cell th6_b_src dbias vss vss sg13_hv_nmos w=1u l=2u m=128 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 128 units

* threshold bit 7
xm_th7_a_nand_pa th7_a_to_p th7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th7_a_nand_pb th7_a_to_p th8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th7_a_nand_na th7_a_to_p th7 th7_a_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th7_a_nand_nb th7_a_mid th8 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th7_a_inv_p th7_a_to_n th7_a_to_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th7_a_inv_n th7_a_to_n th7_a_to_p vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th7_a_to_p amp_p th7_a_to_p th7_a_src vss sg13_hv_nmos w=64u l=0.45u ng=32 ad=9.28p as=9.28p pd=73.3u ps=73.3u ; 229 uA, source 0.3 V at ss_cold
xm_th7_a_to_n amp_n th7_a_to_n th7_a_src vss sg13_hv_nmos w=64u l=0.45u ng=32 ad=9.28p as=9.28p pd=73.3u ps=73.3u ; matches its pair
xm_th7_a_cell th7_a_src dbias vss vss sg13_hv_nmos w=1u l=2u m=256 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 256 units
xm_th7_b_nand_pa th7_b_to_n th7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th7_b_nand_pb th7_b_to_n th_sign_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th7_b_nand_na th7_b_to_n th7 th7_b_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th7_b_nand_nb th7_b_mid th_sign_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th7_b_inv_p th7_b_to_p th7_b_to_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th7_b_inv_n th7_b_to_p th7_b_to_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_th7_b_to_n amp_n th7_b_to_n th7_b_src vss sg13_hv_nmos w=64u l=0.45u ng=32 ad=9.28p as=9.28p pd=73.3u ps=73.3u ; 229 uA, source 0.3 V at ss_cold
xm_th7_b_to_p amp_p th7_b_to_p th7_b_src vss sg13_hv_nmos w=64u l=0.45u ng=32 ad=9.28p as=9.28p pd=73.3u ps=73.3u ; matches its pair
xm_th7_b_cell th7_b_src dbias vss vss sg13_hv_nmos w=1u l=2u m=256 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 256 units

* trim sign
xm_tr_sign_p tr_sign_n tr5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr_sign_n tr_sign_n tr5 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size

* trim bit 0
xm_tr0_a_nand_pa tr0_a_to_p tr0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr0_a_nand_pb tr0_a_to_p tr5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr0_a_nand_na tr0_a_to_p tr0 tr0_a_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr0_a_nand_nb tr0_a_mid tr5 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr0_a_inv_p tr0_a_to_n tr0_a_to_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr0_a_inv_n tr0_a_to_n tr0_a_to_p vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr0_a_to_p amp_p tr0_a_to_p tr0_a_src vss sg13_hv_nmos w=0.3u l=0.45u ad=0.087p as=0.087p pd=1.18u ps=1.18u ; 0.893 uA, source 0.35 V at ss_cold
xm_tr0_a_to_n amp_n tr0_a_to_n tr0_a_src vss sg13_hv_nmos w=0.3u l=0.45u ad=0.087p as=0.087p pd=1.18u ps=1.18u ; matches its pair
xm_tr0_a_cell tr0_a_src dbias vss vss sg13_hv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 1 unit
xm_tr0_b_nand_pa tr0_b_to_n tr0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr0_b_nand_pb tr0_b_to_n tr_sign_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr0_b_nand_na tr0_b_to_n tr0 tr0_b_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr0_b_nand_nb tr0_b_mid tr_sign_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr0_b_inv_p tr0_b_to_p tr0_b_to_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr0_b_inv_n tr0_b_to_p tr0_b_to_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr0_b_to_n amp_n tr0_b_to_n tr0_b_src vss sg13_hv_nmos w=0.3u l=0.45u ad=0.087p as=0.087p pd=1.18u ps=1.18u ; 0.893 uA, source 0.35 V at ss_cold
xm_tr0_b_to_p amp_p tr0_b_to_p tr0_b_src vss sg13_hv_nmos w=0.3u l=0.45u ad=0.087p as=0.087p pd=1.18u ps=1.18u ; matches its pair
xm_tr0_b_cell tr0_b_src dbias vss vss sg13_hv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 1 unit

* trim bit 1
xm_tr1_a_nand_pa tr1_a_to_p tr1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr1_a_nand_pb tr1_a_to_p tr5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr1_a_nand_na tr1_a_to_p tr1 tr1_a_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr1_a_nand_nb tr1_a_mid tr5 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr1_a_inv_p tr1_a_to_n tr1_a_to_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr1_a_inv_n tr1_a_to_n tr1_a_to_p vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr1_a_to_p amp_p tr1_a_to_p tr1_a_src vss sg13_hv_nmos w=0.5u l=0.45u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; 1.79 uA, source 0.3 V at ss_cold
xm_tr1_a_to_n amp_n tr1_a_to_n tr1_a_src vss sg13_hv_nmos w=0.5u l=0.45u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; matches its pair
xm_tr1_a_cell tr1_a_src dbias vss vss sg13_hv_nmos w=1u l=2u m=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 2 units
xm_tr1_b_nand_pa tr1_b_to_n tr1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr1_b_nand_pb tr1_b_to_n tr_sign_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr1_b_nand_na tr1_b_to_n tr1 tr1_b_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr1_b_nand_nb tr1_b_mid tr_sign_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr1_b_inv_p tr1_b_to_p tr1_b_to_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr1_b_inv_n tr1_b_to_p tr1_b_to_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr1_b_to_n amp_n tr1_b_to_n tr1_b_src vss sg13_hv_nmos w=0.5u l=0.45u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; 1.79 uA, source 0.3 V at ss_cold
xm_tr1_b_to_p amp_p tr1_b_to_p tr1_b_src vss sg13_hv_nmos w=0.5u l=0.45u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; matches its pair
xm_tr1_b_cell tr1_b_src dbias vss vss sg13_hv_nmos w=1u l=2u m=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 2 units

* trim bit 2
xm_tr2_a_nand_pa tr2_a_to_p tr2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr2_a_nand_pb tr2_a_to_p tr5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr2_a_nand_na tr2_a_to_p tr2 tr2_a_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr2_a_nand_nb tr2_a_mid tr5 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr2_a_inv_p tr2_a_to_n tr2_a_to_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr2_a_inv_n tr2_a_to_n tr2_a_to_p vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr2_a_to_p amp_p tr2_a_to_p tr2_a_src vss sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 3.57 uA, source 0.3 V at ss_cold
xm_tr2_a_to_n amp_n tr2_a_to_n tr2_a_src vss sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matches its pair
xm_tr2_a_cell tr2_a_src dbias vss vss sg13_hv_nmos w=1u l=2u m=4 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 4 units
xm_tr2_b_nand_pa tr2_b_to_n tr2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr2_b_nand_pb tr2_b_to_n tr_sign_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr2_b_nand_na tr2_b_to_n tr2 tr2_b_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr2_b_nand_nb tr2_b_mid tr_sign_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr2_b_inv_p tr2_b_to_p tr2_b_to_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr2_b_inv_n tr2_b_to_p tr2_b_to_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr2_b_to_n amp_n tr2_b_to_n tr2_b_src vss sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 3.57 uA, source 0.3 V at ss_cold
xm_tr2_b_to_p amp_p tr2_b_to_p tr2_b_src vss sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matches its pair
xm_tr2_b_cell tr2_b_src dbias vss vss sg13_hv_nmos w=1u l=2u m=4 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 4 units

* trim bit 3
xm_tr3_a_nand_pa tr3_a_to_p tr3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr3_a_nand_pb tr3_a_to_p tr5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr3_a_nand_na tr3_a_to_p tr3 tr3_a_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr3_a_nand_nb tr3_a_mid tr5 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr3_a_inv_p tr3_a_to_n tr3_a_to_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr3_a_inv_n tr3_a_to_n tr3_a_to_p vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr3_a_to_p amp_p tr3_a_to_p tr3_a_src vss sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 7.14 uA, source 0.3 V at ss_cold
xm_tr3_a_to_n amp_n tr3_a_to_n tr3_a_src vss sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; matches its pair
xm_tr3_a_cell tr3_a_src dbias vss vss sg13_hv_nmos w=1u l=2u m=8 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 8 units
xm_tr3_b_nand_pa tr3_b_to_n tr3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr3_b_nand_pb tr3_b_to_n tr_sign_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr3_b_nand_na tr3_b_to_n tr3 tr3_b_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr3_b_nand_nb tr3_b_mid tr_sign_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr3_b_inv_p tr3_b_to_p tr3_b_to_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr3_b_inv_n tr3_b_to_p tr3_b_to_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr3_b_to_n amp_n tr3_b_to_n tr3_b_src vss sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 7.14 uA, source 0.3 V at ss_cold
xm_tr3_b_to_p amp_p tr3_b_to_p tr3_b_src vss sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; matches its pair
xm_tr3_b_cell tr3_b_src dbias vss vss sg13_hv_nmos w=1u l=2u m=8 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 8 units

* trim bit 4
xm_tr4_a_nand_pa tr4_a_to_p tr4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr4_a_nand_pb tr4_a_to_p tr5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr4_a_nand_na tr4_a_to_p tr4 tr4_a_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr4_a_nand_nb tr4_a_mid tr5 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr4_a_inv_p tr4_a_to_n tr4_a_to_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr4_a_inv_n tr4_a_to_n tr4_a_to_p vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr4_a_to_p amp_p tr4_a_to_p tr4_a_src vss sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 14.3 uA, source 0.3 V at ss_cold
xm_tr4_a_to_n amp_n tr4_a_to_n tr4_a_src vss sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; matches its pair
xm_tr4_a_cell tr4_a_src dbias vss vss sg13_hv_nmos w=1u l=2u m=16 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 16 units
xm_tr4_b_nand_pa tr4_b_to_n tr4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr4_b_nand_pb tr4_b_to_n tr_sign_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr4_b_nand_na tr4_b_to_n tr4 tr4_b_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr4_b_nand_nb tr4_b_mid tr_sign_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr4_b_inv_p tr4_b_to_p tr4_b_to_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr4_b_inv_n tr4_b_to_p tr4_b_to_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum size
xm_tr4_b_to_n amp_n tr4_b_to_n tr4_b_src vss sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 14.3 uA, source 0.3 V at ss_cold
xm_tr4_b_to_p amp_p tr4_b_to_p tr4_b_src vss sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; matches its pair
xm_tr4_b_cell tr4_b_src dbias vss vss sg13_hv_nmos w=1u l=2u m=16 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 16 units

* master latch, transparent while ck is low
xr_master_load_p vcc master_p vss rppd w=2u l=1.65u ; 250 ohm, 300 mV at 1.2 mA
xr_master_load_n vcc master_n vss rppd w=2u l=1.65u ; 250 ohm, 300 mV at 1.2 mA
xq_master_in_p master_n amp_p master_track vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_master_in_n master_p amp_n master_track vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_master_hold_p master_n master_p master_hold vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_master_hold_n master_p master_n master_hold vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_master_ck_track master_track ck_n master_tail vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_master_ck_hold master_hold ck_p master_tail vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xm_master_tail master_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=12 ad=2.9p as=2.9p pd=20.6u ps=20.6u ; 1.2 mA tail, Vds 0.5 V at ss_cold
xw_master_p master_p vss cparasitic c=4f
xw_master_n master_n vss cparasitic c=4f

* slave latch, transparent while ck is high
xr_slave_load_n vcc e_n vss rppd w=2u l=1.65u ; 250 ohm, 300 mV at 1.2 mA
xr_slave_load_p vcc e_p vss rppd w=2u l=1.65u ; 250 ohm, 300 mV at 1.2 mA
xq_slave_in_p e_n master_p slave_track vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_slave_in_n e_p master_n slave_track vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_slave_hold_p e_n e_p slave_hold vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_slave_hold_n e_p e_n slave_hold vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_slave_ck_track slave_track ck_p slave_tail vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xq_slave_ck_hold slave_hold ck_n slave_tail vss npn13G2 Nx=1 ; 1.2 mA, near peak fT
xm_slave_tail slave_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=12 ad=2.9p as=2.9p pd=20.6u ps=20.6u ; 1.2 mA tail, Vds 0.5 V at ss_cold
xw_e_p e_p vss cparasitic c=6f
xw_e_n e_n vss cparasitic c=6f
.ends err_sampler
