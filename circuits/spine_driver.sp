* Spine driver

.subckt spine_driver inp inn gate_en spine vdd vss
* invert the ring outputs
* Four fins a side hold inp and inn under 0.6 fF each and keep their mismatch well inside the duty budget.
Nn1 clk inp vss vss nmos_lvt l=20n nfin=4
Np1 clk inp vdd vdd pmos_lvt l=20n nfin=4
Nn2 clkb inn vss vss nmos_lvt l=20n nfin=4
Np2 clkb inn vdd vdd pmos_lvt l=20n nfin=4

* pull the phases together
* At half the input strength the pair aligns the crossings of clk and clkb without latching.
Nn3 clkb clk vss vss nmos_lvt l=20n nfin=2
Np3 clkb clk vdd vdd pmos_lvt l=20n nfin=2
Nn4 clk clkb vss vss nmos_lvt l=20n nfin=2
Np4 clk clkb vdd vdd pmos_lvt l=20n nfin=2

* track gate_en while clk is high
Nn5 master1 clk gate_en vss nmos_lvt l=20n nfin=1
Np5 master1 clkb gate_en vdd pmos_lvt l=20n nfin=1
Nn6 master1_b master1 vss vss nmos_lvt l=20n nfin=1
Np6 master1_b master1 vdd vdd pmos_lvt l=20n nfin=1
Np7 master1_p master1_b vdd vdd pmos_lvt l=20n nfin=1
Np8 master1 clk master1_p vdd pmos_lvt l=20n nfin=1
Nn7 master1 clkb master1_n vss nmos_lvt l=20n nfin=1
Nn8 master1_n master1_b vss vss nmos_lvt l=20n nfin=1

* pass it on while clk is low
Nn9 slave1 clkb master1_b vss nmos_lvt l=20n nfin=1
Np9 slave1 clk master1_b vdd pmos_lvt l=20n nfin=1
Nn10 sync1 slave1 vss vss nmos_lvt l=20n nfin=1
Np10 sync1 slave1 vdd vdd pmos_lvt l=20n nfin=1
Np11 slave1_p sync1 vdd vdd pmos_lvt l=20n nfin=1
Np12 slave1 clkb slave1_p vdd pmos_lvt l=20n nfin=1
Nn11 slave1 clk slave1_n vss nmos_lvt l=20n nfin=1
Nn12 slave1_n sync1 vss vss nmos_lvt l=20n nfin=1

* resample in the second flop
Nn13 master2 clk sync1 vss nmos_lvt l=20n nfin=1
Np13 master2 clkb sync1 vdd pmos_lvt l=20n nfin=1
Nn14 master2_b master2 vss vss nmos_lvt l=20n nfin=1
Np14 master2_b master2 vdd vdd pmos_lvt l=20n nfin=1
Np15 master2_p master2_b vdd vdd pmos_lvt l=20n nfin=1
Np16 master2 clk master2_p vdd pmos_lvt l=20n nfin=1
Nn15 master2 clkb master2_n vss nmos_lvt l=20n nfin=1
Nn16 master2_n master2_b vss vss nmos_lvt l=20n nfin=1

* release enable while clk is low
* This slave is the gate latch. It is open only while clk is low, so enable cannot change under a high clock.
Nn17 slave2 clkb master2_b vss nmos_lvt l=20n nfin=1
Np17 slave2 clk master2_b vdd pmos_lvt l=20n nfin=1
Nn18 enable slave2 vss vss nmos_lvt l=20n nfin=1
Np18 enable slave2 vdd vdd pmos_lvt l=20n nfin=1
Np19 slave2_p enable vdd vdd pmos_lvt l=20n nfin=1
Np20 slave2 clkb slave2_p vdd pmos_lvt l=20n nfin=1
Nn19 slave2 clk slave2_n vss nmos_lvt l=20n nfin=1
Nn20 slave2_n enable vss vss nmos_lvt l=20n nfin=1

* gate the clock
* The ratio of 3 to 5 fins centres the duty at every corner. One fin more or less on either side moves it by about 0.6 %.
Np21 gated_b clk vdd vdd pmos_lvt l=20n nfin=3
Np22 gated_b enable vdd vdd pmos_lvt l=20n nfin=3
Nn21 gated_b clk nand_mid vss nmos_lvt l=20n nfin=5
Nn22 nand_mid enable vss vss nmos_lvt l=20n nfin=5

* drive the spine
* The last stage is sized for 30 to 35 ps edges into 200 fF at tt.
Np23 drive1 gated_b vdd vdd pmos_lvt l=20n nfin=10
Nn23 drive1 gated_b vss vss nmos_lvt l=20n nfin=9
Np24 drive2 drive1 vdd vdd pmos_lvt l=20n nfin=36
Nn24 drive2 drive1 vss vss nmos_lvt l=20n nfin=32
Np25 spine drive2 vdd vdd pmos_lvt l=20n nfin=144
Nn25 spine drive2 vss vss nmos_lvt l=20n nfin=128

* load the local wires
Cw1 clk vss 0.15f
Cw2 clkb vss 0.15f
Cw3 master1 vss 0.15f
Cw4 master1_b vss 0.15f
Cw5 master1_p vss 0.15f
Cw6 master1_n vss 0.15f
Cw7 slave1 vss 0.15f
Cw8 sync1 vss 0.15f
Cw9 slave1_p vss 0.15f
Cw10 slave1_n vss 0.15f
Cw11 master2 vss 0.15f
Cw12 master2_b vss 0.15f
Cw13 master2_p vss 0.15f
Cw14 master2_n vss 0.15f
Cw15 slave2 vss 0.15f
Cw16 enable vss 0.15f
Cw17 slave2_p vss 0.15f
Cw18 slave2_n vss 0.15f
Cw19 gated_b vss 0.15f
Cw20 nand_mid vss 0.15f
Cw21 drive1 vss 0.15f
Cw22 drive2 vss 0.15f
.ends
