* Ring oscillator

.subckt ring_vco vctrl band3 band2 band1 band0 outp outn vdd vss
* control transconductor
* The source resistor sets the gain and divides the device's own flicker, so the device can stay at minimum length.
Nc1 mirror vctrl degen vss nmos_slvt l=20n nfin=6
Rc1 degen vss {6.8k*rscale}

* floor current
* The floor keeps the ring running at any vctrl. Part of it is an rvt device, which weakens at ss and so holds the gain there near its tt value.
Rc0 mirror vss {14k*rscale}
Nc0 mirror vdd vss vss nmos_rvt l=60n nfin=1

* ring supply mirror
Nc2 mirror mirror vdd vdd pmos_lvt l=40n nfin=40
Nc3 vring mirror vdd vdd pmos_lvt l=40n nfin=150    ; wide, so it stays saturated with vring at 0.55 V
Cs vring vss {50f*cscale}

* stage 1
* Long channels set the ring's own speed with device capacitance, which does not scale with cscale.
Nnp1 p1 p3 vss vss nmos_lvt l=80n nfin=32
Npp1 p1 p3 vring vdd pmos_lvt l=80n nfin=32
Nnn1 n1 n3 vss vss nmos_lvt l=80n nfin=32
Npn1 n1 n3 vring vdd pmos_lvt l=80n nfin=32
Nln1p p1 n1 vss vss nmos_lvt l=80n nfin=16    ; half-strength latch
Nlp1p p1 n1 vring vdd pmos_lvt l=80n nfin=16
Nln1n n1 p1 vss vss nmos_lvt l=80n nfin=16
Nlp1n n1 p1 vring vdd pmos_lvt l=80n nfin=16

* stage 2
Nnp2 p2 p1 vss vss nmos_lvt l=80n nfin=32
Npp2 p2 p1 vring vdd pmos_lvt l=80n nfin=32
Nnn2 n2 n1 vss vss nmos_lvt l=80n nfin=32
Npn2 n2 n1 vring vdd pmos_lvt l=80n nfin=32
Nln2p p2 n2 vss vss nmos_lvt l=80n nfin=16
Nlp2p p2 n2 vring vdd pmos_lvt l=80n nfin=16
Nln2n n2 p2 vss vss nmos_lvt l=80n nfin=16
Nlp2n n2 p2 vring vdd pmos_lvt l=80n nfin=16

* stage 3
Nnp3 p3 p2 vss vss nmos_lvt l=80n nfin=32
Npp3 p3 p2 vring vdd pmos_lvt l=80n nfin=32
Nnn3 n3 n2 vss vss nmos_lvt l=80n nfin=32
Npn3 n3 n2 vring vdd pmos_lvt l=80n nfin=32
Nln3p p3 n3 vss vss nmos_lvt l=80n nfin=16
Nlp3p p3 n3 vring vdd pmos_lvt l=80n nfin=16
Nln3n n3 p3 vss vss nmos_lvt l=80n nfin=16
Nlp3n n3 p3 vring vdd pmos_lvt l=80n nfin=16

