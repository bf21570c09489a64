* CML sub-sampling latch
.subckt subsample d_p d_n ck_p ck_n q_p q_n nbias vcc vss

* loads
xr1 vcc q_n vss rppd w=1u l=1.65u                ; 500 ohm, 300 mV at 0.6 mA
xr2 vcc q_p vss rppd w=1u l=1.65u                ; 500 ohm, 300 mV at 0.6 mA

* data and regeneration pairs
xq1 q_n d_p track vss npn13G2 Nx=1               ; smallest device, 0.6 mA
xq2 q_p d_n track vss npn13G2 Nx=1               ; smallest device, 0.6 mA
xq3 q_n q_p hold vss npn13G2 Nx=1                ; smallest device, 0.6 mA
xq4 q_p q_n hold vss npn13G2 Nx=1                ; smallest device, 0.6 mA

* clock pair and tail
xq5 track ck_p tail vss npn13G2 Nx=1             ; smallest device, 0.6 mA
xq6 hold ck_n tail vss npn13G2 Nx=1              ; smallest device, 0.6 mA
xm1 tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=6
+ ad=2.9p as=2.9p pd=20.6u ps=20.6u              ; 0.6 mA tail, Vds 0.5 V at ss_cold

* wire loads
xw1 q_p vss cparasitic c=3f
xw2 q_n vss cparasitic c=3f
.ends subsample
