* Window monitor

.subckt window_monitor vctrl sample vpreset high low vdd vss
* ladder, 11:4:4:9
* 0.44 kohm a unit keeps vpreset's source at 3.06 kohm, under the 3.1 kohm that the preset time assumes.
Rladder1 vdd tap_high {4.84k*rscale}
Rladder2 tap_high vpreset {1.76k*rscale}
Rladder3 vpreset tap_low {1.76k*rscale}
Rladder4 tap_low vss {3.96k*rscale}

* tap decoupling
* Each tap holds about as much capacitance as C1 on vctrl, so that the comparator's kickback moves
* both inputs alike and leaves no offset.
Ctap_high tap_high vss {0.25p*cscale}
Ctap_low tap_low vss {0.25p*cscale}

* sample buffers
Nsp1 sample_n sample vdd vdd pmos_lvt l=20n nfin=2
Nsn1 sample_n sample vss vss nmos_lvt l=20n nfin=2
Nsp2 sample_p sample_n vdd vdd pmos_lvt l=20n nfin=2
Nsn2 sample_p sample_n vss vss nmos_lvt l=20n nfin=2

* upper comparator, NMOS-input StrongARM
* The upper tap sits near 0.425 V, where an NMOS pair has headroom at 0.665 V.
* 32 fins at 100 nm give 2.4 mV of threshold sigma a side, for the 15 mV budget. At 200 nm a
* search deck stopped with a too-small time step as the latch resolved.
Nhn1 hx1 vctrl htail vss nmos_lvt l=100n nfin=32
* matched to Nhn1
Nhn2 hx2 tap_high htail vss nmos_lvt l=100n nfin=32
* tail
Nhn3 htail sample_p vss vss nmos_lvt l=20n nfin=4
* 6 fins at 60 nm keep the latch's share of the offset near 2 mV
Nhn4 hout_n hout_p hx1 vss nmos_lvt l=60n nfin=6
Nhn5 hout_p hout_n hx2 vss nmos_lvt l=60n nfin=6
Nhp1 hout_n hout_p vdd vdd pmos_lvt l=60n nfin=6
Nhp2 hout_p hout_n vdd vdd pmos_lvt l=60n nfin=6
* reset
Nhp3 hout_n sample_p vdd vdd pmos_lvt l=20n nfin=2
Nhp4 hout_p sample_p vdd vdd pmos_lvt l=20n nfin=2
* reset of the pair's drains
Nhp5 hx1 sample_p vdd vdd pmos_lvt l=20n nfin=1
Nhp6 hx2 sample_p vdd vdd pmos_lvt l=20n nfin=1

* upper result latch
* Equal inverters isolate the StrongARM outputs from the latch, whose state would otherwise load one
* side more than the other and shift the threshold by the last decision. Both rest low during reset,
* so a NOR latch holds the result.
Nhp7 hset hout_n vdd vdd pmos_lvt l=20n nfin=1
Nhn6 hset hout_n vss vss nmos_lvt l=20n nfin=1
Nhp8 hclear hout_p vdd vdd pmos_lvt l=20n nfin=1
Nhn7 hclear hout_p vss vss nmos_lvt l=20n nfin=1
Nhp9 hstate_top hclear vdd vdd pmos_lvt l=20n nfin=2
Nhp10 hstate hstate_n hstate_top vdd pmos_lvt l=20n nfin=2
Nhn8 hstate hclear vss vss nmos_lvt l=20n nfin=1
Nhn9 hstate hstate_n vss vss nmos_lvt l=20n nfin=1
Nhp11 hstate_n_top hset vdd vdd pmos_lvt l=20n nfin=2
Nhp12 hstate_n hstate hstate_n_top vdd pmos_lvt l=20n nfin=2
Nhn10 hstate_n hset vss vss nmos_lvt l=20n nfin=1
Nhn11 hstate_n hstate vss vss nmos_lvt l=20n nfin=1
Nhp13 high hstate_n vdd vdd pmos_lvt l=20n nfin=2
Nhn12 high hstate_n vss vss nmos_lvt l=20n nfin=2

