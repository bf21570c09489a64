* CTLE with boost array
.subckt ctle in_p in_n out_p out_n boost0 boost1 boost2 nbias vcc vdd vss

* amplify the input
xq_p out_n in_p emit_p vss npn13G2 Nx=4  ; 3 mA, low re for the boost ceiling
xq_n out_p in_n emit_n vss npn13G2 Nx=4  ; 3 mA, low re for the boost ceiling

* load the collectors
xr_load_p vcc out_p vss rppd w=4u l=2.04u  ; 150 ohm, 0.45 V drop at 3 mA
xr_load_n vcc out_n vss rppd w=4u l=2.04u  ; 150 ohm, 0.45 V drop at 3 mA

* degenerate and bias the emitters
xr_degen emit_p emit_n vss rppd w=4u l=4.35u  ; 300 ohm, DC gain about -0.5 dB
xm_tail_p emit_p nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=29 ad=1.9p as=3.4p pd=10.76u ps=21.36u  ; 2.9 mA of m, 3.0 mA at the tail's higher Vds
xm_tail_n emit_n nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=29 ad=1.9p as=3.4p pd=10.76u ps=21.36u  ; 2.9 mA of m, 3.0 mA at the tail's higher Vds

* set the minimum boost
xc_base emit_p emit_n cap_cmim w=6.3u l=6.3u  ; 60 fF, with the off switches sets the code 0 boost

* Each boost bit is a cap pair with its switch between the lower plates, which rhigh holds at vss.
* The switch then sees the full vdd gate drive at every emitter level and needs no level shift.
* switch boost bit 2
xc_p2 emit_p bit2_p cap_cmim w=15.8u l=15.8u  ; 376 fF per side, 188 fF across
xc_n2 emit_n bit2_n cap_cmim w=15.8u l=15.8u  ; 376 fF per side, 188 fF across
xm_sw2 bit2_p gate2 bit2_n vss sg13_lv_nmos w=80u l=0.13u ng=32 ad=23.2p as=23.2p pd=160.6u ps=160.6u  ; 8 ohm on, small beside re of the pair
xr_bias2p bit2_p vss vss rhigh w=0.5u l=5u  ; 14 kohm, far above the switch
xr_bias2n bit2_n vss vss rhigh w=0.5u l=5u  ; 14 kohm, far above the switch

* switch boost bit 1
xc_p1 emit_p bit1_p cap_cmim w=11.2u l=11.2u  ; 188 fF per side, 94 fF across
xc_n1 emit_n bit1_n cap_cmim w=11.2u l=11.2u  ; 188 fF per side, 94 fF across
xm_sw1 bit1_p gate1 bit1_n vss sg13_lv_nmos w=40u l=0.13u ng=16 ad=11.6p as=11.6p pd=80.6u ps=80.6u  ; 16 ohm on, scaled with its cap
xr_bias1p bit1_p vss vss rhigh w=0.5u l=5u  ; 14 kohm, far above the switch
xr_bias1n bit1_n vss vss rhigh w=0.5u l=5u  ; 14 kohm, far above the switch

* switch boost bit 0
xc_p0 emit_p bit0_p cap_cmim w=7.9u l=7.9u  ; 94 fF per side, 47 fF across
xc_n0 emit_n bit0_n cap_cmim w=7.9u l=7.9u  ; 94 fF per side, 47 fF across
xm_sw0 bit0_p gate0 bit0_n vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=5.8p as=5.8p pd=40.6u ps=40.6u  ; 33 ohm on, scaled with its cap
xr_bias0p bit0_p vss vss rhigh w=0.5u l=5u  ; 14 kohm, far above the switch
xr_bias0n bit0_n vss vss rhigh w=0.5u l=5u  ; 14 kohm, far above the switch

* buffer the code pins
xm_inv0n boost0_b boost0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u  ; minimum
xm_inv0p boost0_b boost0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.6u ps=2.6u  ; minimum, twice the nmos
xm_drv0n gate0 boost0_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u  ; static gate load
xm_drv0p gate0 boost0_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.6u ps=2.6u  ; static gate load
xm_inv1n boost1_b boost1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u  ; minimum
xm_inv1p boost1_b boost1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.6u ps=2.6u  ; minimum, twice the nmos
xm_drv1n gate1 boost1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u  ; static gate load
xm_drv1p gate1 boost1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.6u ps=2.6u  ; static gate load
xm_inv2n boost2_b boost2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u  ; minimum
xm_inv2p boost2_b boost2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.6u ps=2.6u  ; minimum, twice the nmos
xm_drv2n gate2 boost2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u  ; static gate load
xm_drv2p gate2 boost2_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.6u ps=2.6u  ; static gate load

* add wire loads
xw_out_p out_p vss cparasitic c=10f  ; collector, load and output strap
xw_out_n out_n vss cparasitic c=10f  ; collector, load and output strap
xw_emit_p emit_p vss cparasitic c=15f  ; emitter bus to tails and caps
xw_emit_n emit_n vss cparasitic c=15f  ; emitter bus to tails and caps
.ends ctle
