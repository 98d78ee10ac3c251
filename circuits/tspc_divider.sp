* TSPC programmable divider

.subckt tspc_divider clk nsel1 nsel0 mc hold div_out watch vdd vss
* clock buffer
* The first inverter is small so that the ring stage sees a light load.
Nck1p clk_n clk vdd vdd pmos_lvt l=20n nfin=2
Nck1n clk_n clk vss vss nmos_lvt l=20n nfin=2
Nck2p clk_buf clk_n vdd vdd pmos_lvt l=20n nfin=6
Nck2n clk_buf clk_n vss vss nmos_lvt l=20n nfin=6

* side clock for the hold retiming and the watch counter
* Their flops hang on a branch of their own, so that the counter's clock keeps its load.
Nck3p clk_aux clk_n vdd vdd pmos_lvt l=20n nfin=3
Nck3n clk_aux clk_n vss vss nmos_lvt l=20n nfin=3

* output flop, master stage on taps 2 to 6
* Tap 2 counts only while nsel1 is low. Taps 4 to 6 need no enable here, because their own flops pass the pulse only when enabled.
* The clocked pmos sits next to x1 so that the pull-up network cannot share charge with x1 while the clock is high.
* Three fins on the five-high nmos stack let x1 fall within one clock cycle at ss.
Nf1p1 f1_b2 nsel1 vdd vdd pmos_lvt l=20n nfin=2
Nf1p2 f1_pull q2_n f1_b2 vdd pmos_lvt l=20n nfin=2
Nf1p3 f1_pull q3_n vdd vdd pmos_lvt l=20n nfin=2
Nf1p4 f1_pull q4_n vdd vdd pmos_lvt l=20n nfin=2
Nf1p5 f1_pull q5_n vdd vdd pmos_lvt l=20n nfin=2
Nf1p6 f1_pull q6_n vdd vdd pmos_lvt l=20n nfin=2
Nf1p7 x1 clk_buf f1_pull vdd pmos_lvt l=20n nfin=3
Nf1n1 x1 q2_n f1_k1 vss nmos_lvt l=20n nfin=3
Nf1n2 x1 nsel1 f1_k1 vss nmos_lvt l=20n nfin=3
Nf1n3 f1_k1 q3_n f1_k2 vss nmos_lvt l=20n nfin=3
Nf1n4 f1_k2 q4_n f1_k3 vss nmos_lvt l=20n nfin=3
Nf1n5 f1_k3 q5_n f1_k4 vss nmos_lvt l=20n nfin=3
Nf1n6 f1_k4 q6_n vss vss nmos_lvt l=20n nfin=3

* output flop, slave stages and driver
* The driver is sized for about 5 fF (mode divider, logic clock buffer and wire). Take div_out only from the driver, since q1_n dips at every clock edge while it is held high.
Nf1p8 y1 clk_buf vdd vdd pmos_lvt l=20n nfin=2
Nf1n7 y1 x1 f1_s2 vss nmos_lvt l=20n nfin=3
Nf1n8 f1_s2 clk_buf vss vss nmos_lvt l=20n nfin=3
Nf1p9 q1_n y1 vdd vdd pmos_lvt l=20n nfin=3
Nf1n9 q1_n clk_buf f1_s3 vss nmos_lvt l=20n nfin=2
Nf1n10 f1_s3 y1 vss vss nmos_lvt l=20n nfin=2
Nf1p10 div_out q1_n vdd vdd pmos_lvt l=20n nfin=4
Nf1n11 div_out q1_n vss vss nmos_lvt l=20n nfin=3

