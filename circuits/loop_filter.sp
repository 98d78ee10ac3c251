* Loop filter

.subckt loop_filter vctrl frac preset vpreset vdd vss
* integrator, zero resistor and third pole
C1 vctrl vss {0.26p*cscale}
R1 vctrl nz {21.6k*rscale}
C2 nz vss {8.5p*cscale}

* quarter-resistor switch
* R2 across R1 brings the zero resistor to 5.4 kohm. The transmission gate is sized so that its
* on-resistance (about 0.3 kohm over 0.14 to 0.52 V) stays near 5 % of R2; R2 is trimmed down by that much.
R2 vctrl nq {6.9k*rscale}
Nq1 nq frac nz vss nmos_lvt l=20n nfin=24
Nq2 nq fracb nz vdd pmos_lvt l=20n nfin=24
Nq3 fracb frac vss vss nmos_lvt l=20n nfin=2
Nq4 fracb frac vdd vdd pmos_lvt l=20n nfin=2

* preset switches
* Both capacitors are preset so that vctrl does not step when the switch opens. Rvt devices keep the
* off-state leakage on the 8.5 pF node below a picoampere-level drift.
Np1 vctrl preset vpreset vss nmos_rvt l=20n nfin=4
Np2 vctrl presetb vpreset vdd pmos_rvt l=20n nfin=4
Np3 nz preset vpreset vss nmos_rvt l=20n nfin=4
Np4 nz presetb vpreset vdd pmos_rvt l=20n nfin=4
Np5 presetb preset vss vss nmos_lvt l=20n nfin=1
Np6 presetb preset vdd vdd pmos_lvt l=20n nfin=1

* wire loads
Cw1 nz vss 0.15f
Cw2 nq vss 0.15f
Cw3 fracb vss 0.15f
Cw4 presetb vss 0.15f
.ends
