* Phase-frequency detector

.subckt pfd pfd_ref pfd_fb enable up upb dn dnb vdd vss
* arm latch, up side
* Latches and outputs are about twice as wide as speed needs, to bring the delay mismatch between the two sides near 1 ps.
* After a reset ready_up stays low until pfd_ref falls, to avoid a second set from the same edge.
Nup1 ready_up_top reset vdd vdd pmos_lvt l=20n nfin=4
Nup2 ready_up pfd_ref ready_up_top vdd pmos_lvt l=20n nfin=4
Nup3 ready_up ready_up_n ready_up_top vdd pmos_lvt l=20n nfin=2
Nun1 ready_up reset vss vss nmos_lvt l=20n nfin=4
Nun2 ready_up pfd_ref ready_up_foot vss nmos_lvt l=20n nfin=2
Nun3 ready_up_foot ready_up_n vss vss nmos_lvt l=20n nfin=2
Nup4 ready_up_n ready_up vdd vdd pmos_lvt l=20n nfin=2
Nun4 ready_up_n ready_up vss vss nmos_lvt l=20n nfin=2

* state latch, up side
Nup5 state_up_n ready_up vdd vdd pmos_lvt l=20n nfin=4
Nup6 state_up_hold pfd_ref vdd vdd pmos_lvt l=20n nfin=2
Nup7 state_up_n state_up state_up_hold vdd pmos_lvt l=20n nfin=2
Nun5 state_up_n ready_up state_up_foot vss nmos_lvt l=20n nfin=4
Nun6 state_up_foot pfd_ref vss vss nmos_lvt l=20n nfin=4
Nun7 state_up_foot state_up vss vss nmos_lvt l=20n nfin=2
Nup8 state_up state_up_n vdd vdd pmos_lvt l=20n nfin=4
Nun8 state_up state_up_n vss vss nmos_lvt l=20n nfin=4

* output pair, up side
* The pass gate matches the delay of the first inverter and keeps upb aligned with up.
Nup9 up_drive state_up vdd vdd pmos_lvt l=20n nfin=4
Nun9 up_drive state_up vss vss nmos_lvt l=20n nfin=4
Nup10 up up_drive vdd vdd pmos_lvt l=20n nfin=6
Nun10 up up_drive vss vss nmos_lvt l=20n nfin=6
Nup11 up_pass vss state_up vdd pmos_lvt l=20n nfin=4
Nun11 up_pass vdd state_up vss nmos_lvt l=20n nfin=4
Nup12 upb up_pass vdd vdd pmos_lvt l=20n nfin=6
Nun12 upb up_pass vss vss nmos_lvt l=20n nfin=6

* arm latch, down side
Ndp1 ready_dn_top reset vdd vdd pmos_lvt l=20n nfin=4
Ndp2 ready_dn pfd_fb ready_dn_top vdd pmos_lvt l=20n nfin=4
Ndp3 ready_dn ready_dn_n ready_dn_top vdd pmos_lvt l=20n nfin=2
Ndn1 ready_dn reset vss vss nmos_lvt l=20n nfin=4
Ndn2 ready_dn pfd_fb ready_dn_foot vss nmos_lvt l=20n nfin=2
Ndn3 ready_dn_foot ready_dn_n vss vss nmos_lvt l=20n nfin=2
Ndp4 ready_dn_n ready_dn vdd vdd pmos_lvt l=20n nfin=2
Ndn4 ready_dn_n ready_dn vss vss nmos_lvt l=20n nfin=2

* state latch, down side
Ndp5 state_dn_n ready_dn vdd vdd pmos_lvt l=20n nfin=4
Ndp6 state_dn_hold pfd_fb vdd vdd pmos_lvt l=20n nfin=2
Ndp7 state_dn_n state_dn state_dn_hold vdd pmos_lvt l=20n nfin=2
Ndn5 state_dn_n ready_dn state_dn_foot vss nmos_lvt l=20n nfin=4
Ndn6 state_dn_foot pfd_fb vss vss nmos_lvt l=20n nfin=4
Ndn7 state_dn_foot state_dn vss vss nmos_lvt l=20n nfin=2
Ndp8 state_dn state_dn_n vdd vdd pmos_lvt l=20n nfin=4
Ndn8 state_dn state_dn_n vss vss nmos_lvt l=20n nfin=4