* shift flop 2, also forced to one by the hold
* Shift flops use two fins, since every stage has at least half a cycle at 5 GHz. Flop 2's pull-up is three high, so it has three.
* While hold_force is high the flop takes a one, so taps 2 to b fill and no pulse can enter.
Nf2p0 f2_s0 hold_force vdd vdd pmos_lvt l=20n nfin=3
Nf2p1 f2_s1 div_out f2_s0 vdd pmos_lvt l=20n nfin=3
Nf2p2 x2 clk_buf f2_s1 vdd pmos_lvt l=20n nfin=3
Nf2n1 x2 div_out vss vss nmos_lvt l=20n nfin=2
Nf2n0 x2 hold_force vss vss nmos_lvt l=20n nfin=2
Nf2p3 y2 clk_buf vdd vdd pmos_lvt l=20n nfin=2
Nf2n2 y2 x2 f2_s2 vss nmos_lvt l=20n nfin=2
Nf2n3 f2_s2 clk_buf vss vss nmos_lvt l=20n nfin=2
Nf2p4 q2_n y2 vdd vdd pmos_lvt l=20n nfin=2
Nf2n4 q2_n clk_buf f2_s3 vss nmos_lvt l=20n nfin=2
Nf2n5 f2_s3 y2 vss vss nmos_lvt l=20n nfin=2

* shift flop 3
Nf3p1 f3_s1 q2_n vdd vdd pmos_lvt l=20n nfin=2
Nf3p2 x3 clk_buf f3_s1 vdd pmos_lvt l=20n nfin=2
Nf3n1 x3 q2_n vss vss nmos_lvt l=20n nfin=2
Nf3p3 y3 clk_buf vdd vdd pmos_lvt l=20n nfin=2
Nf3n2 y3 x3 f3_s2 vss nmos_lvt l=20n nfin=2
Nf3n3 f3_s2 clk_buf vss vss nmos_lvt l=20n nfin=2
Nf3p4 q3 y3 vdd vdd pmos_lvt l=20n nfin=2
Nf3n4 q3 clk_buf f3_s3 vss nmos_lvt l=20n nfin=2
Nf3n5 f3_s3 y3 vss vss nmos_lvt l=20n nfin=2
Nf3p5 q3_n q3 vdd vdd pmos_lvt l=20n nfin=1
Nf3n6 q3_n q3 vss vss nmos_lvt l=20n nfin=1

* shift flop 4, passes q3 when nsel1, nsel0 or mc is high
* Flops 4 to 6 read mc only while their data input is high, from clock count 3 after the div_out rising edge, so mc may change right after that edge.
Nf4p1 f4_s1 q3 vdd vdd pmos_lvt l=20n nfin=2
Nf4p2 f4_a nsel1 vdd vdd pmos_lvt l=20n nfin=2
Nf4p3 f4_b nsel0 f4_a vdd pmos_lvt l=20n nfin=2
Nf4p4 f4_s1 mc f4_b vdd pmos_lvt l=20n nfin=2
Nf4p5 x4 clk_buf f4_s1 vdd pmos_lvt l=20n nfin=2
Nf4n1 x4 q3 f4_c vss nmos_lvt l=20n nfin=2
Nf4n2 f4_c nsel1 vss vss nmos_lvt l=20n nfin=2
Nf4n3 f4_c nsel0 vss vss nmos_lvt l=20n nfin=2
Nf4n4 f4_c mc vss vss nmos_lvt l=20n nfin=2
Nf4p6 y4 clk_buf vdd vdd pmos_lvt l=20n nfin=2
Nf4n5 y4 x4 f4_s2 vss nmos_lvt l=20n nfin=2
Nf4n6 f4_s2 clk_buf vss vss nmos_lvt l=20n nfin=2
Nf4p7 q4_n y4 vdd vdd pmos_lvt l=20n nfin=2
Nf4n7 q4_n clk_buf f4_s3 vss nmos_lvt l=20n nfin=2
Nf4n8 f4_s3 y4 vss vss nmos_lvt l=20n nfin=2
Nf4p8 q4 q4_n vdd vdd pmos_lvt l=20n nfin=1
Nf4n9 q4 q4_n vss vss nmos_lvt l=20n nfin=1