* lower comparator, PMOS-input StrongARM
* The lower tap sits near 0.225 V, where a PMOS pair has headroom at 0.665 V.
* 32 fins at 100 nm, as in the upper pair
Nlp1 lx1 vctrl ltail vdd pmos_lvt l=100n nfin=32
* matched to Nlp1
Nlp2 lx2 tap_low ltail vdd pmos_lvt l=100n nfin=32
* tail
Nlp3 ltail sample_n vdd vdd pmos_lvt l=20n nfin=4
* 6 fins at 60 nm keep the latch's share of the offset near 2 mV
Nlp4 lout_p lout_n lx1 vdd pmos_lvt l=60n nfin=6
Nlp5 lout_n lout_p lx2 vdd pmos_lvt l=60n nfin=6
Nln1 lout_p lout_n vss vss nmos_lvt l=60n nfin=6
Nln2 lout_n lout_p vss vss nmos_lvt l=60n nfin=6
* reset
Nln3 lout_p sample_n vss vss nmos_lvt l=20n nfin=2
Nln4 lout_n sample_n vss vss nmos_lvt l=20n nfin=2
* reset of the pair's drains
Nln5 lx1 sample_n vss vss nmos_lvt l=20n nfin=1
Nln6 lx2 sample_n vss vss nmos_lvt l=20n nfin=1

* lower result latch
* Equal inverters isolate the StrongARM outputs as above. Both rest high during reset, so a NAND latch
* holds the result.
Nlp6 lset_n lout_p vdd vdd pmos_lvt l=20n nfin=1
Nln7 lset_n lout_p vss vss nmos_lvt l=20n nfin=1
Nlp7 lclear_n lout_n vdd vdd pmos_lvt l=20n nfin=1
Nln8 lclear_n lout_n vss vss nmos_lvt l=20n nfin=1
Nlp8 lstate lset_n vdd vdd pmos_lvt l=20n nfin=1
Nlp9 lstate lstate_n vdd vdd pmos_lvt l=20n nfin=1
Nln9 lstate lset_n lstate_foot vss nmos_lvt l=20n nfin=2
Nln10 lstate_foot lstate_n vss vss nmos_lvt l=20n nfin=2
Nlp10 lstate_n lclear_n vdd vdd pmos_lvt l=20n nfin=1
Nlp11 lstate_n lstate vdd vdd pmos_lvt l=20n nfin=1
Nln11 lstate_n lclear_n lstate_n_foot vss nmos_lvt l=20n nfin=2
Nln12 lstate_n_foot lstate vss vss nmos_lvt l=20n nfin=2
Nlp12 low lstate_n vdd vdd pmos_lvt l=20n nfin=2
Nln13 low lstate_n vss vss nmos_lvt l=20n nfin=2

* wire loads
Cw1 tap_high vss 0.15f
Cw2 tap_low vss 0.15f
Cw3 sample_n vss 0.15f
Cw4 sample_p vss 0.15f
Cw5 htail vss 0.15f
Cw6 hx1 vss 0.15f
Cw7 hx2 vss 0.15f
Cw8 hout_n vss 0.15f
Cw9 hout_p vss 0.15f
Cw10 hset vss 0.15f
Cw11 hclear vss 0.15f
Cw12 hstate_top vss 0.15f
Cw13 hstate vss 0.15f
Cw14 hstate_n_top vss 0.15f
Cw15 hstate_n vss 0.15f
Cw16 ltail vss 0.15f
Cw17 lx1 vss 0.15f
Cw18 lx2 vss 0.15f
Cw19 lout_p vss 0.15f
Cw20 lout_n vss 0.15f
Cw21 lset_n vss 0.15f
Cw22 lclear_n vss 0.15f
Cw23 lstate vss 0.15f
Cw24 lstate_foot vss 0.15f
Cw25 lstate_n vss 0.15f
Cw26 lstate_n_foot vss 0.15f
.ends
