* CML retiming flip-flop
.subckt retimer d_p d_n ck_p ck_n q_p q_n nbias vcc vss

* master latch, transparent while ck is low
xr1 vcc m_n vss rppd w=2u l=1.65u                ; 250 ohm, 300 mV at 1.2 mA
xr2 vcc m_p vss rppd w=2u l=1.65u                ; 250 ohm, 300 mV at 1.2 mA
xq1 m_n d_p m_track vss npn13G2 Nx=1             ; 1.2 mA, near peak fT
xq2 m_p d_n m_track vss npn13G2 Nx=1             ; 1.2 mA, near peak fT
xq3 m_n m_p m_hold vss npn13G2 Nx=1              ; 1.2 mA, near peak fT
xq4 m_p m_n m_hold vss npn13G2 Nx=1              ; 1.2 mA, near peak fT
xq5 m_track ck_n m_tail vss npn13G2 Nx=1         ; 1.2 mA, near peak fT
xq6 m_hold ck_p m_tail vss npn13G2 Nx=1          ; 1.2 mA, near peak fT
xm1 m_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=12
+ ad=2.9p as=2.9p pd=20.6u ps=20.6u              ; 1.2 mA tail, Vds 0.39 V at ss_cold on the 5 GHz buffer

* slave latch, transparent while ck is high
xr3 vcc q_n vss rppd w=2u l=1.65u                ; 250 ohm, 300 mV at 1.2 mA
xr4 vcc q_p vss rppd w=2u l=1.65u                ; 250 ohm, 300 mV at 1.2 mA
xq7 q_n m_p s_track vss npn13G2 Nx=1             ; 1.2 mA, near peak fT
xq8 q_p m_n s_track vss npn13G2 Nx=1             ; 1.2 mA, near peak fT
xq9 q_n q_p s_hold vss npn13G2 Nx=1              ; 1.2 mA, near peak fT
xq10 q_p q_n s_hold vss npn13G2 Nx=1             ; 1.2 mA, near peak fT
xq11 s_track ck_p s_tail vss npn13G2 Nx=1        ; 1.2 mA, near peak fT
xq12 s_hold ck_n s_tail vss npn13G2 Nx=1         ; 1.2 mA, near peak fT
xm2 s_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=12
+ ad=2.9p as=2.9p pd=20.6u ps=20.6u              ; 1.2 mA tail, Vds 0.39 V at ss_cold on the 5 GHz buffer

* wire loads
xw1 m_p vss cparasitic c=4f
xw2 m_n vss cparasitic c=4f
xw3 q_p vss cparasitic c=3f
xw4 q_n vss cparasitic c=3f
.ends retimer
