* Word clock from the shift clock
.subckt wordclk ck ck312 wck vdd vss

* clock buffers
xmckan ckb ck vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u                      $ drives 16 um of gate
xmckap ckb ck vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u                      $ twice the nmos
xmckbn clk ckb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                     $ drives the ckd inverter
xmckbp clk ckb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u                     $ twice the nmos
xmckcn ckd clk vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                     $ drives 8 clocked gates
xmckcp ckd clk vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u                     $ twice the nmos
xmckgn ckg ckb vss vss sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u                     $ drives the word clock gate and the latch, 20 fF
xmckgp ckg ckb vdd vdd sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.6u ps=12.6u                     $ twice the nmos

* ck312 sampled on the falling ck
* Sample on ckd, three gates after the falling ck. It sits 250 to 400 ps from every ck312
* edge at all corners, where the rising ck comes within 100 ps of one.
xma_p1 a_a ck312 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                   $ as the deser4 stage
xma_p2 x_a ckd a_a vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                     $ as the deser4 stage
xma_n1 x_a ck312 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u               $ as the deser4 stage
xma_p3 y_a ckd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u                 $ as the deser4 stage
xma_n2 y_a x_a b_a vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u                 $ as the deser4 stage
xma_n3 b_a ckd vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u                 $ as the deser4 stage
xma_p4 abar y_a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                    $ as the deser4 stage
xma_n4 abar ckd c_a vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u                $ as the deser4 stage
xma_n5 c_a y_a vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u                 $ as the deser4 stage

* the sample one ck cycle later, b = not abar
xmb_p1 a_b abar vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                    $ as the deser4 stage
xmb_p2 x_b ckd a_b vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                     $ as the deser4 stage
xmb_n1 x_b abar vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u                $ as the deser4 stage
xmb_p3 y_b ckd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u                 $ as the deser4 stage
xmb_n2 y_b x_b b_b vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u                 $ as the deser4 stage
xmb_n3 b_b ckd vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u                 $ as the deser4 stage
xmb_p4 b y_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                       $ as the deser4 stage
xmb_n4 b ckd c_b vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u                   $ as the deser4 stage
xmb_n5 c_b y_b vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u                 $ as the deser4 stage

* word enable, high for one ck cycle in four
xme_p1 e_mid abar vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u                  $ two in series, off the critical path
xme_p2 enable b e_mid vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u                  $ as the other pmos
xme_n1 enable abar vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u             $ minimum, a parallel pull-down each
xme_n2 enable b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u                $ minimum, a parallel pull-down each

* enable latch, transparent while ckg is high
* The enable changes while ck is low and passes the latch while ckg is high, so select
* never moves while wck can rise. Flip-flop outputs gating wck directly settled only 30
* to 50 ps before ckg fell at ss_cold, where ckcmos is high for 290 ps of the 800 ps.
xml_p1 l_p enable vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u                  $ drives the 10 um pmos of the word clock gate
xml_p2 select ckb l_p vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u                  $ as the data pmos
xml_n1 select ckg l_n vss sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u              $ half the pmos
xml_n2 l_n enable vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u              $ half the pmos
xml_ip held select vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                 $ feedback only
xml_in held select vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u             $ half the pmos
xml_fp1 f_p held vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                   $ keeper, on only while the latch is closed
xml_fp2 select ckg f_p vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                 $ as the keeper pmos
xml_fn1 select ckb f_n vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u             $ as the keeper pmos
xml_fn2 f_n held vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u               $ as the keeper pmos

* word clock, high while ckg is low and select is low
xmw_p1 w_mid select vdd vdd sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.6u ps=20.6u                 $ two in series drive ten clock pins and 60 fF of wire
xmw_p2 wck ckg w_mid vdd sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.6u ps=20.6u                    $ next to the output, so the rising edge follows ckg alone
xmw_n1 wck select vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u                  $ only switches while ckg already holds wck low
xmw_n2 wck ckg vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u                     $ ends the pulse within 100 ps of the rising ckg

* wire loads
xwckb ckb vss cparasitic c=3f
xwckd ckd vss cparasitic c=5f
xwckg ckg vss cparasitic c=3f
xwabar abar vss cparasitic c=2f
xwselect select vss cparasitic c=2f
.ends wordclk