* shift flop 5, passes q4 on a majority of nsel1, nsel0 and mc
Nf5p1 f5_s1 q4 vdd vdd pmos_lvt l=20n nfin=2
Nf5p2 f5_a nsel1 vdd vdd pmos_lvt l=20n nfin=2
Nf5p3 f5_a nsel0 vdd vdd pmos_lvt l=20n nfin=2
Nf5p4 f5_s1 mc f5_a vdd pmos_lvt l=20n nfin=2
Nf5p5 f5_b nsel1 vdd vdd pmos_lvt l=20n nfin=2
Nf5p6 f5_s1 nsel0 f5_b vdd pmos_lvt l=20n nfin=2
Nf5p7 x5 clk_buf f5_s1 vdd pmos_lvt l=20n nfin=2
Nf5n1 x5 q4 f5_c vss nmos_lvt l=20n nfin=2
Nf5n2 f5_d nsel1 vss vss nmos_lvt l=20n nfin=2
Nf5n3 f5_d nsel0 vss vss nmos_lvt l=20n nfin=2
Nf5n4 f5_c mc f5_d vss nmos_lvt l=20n nfin=2
Nf5n5 f5_e nsel1 vss vss nmos_lvt l=20n nfin=2
Nf5n6 f5_c nsel0 f5_e vss nmos_lvt l=20n nfin=2
Nf5p8 y5 clk_buf vdd vdd pmos_lvt l=20n nfin=2
Nf5n7 y5 x5 f5_s2 vss nmos_lvt l=20n nfin=2
Nf5n8 f5_s2 clk_buf vss vss nmos_lvt l=20n nfin=2
Nf5p9 q5_n y5 vdd vdd pmos_lvt l=20n nfin=2
Nf5n9 q5_n clk_buf f5_s3 vss nmos_lvt l=20n nfin=2
Nf5n10 f5_s3 y5 vss vss nmos_lvt l=20n nfin=2
Nf5p10 q5 q5_n vdd vdd pmos_lvt l=20n nfin=1
Nf5n11 q5 q5_n vss vss nmos_lvt l=20n nfin=1

* shift flop 6, passes q5 when nsel1, nsel0 and mc are all high
Nf6p1 f6_s1 q5 vdd vdd pmos_lvt l=20n nfin=2
Nf6p2 f6_s1 nsel1 vdd vdd pmos_lvt l=20n nfin=2
Nf6p3 f6_s1 nsel0 vdd vdd pmos_lvt l=20n nfin=2
Nf6p4 f6_s1 mc vdd vdd pmos_lvt l=20n nfin=2
Nf6p5 x6 clk_buf f6_s1 vdd pmos_lvt l=20n nfin=2
Nf6n1 x6 q5 f6_a vss nmos_lvt l=20n nfin=2
Nf6n2 f6_a nsel1 f6_b vss nmos_lvt l=20n nfin=2
Nf6n3 f6_b nsel0 f6_c vss nmos_lvt l=20n nfin=2
Nf6n4 f6_c mc vss vss nmos_lvt l=20n nfin=2
Nf6p6 y6 clk_buf vdd vdd pmos_lvt l=20n nfin=2
Nf6n5 y6 x6 f6_s2 vss nmos_lvt l=20n nfin=2
Nf6n6 f6_s2 clk_buf vss vss nmos_lvt l=20n nfin=2
Nf6p7 q6_n y6 vdd vdd pmos_lvt l=20n nfin=2
Nf6n7 q6_n clk_buf f6_s3 vss nmos_lvt l=20n nfin=2
Nf6n8 f6_s3 y6 vss vss nmos_lvt l=20n nfin=2

