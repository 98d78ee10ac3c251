* Loop filter stand-in

.subckt loop_filter vctrl frac preset vtap vdd vss
C1 vctrl vss {0.26p*cscale}
R1 vctrl nz {21.6k*rscale}
C2 nz vss {8.5p*cscale}
R2 vctrl nq {7.2k*rscale}
Squarter nq nz ramp vss hold_model
Spreset1 vctrl vtap preset vss switch_model
Spreset2 nz vtap preset vss switch_model

* switch hold after frac falls
* A high frac charges the ramp at once. After frac falls the ramp decays through Rh, and the quarter
* switch opens at 0.33 V, which puts the hold near the filter's own (4.7 ns at tt).
Sramp ramp vdd frac vss switch_model
Rh ramp frac {50k*rscale}
Ch ramp vss {0.12p*cscale}

.model switch_model sw vt=0.35 vh=0.01 ron=1 roff=1e12
.model hold_model sw vt=0.34 vh=0.01 ron=1 roff=1e12
.ends
