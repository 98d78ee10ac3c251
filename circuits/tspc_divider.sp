* TSPC programmable divider

.subckt tspc_divider clk nsel1 nsel0 mc div_out vdd vss
* clock buffer
* The first inverter is small so that the ring stage sees a light load.
Nck1p clk_n clk vdd vdd pmos_lvt l=20n nfin=2
Nck1n clk_n clk vss vss nmos_lvt l=20n nfin=2
Nck2p clk_buf clk_n vdd vdd pmos_lvt l=20n nfin=6
Nck2n clk_buf clk_n vss vss nmos_lvt l=20n nfin=6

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

* shift flop 2
* Shift flops use two fins throughout, since every stage has at least half a cycle at 5 GHz.
Nf2p1 f2_s1 div_out vdd vdd pmos_lvt l=20n nfin=2
Nf2p2 x2 clk_buf f2_s1 vdd pmos_lvt l=20n nfin=2
Nf2n1 x2 div_out vss vss nmos_lvt l=20n nfin=2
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
.ends