* hold retiming, first flop on the hold pin
Nh1p1 h1_s1 hold vdd vdd pmos_lvt l=20n nfin=2
Nh1p2 xh1 clk_aux h1_s1 vdd pmos_lvt l=20n nfin=2
Nh1n1 xh1 hold vss vss nmos_lvt l=20n nfin=2
Nh1p3 yh1 clk_aux vdd vdd pmos_lvt l=20n nfin=2
Nh1n2 yh1 xh1 h1_s2 vss nmos_lvt l=20n nfin=2
Nh1n3 h1_s2 clk_aux vss vss nmos_lvt l=20n nfin=2
Nh1p4 h1_n yh1 vdd vdd pmos_lvt l=20n nfin=2
Nh1n4 h1_n clk_aux h1_s3 vss nmos_lvt l=20n nfin=2
Nh1n5 h1_s3 yh1 vss vss nmos_lvt l=20n nfin=2
Nh1p5 h1 h1_n vdd vdd pmos_lvt l=20n nfin=1
Nh1n6 h1 h1_n vss vss nmos_lvt l=20n nfin=1

* hold retiming, second flop
Nh2p1 h2_s1 h1_n vdd vdd pmos_lvt l=20n nfin=2
Nh2p2 xh2 clk_aux h2_s1 vdd pmos_lvt l=20n nfin=2
Nh2n1 xh2 h1_n vss vss nmos_lvt l=20n nfin=2
Nh2p3 yh2 clk_aux vdd vdd pmos_lvt l=20n nfin=2
Nh2n2 yh2 xh2 h2_s2 vss nmos_lvt l=20n nfin=2
Nh2n3 h2_s2 clk_aux vss vss nmos_lvt l=20n nfin=2
Nh2p4 h2 yh2 vdd vdd pmos_lvt l=20n nfin=2
Nh2n4 h2 clk_aux h2_s3 vss nmos_lvt l=20n nfin=2
Nh2n5 h2_s3 yh2 vss vss nmos_lvt l=20n nfin=2

* hold length select, h1 for nsel1 low and h2 for nsel1 high
* The force must end a clock cycles after the release is taken, where a is the first counted tap (2, or 3 with nsel1 high).
Nsel1p nsel1_n nsel1 vdd vdd pmos_lvt l=20n nfin=1
Nsel1n nsel1_n nsel1 vss vss nmos_lvt l=20n nfin=1
Nh3p1 h3_a nsel1 vdd vdd pmos_lvt l=20n nfin=2
Nh3p2 h3_a h2 vdd vdd pmos_lvt l=20n nfin=2
Nh3p3 h3_s1 nsel1_n h3_a vdd pmos_lvt l=20n nfin=2
Nh3p4 h3_s1 h1 h3_a vdd pmos_lvt l=20n nfin=2
Nh3p5 xh3 clk_aux h3_s1 vdd pmos_lvt l=20n nfin=2
Nh3n1 xh3 nsel1 h3_b vss nmos_lvt l=20n nfin=2
Nh3n2 h3_b h2 vss vss nmos_lvt l=20n nfin=2
Nh3n3 xh3 nsel1_n h3_c vss nmos_lvt l=20n nfin=2
Nh3n4 h3_c h1 vss vss nmos_lvt l=20n nfin=2
Nh3p6 yh3 clk_aux vdd vdd pmos_lvt l=20n nfin=2
Nh3n5 yh3 xh3 h3_s2 vss nmos_lvt l=20n nfin=2
Nh3n6 h3_s2 clk_aux vss vss nmos_lvt l=20n nfin=2
Nh3p7 hsel_n yh3 vdd vdd pmos_lvt l=20n nfin=2
Nh3n7 hsel_n clk_aux h3_s3 vss nmos_lvt l=20n nfin=2
Nh3n8 h3_s3 yh3 vss vss nmos_lvt l=20n nfin=2

