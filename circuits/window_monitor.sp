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
* 10 fins at 200 nm give 3 mV of threshold sigma a side, for the 15 mV budget
Nhn1 hx1 vctrl htail vss nmos_lvt l=200n nfin=10
* matched to Nhn1
Nhn2 hx2 tap_high htail vss nmos_lvt l=200n nfin=10
* tail
Nhn3 htail sample_p vss vss nmos_lvt l=20n nfin=4
* longer latch pair for lower offset
Nhn4 hout_n hout_p hx1 vss nmos_lvt l=40n nfin=4
Nhn5 hout_p hout_n hx2 vss nmos_lvt l=40n nfin=4
Nhp1 hout_n hout_p vdd vdd pmos_lvt l=40n nfin=4
Nhp2 hout_p hout_n vdd vdd pmos_lvt l=40n nfin=4
* reset
Nhp3 hout_n sample_p vdd vdd pmos_lvt l=20n nfin=2
Nhp4 hout_p sample_p vdd vdd pmos_lvt l=20n nfin=2
* reset of the pair's drains
Nhp5 hx1 sample_p vdd vdd pmos_lvt l=20n nfin=1
Nhp6 hx2 sample_p vdd vdd pmos_lvt l=20n nfin=1

* upper result latch
* Both latch outputs rest high during reset, so a NAND latch holds the last decision.
Nhp7 hset hout_n vdd vdd pmos_lvt l=20n nfin=1
Nhp8 hset hreset vdd vdd pmos_lvt l=20n nfin=1
Nhn6 hset hout_n hset_foot vss nmos_lvt l=20n nfin=2
Nhn7 hset_foot hreset vss vss nmos_lvt l=20n nfin=2
Nhp9 hreset hout_p vdd vdd pmos_lvt l=20n nfin=1
Nhp10 hreset hset vdd vdd pmos_lvt l=20n nfin=1
Nhn8 hreset hout_p hreset_foot vss nmos_lvt l=20n nfin=2
Nhn9 hreset_foot hset vss vss nmos_lvt l=20n nfin=2
Nhp11 high hreset vdd vdd pmos_lvt l=20n nfin=2
Nhn10 high hreset vss vss nmos_lvt l=20n nfin=2

* lower comparator, PMOS-input StrongARM
* The lower tap sits near 0.225 V, where a PMOS pair has headroom at 0.665 V.
* 10 fins at 200 nm give 3 mV of threshold sigma a side, for the 15 mV budget
Nlp1 lx1 vctrl ltail vdd pmos_lvt l=200n nfin=10
* matched to Nlp1
Nlp2 lx2 tap_low ltail vdd pmos_lvt l=200n nfin=10
* tail
Nlp3 ltail sample_n vdd vdd pmos_lvt l=20n nfin=4
* longer latch pair for lower offset
Nlp4 lout_p lout_n lx1 vdd pmos_lvt l=40n nfin=4
Nlp5 lout_n lout_p lx2 vdd pmos_lvt l=40n nfin=4
Nln1 lout_p lout_n vss vss nmos_lvt l=40n nfin=4
Nln2 lout_n lout_p vss vss nmos_lvt l=40n nfin=4
* reset
Nln3 lout_p sample_n vss vss nmos_lvt l=20n nfin=2
Nln4 lout_n sample_n vss vss nmos_lvt l=20n nfin=2
* reset of the pair's drains
Nln5 lx1 sample_n vss vss nmos_lvt l=20n nfin=1
Nln6 lx2 sample_n vss vss nmos_lvt l=20n nfin=1

* lower result latch
* Both latch outputs rest low during reset, so a NOR latch holds the last decision.
Nlp6 lset_top lout_p vdd vdd pmos_lvt l=20n nfin=2
Nlp7 lset_n lhold lset_top vdd pmos_lvt l=20n nfin=2
Nln7 lset_n lout_p vss vss nmos_lvt l=20n nfin=1
Nln8 lset_n lhold vss vss nmos_lvt l=20n nfin=1
Nlp8 lhold_top lout_n vdd vdd pmos_lvt l=20n nfin=2
Nlp9 lhold lset_n lhold_top vdd pmos_lvt l=20n nfin=2
Nln9 lhold lout_n vss vss nmos_lvt l=20n nfin=1
Nln10 lhold lset_n vss vss nmos_lvt l=20n nfin=1
Nlp10 low lset_n vdd vdd pmos_lvt l=20n nfin=2
Nln11 low lset_n vss vss nmos_lvt l=20n nfin=2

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
Cw11 hset_foot vss 0.15f
Cw12 hreset vss 0.15f
Cw13 hreset_foot vss 0.15f
Cw14 ltail vss 0.15f
Cw15 lx1 vss 0.15f
Cw16 lx2 vss 0.15f
Cw17 lout_p vss 0.15f
Cw18 lout_n vss 0.15f
Cw19 lset_top vss 0.15f
Cw20 lset_n vss 0.15f
Cw21 lhold_top vss 0.15f
Cw22 lhold vss 0.15f
.ends
