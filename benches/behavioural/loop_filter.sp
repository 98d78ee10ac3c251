* Loop filter stand-in

.subckt loop_filter vctrl frac preset vpreset vdd vss
C1 vctrl vss {0.26p*cscale}
R1 vctrl nz {21.6k*rscale}
C2 nz vss {8.5p*cscale}
R2 vctrl nq {7.2k*rscale}
Squarter nq nz frac vss switch_model
Spreset1 vctrl vpreset preset vss switch_model
Spreset2 nz vpreset preset vss switch_model
.model switch_model sw vt=0.35 vh=0.01 ron=1 roff=1e12
.ends
