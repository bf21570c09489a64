* CML 1:2 demultiplexer
.subckt demux12 d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n nbias vcc vss params: unit=6

* falling-edge flip-flop master, transparent while ck is high
xrfm1 vcc fm_n vss rppd w=1u l={(3000/unit-70)/260*1u}      ; 3 kohm / unit, 300 mV swing
xrfm2 vcc fm_p vss rppd w=1u l={(3000/unit-70)/260*1u}      ; 3 kohm / unit, 300 mV swing
xqfm1 fm_n d_p fm_track vss npn13G2 Nx=1                    ; smallest device, 0.6 mA at most
xqfm2 fm_p d_n fm_track vss npn13G2 Nx=1                    ; smallest device, 0.6 mA at most
xqfm3 fm_n fm_p fm_hold vss npn13G2 Nx=1                    ; smallest device, 0.6 mA at most
xqfm4 fm_p fm_n fm_hold vss npn13G2 Nx=1                    ; smallest device, 0.6 mA at most
xqfm5 fm_track ck_p fm_tail vss npn13G2 Nx=1                ; smallest device, 0.6 mA at most
xqfm6 fm_hold ck_n fm_tail vss npn13G2 Nx=1                 ; smallest device, 0.6 mA at most
xmfm fm_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m={unit}
+ ad=2.9p as=2.9p pd=20.6u ps=20.6u                         ; unit x 100 uA tail, Vds 0.5 V at ss_cold

* falling-edge flip-flop slave, gives q1
xrfs1 vcc q1_n vss rppd w=1u l={(3000/unit-70)/260*1u}      ; 3 kohm / unit, 300 mV swing
xrfs2 vcc q1_p vss rppd w=1u l={(3000/unit-70)/260*1u}      ; 3 kohm / unit, 300 mV swing
xqfs1 q1_n fm_p fs_track vss npn13G2 Nx=1                   ; smallest device, 0.6 mA at most
xqfs2 q1_p fm_n fs_track vss npn13G2 Nx=1                   ; smallest device, 0.6 mA at most
xqfs3 q1_n q1_p fs_hold vss npn13G2 Nx=1                    ; smallest device, 0.6 mA at most
xqfs4 q1_p q1_n fs_hold vss npn13G2 Nx=1                    ; smallest device, 0.6 mA at most
xqfs5 fs_track ck_n fs_tail vss npn13G2 Nx=1                ; smallest device, 0.6 mA at most
xqfs6 fs_hold ck_p fs_tail vss npn13G2 Nx=1                 ; smallest device, 0.6 mA at most
xmfs fs_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m={unit}
+ ad=2.9p as=2.9p pd=20.6u ps=20.6u                         ; unit x 100 uA tail, Vds 0.5 V at ss_cold

* rising-edge flip-flop master, transparent while ck is low
xrrm1 vcc rm_n vss rppd w=1u l={(3000/unit-70)/260*1u}      ; 3 kohm / unit, 300 mV swing
xrrm2 vcc rm_p vss rppd w=1u l={(3000/unit-70)/260*1u}      ; 3 kohm / unit, 300 mV swing
xqrm1 rm_n d_p rm_track vss npn13G2 Nx=1                    ; smallest device, 0.6 mA at most
xqrm2 rm_p d_n rm_track vss npn13G2 Nx=1                    ; smallest device, 0.6 mA at most
xqrm3 rm_n rm_p rm_hold vss npn13G2 Nx=1                    ; smallest device, 0.6 mA at most
xqrm4 rm_p rm_n rm_hold vss npn13G2 Nx=1                    ; smallest device, 0.6 mA at most
xqrm5 rm_track ck_n rm_tail vss npn13G2 Nx=1                ; smallest device, 0.6 mA at most
xqrm6 rm_hold ck_p rm_tail vss npn13G2 Nx=1                 ; smallest device, 0.6 mA at most
xmrm rm_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m={unit}
+ ad=2.9p as=2.9p pd=20.6u ps=20.6u                         ; unit x 100 uA tail, Vds 0.5 V at ss_cold

* rising-edge flip-flop slave
xrrs1 vcc rs_n vss rppd w=1u l={(3000/unit-70)/260*1u}      ; 3 kohm / unit, 300 mV swing
xrrs2 vcc rs_p vss rppd w=1u l={(3000/unit-70)/260*1u}      ; 3 kohm / unit, 300 mV swing
xqrs1 rs_n rm_p rs_track vss npn13G2 Nx=1                   ; smallest device, 0.6 mA at most
xqrs2 rs_p rm_n rs_track vss npn13G2 Nx=1                   ; smallest device, 0.6 mA at most
xqrs3 rs_n rs_p rs_hold vss npn13G2 Nx=1                    ; smallest device, 0.6 mA at most
xqrs4 rs_p rs_n rs_hold vss npn13G2 Nx=1                    ; smallest device, 0.6 mA at most
xqrs5 rs_track ck_p rs_tail vss npn13G2 Nx=1                ; smallest device, 0.6 mA at most
xqrs6 rs_hold ck_n rs_tail vss npn13G2 Nx=1                 ; smallest device, 0.6 mA at most
xmrs rs_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m={unit}
+ ad=2.9p as=2.9p pd=20.6u ps=20.6u                         ; unit x 100 uA tail, Vds 0.5 V at ss_cold

* alignment latch, moves q0 to the falling edge
xral1 vcc q0_n vss rppd w=1u l={(3000/unit-70)/260*1u}      ; 3 kohm / unit, 300 mV swing
xral2 vcc q0_p vss rppd w=1u l={(3000/unit-70)/260*1u}      ; 3 kohm / unit, 300 mV swing
xqal1 q0_n rs_p al_track vss npn13G2 Nx=1                   ; smallest device, 0.6 mA at most
xqal2 q0_p rs_n al_track vss npn13G2 Nx=1                   ; smallest device, 0.6 mA at most
xqal3 q0_n q0_p al_hold vss npn13G2 Nx=1                    ; smallest device, 0.6 mA at most
xqal4 q0_p q0_n al_hold vss npn13G2 Nx=1                    ; smallest device, 0.6 mA at most
xqal5 al_track ck_n al_tail vss npn13G2 Nx=1                ; smallest device, 0.6 mA at most
xqal6 al_hold ck_p al_tail vss npn13G2 Nx=1                 ; smallest device, 0.6 mA at most
xmal al_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m={unit}
+ ad=2.9p as=2.9p pd=20.6u ps=20.6u                         ; unit x 100 uA tail, Vds 0.5 V at ss_cold

* wire loads
xw1 fm_p vss cparasitic c=3f
xw2 fm_n vss cparasitic c=3f
xw3 rm_p vss cparasitic c=3f
xw4 rm_n vss cparasitic c=3f
xw5 rs_p vss cparasitic c=3f
xw6 rs_n vss cparasitic c=3f
xw7 q0_p vss cparasitic c=3f
xw8 q0_n vss cparasitic c=3f
xw9 q1_p vss cparasitic c=3f
xw10 q1_n vss cparasitic c=3f
.ends demux12