* hold force flop, on the counter's clock
* The force rises only on a clock edge that finds q2 high and div_out low, the state a cycles after a rising edge, so a pulse in progress always ends whole. It then holds itself until the selected hold falls, since q2 follows it one cycle late.
Nhfp1 hf_a hsel_n vdd vdd pmos_lvt l=20n nfin=3
Nhfp2 hf_b q2_n hf_a vdd pmos_lvt l=20n nfin=3
Nhfp3 hf_b hold_force_n hf_a vdd pmos_lvt l=20n nfin=3
Nhfp4 hf_s1 div_out hf_b vdd pmos_lvt l=20n nfin=3
Nhfp5 xhf clk_buf hf_s1 vdd pmos_lvt l=20n nfin=3
Nhfn1 xhf hsel_n vss vss nmos_lvt l=20n nfin=2
Nhfn2 xhf q2_n hf_c vss nmos_lvt l=20n nfin=2
Nhfn3 hf_c hold_force_n vss vss nmos_lvt l=20n nfin=2
Nhfn4 xhf div_out vss vss nmos_lvt l=20n nfin=2
Nhfp6 yhf clk_buf vdd vdd pmos_lvt l=20n nfin=2
Nhfn5 yhf xhf hf_s2 vss nmos_lvt l=20n nfin=2
Nhfn6 hf_s2 clk_buf vss vss nmos_lvt l=20n nfin=2
Nhfp7 hold_force yhf vdd vdd pmos_lvt l=20n nfin=2
Nhfn7 hold_force clk_buf hf_s3 vss nmos_lvt l=20n nfin=2
Nhfn8 hf_s3 yhf vss vss nmos_lvt l=20n nfin=2
Nhfp8 hold_force_n hold_force vdd vdd pmos_lvt l=20n nfin=1
Nhfn9 hold_force_n hold_force vss vss nmos_lvt l=20n nfin=1

* watch counter, three toggle flops in ripple
Nw1p1 w1_s1 w1 vdd vdd pmos_lvt l=20n nfin=2
Nw1p2 xw1 clk_aux w1_s1 vdd pmos_lvt l=20n nfin=2
Nw1n1 xw1 w1 vss vss nmos_lvt l=20n nfin=2
Nw1p3 yw1 clk_aux vdd vdd pmos_lvt l=20n nfin=2
Nw1n2 yw1 xw1 w1_s2 vss nmos_lvt l=20n nfin=2
Nw1n3 w1_s2 clk_aux vss vss nmos_lvt l=20n nfin=2
Nw1p4 w1 yw1 vdd vdd pmos_lvt l=20n nfin=2
Nw1n4 w1 clk_aux w1_s3 vss nmos_lvt l=20n nfin=2
Nw1n5 w1_s3 yw1 vss vss nmos_lvt l=20n nfin=2
Nw1p6 ck_w2 w1 vdd vdd pmos_lvt l=20n nfin=1
Nw1n6 ck_w2 w1 vss vss nmos_lvt l=20n nfin=1

Nw2p1 w2_s1 w2 vdd vdd pmos_lvt l=20n nfin=1
Nw2p2 xw2 ck_w2 w2_s1 vdd pmos_lvt l=20n nfin=1
Nw2n1 xw2 w2 vss vss nmos_lvt l=20n nfin=1
Nw2p3 yw2 ck_w2 vdd vdd pmos_lvt l=20n nfin=1
Nw2n2 yw2 xw2 w2_s2 vss nmos_lvt l=20n nfin=1
Nw2n3 w2_s2 ck_w2 vss vss nmos_lvt l=20n nfin=1
Nw2p4 w2 yw2 vdd vdd pmos_lvt l=20n nfin=1
Nw2n4 w2 ck_w2 w2_s3 vss nmos_lvt l=20n nfin=1
Nw2n5 w2_s3 yw2 vss vss nmos_lvt l=20n nfin=1
Nw2p6 ck_w3 w2 vdd vdd pmos_lvt l=20n nfin=1
Nw2n6 ck_w3 w2 vss vss nmos_lvt l=20n nfin=1

