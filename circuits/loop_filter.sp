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
Nq1 nq hold nz vss nmos_lvt l=20n nfin=24
Nq2 nq holdb nz vdd pmos_lvt l=20n nfin=24
Nq3 fracb frac vss vss nmos_lvt l=20n nfin=2
Nq4 fracb frac vdd vdd pmos_lvt l=20n nfin=2

* switch hold after the mode switch
* The switch opens about 4 ns after frac falls, so that C1 and C2 share the charge of the last fractional
* pulse through R/4 before R returns. Rh and Ch carry rscale and cscale, so the hold follows the filter's
* own time constant at every corner. A rising frac closes the switch at once through Nh1.
Nh1 ramp fracb vdd vdd pmos_lvt l=20n nfin=8
Rh ramp frac {50k*rscale}
Ch ramp vss {0.12p*cscale}
Nh2 holdb ramp vss vss nmos_lvt l=20n nfin=2
Nh3 holdb ramp vdd vdd pmos_lvt l=20n nfin=2
Nh4 hold holdb vss vss nmos_lvt l=20n nfin=2
Nh5 hold holdb vdd vdd pmos_lvt l=20n nfin=2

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
Cw5 ramp vss 0.15f
Cw6 holdb vss 0.15f
Cw7 hold vss 0.15f
.ends
