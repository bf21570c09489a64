* TSPC 1:4 deserialiser
.subckt deser4 d ck ckw q0 q1 q2 q3 vdd vss

* clock buffers
xmckan ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u                  $ small input, about 3 fF on the clock tree
xmckap ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                      $ twice the nmos
xmckbn clk ckb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u                     $ drives 16 clocked gates, about 25 fF
xmckbp clk ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u                     $ twice the nmos
xmcwan cwb ckw vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u                  $ as the ck buffer
xmcwap cwb ckw vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                      $ as the ck buffer
xmcwbn cw cwb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u                      $ as the ck buffer
xmcwbp cw cwb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u                      $ as the ck buffer

* data buffer, sized as the clock buffer
* It delays d by most of the clock buffer's insertion delay. Without it the sampling point sat
* that far into the next bit, and at ss_hot data 200 ps early broke the hold time.
xmdan db d vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u                      $ same pin load as the first stage it replaces
xmdap db d vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                          $ twice the nmos
xmdbn dd db vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u                         $ the clock buffer's second stage, so the first stages see one load
xmdbp dd db vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u                         $ twice the nmos

* shift register on ck
xms0p1 a_s0 dd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                      $ input stage, X = not d while the clock is low
xms0p2 x_s0 clk a_s0 vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                   $ opens the input stage at the rising edge
xms0n1 x_s0 dd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u                  $ pulls X low, half the stacked pmos
xms0p3 y_s0 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u                $ precharges Y, smallest that refills Y in 200 ps
xms0n2 y_s0 x_s0 b_s0 vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u              $ discharges Y fast, ahead of the output stage
xms0n3 b_s0 clk vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u                $ as the X device
xms0p4 qb_s0 y_s0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                  $ output stage pull-up
xms0n4 qb_s0 clk c_s0 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u              $ weaker than Y discharge, limits the edge glitch
xms0n5 c_s0 y_s0 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u               $ as the clocked nmos
xms0ip s0 qb_s0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                    $ restores d polarity
xms0in s0 qb_s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u                $ half the pmos

xms1p1 a_s1 s0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                     $ sized as in the first stage
xms1p2 x_s1 clk a_s1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                   $ sized as in the first stage
xms1n1 x_s1 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u                 $ sized as in the first stage
xms1p3 y_s1 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u                $ sized as in the first stage
xms1n2 y_s1 x_s1 b_s1 vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u              $ sized as in the first stage
xms1n3 b_s1 clk vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u                $ sized as in the first stage
xms1p4 qb_s1 y_s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                  $ sized as in the first stage
xms1n4 qb_s1 clk c_s1 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u              $ sized as in the first stage
xms1n5 c_s1 y_s1 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u               $ sized as in the first stage
xms1ip s1 qb_s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                    $ sized as in the first stage
xms1in s1 qb_s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u                $ sized as in the first stage

xms2p1 a_s2 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                     $ sized as in the first stage
xms2p2 x_s2 clk a_s2 vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                   $ sized as in the first stage
xms2n1 x_s2 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u                 $ sized as in the first stage
xms2p3 y_s2 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u                $ sized as in the first stage
xms2n2 y_s2 x_s2 b_s2 vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u              $ sized as in the first stage
xms2n3 b_s2 clk vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u                $ sized as in the first stage
xms2p4 qb_s2 y_s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                  $ sized as in the first stage
xms2n4 qb_s2 clk c_s2 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u              $ sized as in the first stage
xms2n5 c_s2 y_s2 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u               $ sized as in the first stage
xms2ip s2 qb_s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                    $ sized as in the first stage
xms2in s2 qb_s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u                $ sized as in the first stage

xms3p1 a_s3 s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                     $ sized as in the first stage
xms3p2 x_s3 clk a_s3 vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                   $ sized as in the first stage
xms3n1 x_s3 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u                 $ sized as in the first stage
xms3p3 y_s3 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u                $ sized as in the first stage
xms3n2 y_s3 x_s3 b_s3 vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u              $ sized as in the first stage
xms3n3 b_s3 clk vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u                $ sized as in the first stage
xms3p4 qb_s3 y_s3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                  $ sized as in the first stage
xms3n4 qb_s3 clk c_s3 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u              $ sized as in the first stage
xms3n5 c_s3 y_s3 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u               $ sized as in the first stage
xms3ip s3 qb_s3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                    $ sized as in the first stage
xms3in s3 qb_s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u                $ sized as in the first stage