Nw3p1 w3_s1 w3 vdd vdd pmos_lvt l=20n nfin=1
Nw3p2 xw3 ck_w3 w3_s1 vdd pmos_lvt l=20n nfin=1
Nw3n1 xw3 w3 vss vss nmos_lvt l=20n nfin=1
Nw3p3 yw3 ck_w3 vdd vdd pmos_lvt l=20n nfin=1
Nw3n2 yw3 xw3 w3_s2 vss nmos_lvt l=20n nfin=1
Nw3n3 w3_s2 ck_w3 vss vss nmos_lvt l=20n nfin=1
Nw3p4 w3 yw3 vdd vdd pmos_lvt l=20n nfin=1
Nw3n4 w3 ck_w3 w3_s3 vss nmos_lvt l=20n nfin=1
Nw3n5 w3_s3 yw3 vss vss nmos_lvt l=20n nfin=1

* watch driver, sized for about 3 fF
Nwdp watch w3 vdd vdd pmos_lvt l=20n nfin=2
Nwdn watch w3 vss vss nmos_lvt l=20n nfin=2

* wire loads
Cw1 clk_n vss {0.15f*wire_load}
Cw2 clk_buf vss {0.15f*wire_load}
Cw3 f1_b2 vss {0.15f*wire_load}
Cw4 f1_pull vss {0.15f*wire_load}
Cw5 q2_n vss {0.15f*wire_load}
Cw6 q3_n vss {0.15f*wire_load}
Cw7 q4_n vss {0.15f*wire_load}
Cw8 q5_n vss {0.15f*wire_load}
Cw9 q6_n vss {0.15f*wire_load}
Cw10 x1 vss {0.15f*wire_load}
Cw11 f1_k1 vss {0.15f*wire_load}
Cw12 f1_k2 vss {0.15f*wire_load}
Cw13 f1_k3 vss {0.15f*wire_load}
Cw14 f1_k4 vss {0.15f*wire_load}
Cw15 y1 vss {0.15f*wire_load}
Cw16 f1_s2 vss {0.15f*wire_load}
Cw17 q1_n vss {0.15f*wire_load}
Cw18 f1_s3 vss {0.15f*wire_load}
Cw19 f2_s1 vss {0.15f*wire_load}
Cw20 x2 vss {0.15f*wire_load}
Cw21 y2 vss {0.15f*wire_load}
Cw22 f2_s2 vss {0.15f*wire_load}
Cw23 f2_s3 vss {0.15f*wire_load}
Cw24 f3_s1 vss {0.15f*wire_load}
Cw25 x3 vss {0.15f*wire_load}
Cw26 y3 vss {0.15f*wire_load}
Cw27 f3_s2 vss {0.15f*wire_load}
Cw28 q3 vss {0.15f*wire_load}
Cw29 f3_s3 vss {0.15f*wire_load}
Cw30 f4_s1 vss {0.15f*wire_load}
Cw31 f4_a vss {0.15f*wire_load}
Cw32 f4_b vss {0.15f*wire_load}
Cw33 x4 vss {0.15f*wire_load}
Cw34 f4_c vss {0.15f*wire_load}
Cw35 y4 vss {0.15f*wire_load}
Cw36 f4_s2 vss {0.15f*wire_load}
Cw37 f4_s3 vss {0.15f*wire_load}
Cw38 q4 vss {0.15f*wire_load}
Cw39 f5_s1 vss {0.15f*wire_load}
Cw40 f5_a vss {0.15f*wire_load}
Cw41 f5_b vss {0.15f*wire_load}
Cw42 x5 vss {0.15f*wire_load}
Cw43 f5_c vss {0.15f*wire_load}
Cw44 f5_d vss {0.15f*wire_load}
Cw45 f5_e vss {0.15f*wire_load}
Cw46 y5 vss {0.15f*wire_load}
Cw47 f5_s2 vss {0.15f*wire_load}
Cw48 f5_s3 vss {0.15f*wire_load}
Cw49 q5 vss {0.15f*wire_load}
Cw50 f6_s1 vss {0.15f*wire_load}
Cw51 x6 vss {0.15f*wire_load}
Cw52 f6_a vss {0.15f*wire_load}
Cw53 f6_b vss {0.15f*wire_load}
Cw54 f6_c vss {0.15f*wire_load}
Cw55 y6 vss {0.15f*wire_load}
Cw56 f6_s2 vss {0.15f*wire_load}
Cw57 f6_s3 vss {0.15f*wire_load}
Cw58 clk_aux vss {0.15f*wire_load}
Cw59 f2_s0 vss {0.15f*wire_load}
Cw60 hold_force vss {0.15f*wire_load}
Cw61 h1_s1 vss {0.15f*wire_load}
Cw62 xh1 vss {0.15f*wire_load}
Cw63 yh1 vss {0.15f*wire_load}
Cw64 h1_s2 vss {0.15f*wire_load}
Cw65 h1_n vss {0.15f*wire_load}
Cw66 h1_s3 vss {0.15f*wire_load}
Cw67 h1 vss {0.15f*wire_load}
Cw68 h2_s1 vss {0.15f*wire_load}
Cw69 xh2 vss {0.15f*wire_load}
Cw70 yh2 vss {0.15f*wire_load}
Cw71 h2_s2 vss {0.15f*wire_load}
Cw72 h2 vss {0.15f*wire_load}
Cw73 h2_s3 vss {0.15f*wire_load}
Cw74 nsel1_n vss {0.15f*wire_load}
Cw75 h3_a vss {0.15f*wire_load}
Cw76 h3_s1 vss {0.15f*wire_load}
Cw77 xh3 vss {0.15f*wire_load}
Cw78 h3_b vss {0.15f*wire_load}
Cw79 h3_c vss {0.15f*wire_load}
Cw80 yh3 vss {0.15f*wire_load}
Cw81 h3_s2 vss {0.15f*wire_load}
Cw82 hsel_n vss {0.15f*wire_load}
Cw83 h3_s3 vss {0.15f*wire_load}
Cw84 hf_a vss {0.15f*wire_load}
Cw85 hf_b vss {0.15f*wire_load}
Cw86 hf_s1 vss {0.15f*wire_load}
Cw87 xhf vss {0.15f*wire_load}
Cw88 yhf vss {0.15f*wire_load}
Cw89 hf_s2 vss {0.15f*wire_load}
Cw90 hf_s3 vss {0.15f*wire_load}
Cw91 w1_s1 vss {0.15f*wire_load}
Cw92 xw1 vss {0.15f*wire_load}
Cw93 yw1 vss {0.15f*wire_load}
Cw94 w1_s2 vss {0.15f*wire_load}
Cw95 w1 vss {0.15f*wire_load}
Cw96 w1_s3 vss {0.15f*wire_load}
Cw97 ck_w2 vss {0.15f*wire_load}
Cw98 w2_s1 vss {0.15f*wire_load}
Cw99 xw2 vss {0.15f*wire_load}
Cw100 yw2 vss {0.15f*wire_load}
Cw101 w2_s2 vss {0.15f*wire_load}
Cw102 w2 vss {0.15f*wire_load}
Cw103 w2_s3 vss {0.15f*wire_load}
Cw104 ck_w3 vss {0.15f*wire_load}
Cw105 w3_s1 vss {0.15f*wire_load}
Cw106 xw3 vss {0.15f*wire_load}
Cw107 yw3 vss {0.15f*wire_load}
Cw108 w3_s2 vss {0.15f*wire_load}
Cw109 w3 vss {0.15f*wire_load}
Cw110 w3_s3 vss {0.15f*wire_load}
Cw111 hf_c vss {0.15f*wire_load}
Cw112 hold_force_n vss {0.15f*wire_load}
.ends