* band bank
* Weights give equal frequency ratios between adjacent codes, not binary steps. A low band bit turns its PMOS on and adds the capacitor.
Cbp1_0 p1 xp1_0 {1.65f*cscale}
Nsp1_0 xp1_0 band0 vdd vdd pmos_lvt l=20n nfin=2
Cbp1_1 p1 xp1_1 {3.4f*cscale}
Nsp1_1 xp1_1 band1 vdd vdd pmos_lvt l=20n nfin=4
Cbp1_2 p1 xp1_2 {7f*cscale}
Nsp1_2 xp1_2 band2 vdd vdd pmos_lvt l=20n nfin=9
Cbp1_3 p1 xp1_3 {14.6f*cscale}
Nsp1_3 xp1_3 band3 vdd vdd pmos_lvt l=20n nfin=18
Cbn1_0 n1 xn1_0 {1.65f*cscale}
Nsn1_0 xn1_0 band0 vdd vdd pmos_lvt l=20n nfin=2
Cbn1_1 n1 xn1_1 {3.4f*cscale}
Nsn1_1 xn1_1 band1 vdd vdd pmos_lvt l=20n nfin=4
Cbn1_2 n1 xn1_2 {7f*cscale}
Nsn1_2 xn1_2 band2 vdd vdd pmos_lvt l=20n nfin=9
Cbn1_3 n1 xn1_3 {14.6f*cscale}
Nsn1_3 xn1_3 band3 vdd vdd pmos_lvt l=20n nfin=18
Cbp2_0 p2 xp2_0 {1.65f*cscale}
Nsp2_0 xp2_0 band0 vdd vdd pmos_lvt l=20n nfin=2
Cbp2_1 p2 xp2_1 {3.4f*cscale}
Nsp2_1 xp2_1 band1 vdd vdd pmos_lvt l=20n nfin=4
Cbp2_2 p2 xp2_2 {7f*cscale}
Nsp2_2 xp2_2 band2 vdd vdd pmos_lvt l=20n nfin=9
Cbp2_3 p2 xp2_3 {14.6f*cscale}
Nsp2_3 xp2_3 band3 vdd vdd pmos_lvt l=20n nfin=18
Cbn2_0 n2 xn2_0 {1.65f*cscale}
Nsn2_0 xn2_0 band0 vdd vdd pmos_lvt l=20n nfin=2
Cbn2_1 n2 xn2_1 {3.4f*cscale}
Nsn2_1 xn2_1 band1 vdd vdd pmos_lvt l=20n nfin=4
Cbn2_2 n2 xn2_2 {7f*cscale}
Nsn2_2 xn2_2 band2 vdd vdd pmos_lvt l=20n nfin=9
Cbn2_3 n2 xn2_3 {14.6f*cscale}
Nsn2_3 xn2_3 band3 vdd vdd pmos_lvt l=20n nfin=18
Cbp3_0 p3 xp3_0 {1.65f*cscale}
Nsp3_0 xp3_0 band0 vdd vdd pmos_lvt l=20n nfin=2
Cbp3_1 p3 xp3_1 {3.4f*cscale}
Nsp3_1 xp3_1 band1 vdd vdd pmos_lvt l=20n nfin=4
Cbp3_2 p3 xp3_2 {7f*cscale}
Nsp3_2 xp3_2 band2 vdd vdd pmos_lvt l=20n nfin=9
Cbp3_3 p3 xp3_3 {14.6f*cscale}
Nsp3_3 xp3_3 band3 vdd vdd pmos_lvt l=20n nfin=18
Cbn3_0 n3 xn3_0 {1.65f*cscale}
Nsn3_0 xn3_0 band0 vdd vdd pmos_lvt l=20n nfin=2
Cbn3_1 n3 xn3_1 {3.4f*cscale}
Nsn3_1 xn3_1 band1 vdd vdd pmos_lvt l=20n nfin=4
Cbn3_2 n3 xn3_2 {7f*cscale}
Nsn3_2 xn3_2 band2 vdd vdd pmos_lvt l=20n nfin=9
Cbn3_3 n3 xn3_3 {14.6f*cscale}
Nsn3_3 xn3_3 band3 vdd vdd pmos_lvt l=20n nfin=18

* output buffers
Nbn1 outp n3 vss vss nmos_lvt l=20n nfin=4
Nbp1 outp n3 vdd vdd pmos_lvt l=20n nfin=4
Nbn2 outn p3 vss vss nmos_lvt l=20n nfin=4
Nbp2 outn p3 vdd vdd pmos_lvt l=20n nfin=4

* wire loads
Cw1 mirror vss 0.15f
Cw2 degen vss 0.15f
Cw3 vring vss 0.15f
Cw4 p1 vss 0.15f
Cw5 n1 vss 0.15f
Cw6 p2 vss 0.15f
Cw7 n2 vss 0.15f
Cw8 p3 vss 0.15f
Cw9 n3 vss 0.15f
Cw10 xp1_0 vss 0.15f
Cw11 xp1_1 vss 0.15f
Cw12 xp1_2 vss 0.15f
Cw13 xp1_3 vss 0.15f
Cw14 xn1_0 vss 0.15f
Cw15 xn1_1 vss 0.15f
Cw16 xn1_2 vss 0.15f
Cw17 xn1_3 vss 0.15f
Cw18 xp2_0 vss 0.15f
Cw19 xp2_1 vss 0.15f
Cw20 xp2_2 vss 0.15f
Cw21 xp2_3 vss 0.15f
Cw22 xn2_0 vss 0.15f
Cw23 xn2_1 vss 0.15f
Cw24 xn2_2 vss 0.15f
Cw25 xn2_3 vss 0.15f
Cw26 xp3_0 vss 0.15f
Cw27 xp3_1 vss 0.15f
Cw28 xp3_2 vss 0.15f
Cw29 xp3_3 vss 0.15f
Cw30 xn3_0 vss 0.15f
Cw31 xn3_1 vss 0.15f
Cw32 xn3_2 vss 0.15f
Cw33 xn3_3 vss 0.15f
.ends