* output register on ckw
xmr0p1 a_r0 s0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                     $ input stage, X = not d while the clock is low
xmr0p2 x_r0 cw a_r0 vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                    $ opens the input stage at the rising edge
xmr0n1 x_r0 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u                 $ pulls X low, half the stacked pmos
xmr0p3 y_r0 cw vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u                 $ precharges Y, smallest that refills Y in 200 ps
xmr0n2 y_r0 x_r0 b_r0 vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u              $ discharges Y fast, ahead of the output stage
xmr0n3 b_r0 cw vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u                 $ as the X device
xmr0p4 qb_r0 y_r0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                  $ output stage pull-up
xmr0n4 qb_r0 cw c_r0 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u               $ weaker than Y discharge, limits the edge glitch
xmr0n5 c_r0 y_r0 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u               $ as the clocked nmos
xmr0ip q3 qb_r0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u                    $ restores d polarity
xmr0in q3 qb_r0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                    $ half the pmos

xmr1p1 a_r1 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                     $ sized as in the first stage
xmr1p2 x_r1 cw a_r1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                    $ sized as in the first stage
xmr1n1 x_r1 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u                 $ sized as in the first stage
xmr1p3 y_r1 cw vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u                 $ sized as in the first stage
xmr1n2 y_r1 x_r1 b_r1 vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u              $ sized as in the first stage
xmr1n3 b_r1 cw vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u                 $ sized as in the first stage
xmr1p4 qb_r1 y_r1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                  $ sized as in the first stage
xmr1n4 qb_r1 cw c_r1 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u               $ sized as in the first stage
xmr1n5 c_r1 y_r1 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u               $ sized as in the first stage
xmr1ip q2 qb_r1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u                    $ sized as in the first stage
xmr1in q2 qb_r1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                    $ sized as in the first stage

xmr2p1 a_r2 s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                     $ sized as in the first stage
xmr2p2 x_r2 cw a_r2 vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                    $ sized as in the first stage
xmr2n1 x_r2 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u                 $ sized as in the first stage
xmr2p3 y_r2 cw vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u                 $ sized as in the first stage
xmr2n2 y_r2 x_r2 b_r2 vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u              $ sized as in the first stage
xmr2n3 b_r2 cw vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u                 $ sized as in the first stage
xmr2p4 qb_r2 y_r2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                  $ sized as in the first stage
xmr2n4 qb_r2 cw c_r2 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u               $ sized as in the first stage
xmr2n5 c_r2 y_r2 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u               $ sized as in the first stage
xmr2ip q1 qb_r2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u                    $ sized as in the first stage
xmr2in q1 qb_r2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                    $ sized as in the first stage

xmr3p1 a_r3 s3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                     $ sized as in the first stage
xmr3p2 x_r3 cw a_r3 vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                    $ sized as in the first stage
xmr3n1 x_r3 s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u                 $ sized as in the first stage
xmr3p3 y_r3 cw vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u                 $ sized as in the first stage
xmr3n2 y_r3 x_r3 b_r3 vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u              $ sized as in the first stage
xmr3n3 b_r3 cw vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u                 $ sized as in the first stage
xmr3p4 qb_r3 y_r3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                  $ sized as in the first stage
xmr3n4 qb_r3 cw c_r3 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u               $ sized as in the first stage
xmr3n5 c_r3 y_r3 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u               $ sized as in the first stage
xmr3ip q0 qb_r3 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u                    $ sized as in the first stage
xmr3in q0 qb_r3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                    $ sized as in the first stage

* wire loads
xwclk clk vss cparasitic c=8f
xwcw cw vss cparasitic c=8f
xws0 s0 vss cparasitic c=2f
xws1 s1 vss cparasitic c=2f
xws2 s2 vss cparasitic c=2f
xws3 s3 vss cparasitic c=2f
.ends deser4
