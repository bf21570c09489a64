* CML relaunch latch
.subckt relaunch d_p d_n ck_p ck_n q_p q_n nbias vcc vss

* loads
xr1 vcc q_n vss rppd w=2u l=1.65u                ; 250 ohm, 300 mV at 1.2 mA
xr2 vcc q_p vss rppd w=2u l=1.65u                ; 250 ohm, 300 mV at 1.2 mA

* data and regeneration pairs
xq1 q_n d_p track vss npn13G2 Nx=1               ; 1.2 mA, near peak fT
xq2 q_p d_n track vss npn13G2 Nx=1               ; 1.2 mA, near peak fT
xq3 q_n q_p hold vss npn13G2 Nx=1                ; 1.2 mA, near peak fT
xq4 q_p q_n hold vss npn13G2 Nx=1                ; 1.2 mA, near peak fT

* clock pair and tail
xq5 track ck_p tail vss npn13G2 Nx=1             ; 1.2 mA, near peak fT
xq6 hold ck_n tail vss npn13G2 Nx=1              ; 1.2 mA, near peak fT
xm1 tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=12
+ ad=2.9p as=2.9p pd=20.6u ps=20.6u              ; 1.2 mA tail, Vds 0.39 V at ss_cold on the 5 GHz buffer

* wire loads
xw1 q_p vss cparasitic c=3f
xw2 q_n vss cparasitic c=3f
.ends relaunch