* output pair, down side
Ndp9 dn_drive state_dn vdd vdd pmos_lvt l=20n nfin=4
Ndn9 dn_drive state_dn vss vss nmos_lvt l=20n nfin=4
Ndp10 dn dn_drive vdd vdd pmos_lvt l=20n nfin=6
Ndn10 dn dn_drive vss vss nmos_lvt l=20n nfin=6
Ndp11 dn_pass vss state_dn vdd pmos_lvt l=20n nfin=4
Ndn11 dn_pass vdd state_dn vss nmos_lvt l=20n nfin=4
Ndp12 dnb dn_pass vdd vdd pmos_lvt l=20n nfin=6
Ndn12 dnb dn_pass vss vss nmos_lvt l=20n nfin=6

* reset gate
* A low enable holds reset high. The series pull-up is split into two stacks in opposite order to give both state nodes the same load.
Nrp1 reset_raw enable vdd vdd pmos_lvt l=20n nfin=1
Nrp2 reset_stack_a state_up_n vdd vdd pmos_lvt l=20n nfin=2
Nrp3 reset_raw state_dn_n reset_stack_a vdd pmos_lvt l=20n nfin=2
Nrp4 reset_stack_b state_dn_n vdd vdd pmos_lvt l=20n nfin=2
Nrp5 reset_raw state_up_n reset_stack_b vdd pmos_lvt l=20n nfin=2
Nrn1 reset_raw enable reset_foot vss nmos_lvt l=20n nfin=2
Nrn2 reset_foot state_up_n vss vss nmos_lvt l=20n nfin=1
Nrn3 reset_foot state_dn_n vss vss nmos_lvt l=20n nfin=1

* reset delay
* Channels of 30 nm set the delay. The narrowest pulse must reach full swing at ff and overlap for less than 60 ps at ss.
Nrp6 reset_delay_a reset_raw vdd vdd pmos_lvt l=30n nfin=1
Nrn6 reset_delay_a reset_raw vss vss nmos_lvt l=30n nfin=1
Nrp7 reset_delay_b reset_delay_a vdd vdd pmos_lvt l=30n nfin=1
Nrn7 reset_delay_b reset_delay_a vss vss nmos_lvt l=30n nfin=1
Nrp8 reset_n reset_delay_b vdd vdd pmos_lvt l=20n nfin=1
Nrn8 reset_n reset_delay_b vss vss nmos_lvt l=20n nfin=1
Nrp9 reset reset_n vdd vdd pmos_lvt l=20n nfin=4
Nrn9 reset reset_n vss vss nmos_lvt l=20n nfin=4

* wire loads
Cw1 ready_up vss 0.15f
Cw2 ready_up_n vss 0.15f
Cw3 ready_up_top vss 0.15f
Cw4 ready_up_foot vss 0.15f
Cw5 state_up vss 0.15f
Cw6 state_up_n vss 0.15f
Cw7 state_up_hold vss 0.15f
Cw8 state_up_foot vss 0.15f
Cw9 up_drive vss 0.15f
Cw10 up_pass vss 0.15f
Cw11 ready_dn vss 0.15f
Cw12 ready_dn_n vss 0.15f
Cw13 ready_dn_top vss 0.15f
Cw14 ready_dn_foot vss 0.15f
Cw15 state_dn vss 0.15f
Cw16 state_dn_n vss 0.15f
Cw17 state_dn_hold vss 0.15f
Cw18 state_dn_foot vss 0.15f
Cw19 dn_drive vss 0.15f
Cw20 dn_pass vss 0.15f
Cw21 reset_raw vss 0.15f
Cw22 reset_stack_a vss 0.15f
Cw23 reset_stack_b vss 0.15f
Cw24 reset_foot vss 0.15f
Cw25 reset_n vss 0.15f
Cw26 reset vss 0.15f
Cw27 reset_delay_a vss 0.15f
Cw28 reset_delay_b vss 0.15f
.ends
