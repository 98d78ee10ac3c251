* Loop filter

.subckt loop_filter vctrl frac preset vtap vdd vss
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

* preset drivers
Npd1 presetb preset vss vss nmos_lvt l=20n nfin=4
Npd2 presetb preset vdd vdd pmos_lvt l=20n nfin=4
Npd3 preset_on presetb vss vss nmos_lvt l=20n nfin=4
Npd4 preset_on presetb vdd vdd pmos_lvt l=20n nfin=4

* preset switches
* lvt transmission gates on full-swing gates give at most 76 ohm into C2 over 0.20 to 0.45 V at ss,
* with 60 % of the fins that rvt would need. That low a resistance lets a 200 ohm buffer land a
* 0.25 V step within 1 mV in 16 ns at ss, where C1 and C2 are 1.2 times nominal. Between presets
* vtap floats, so only the switches' own gate and junction currents leave the filter, 1.3 nA at most
* at 105 C, and rvt would not lower them.
* The C1 switch is C1/C2 of the C2 switch, so both capacitors follow vtap together and R carries
* no current through the preset.
Np1 vctrl preset_on vtap vss nmos_lvt l=20n nfin=6
Np2 vctrl presetb vtap vdd pmos_lvt l=20n nfin=6
Np3 nz preset_on vtap vss nmos_lvt l=20n nfin=192
Np4 nz presetb vtap vdd pmos_lvt l=20n nfin=192

* wire loads
Cw1 nz vss 0.15f
Cw2 nq vss 0.15f
Cw3 fracb vss 0.15f
Cw4 presetb vss 0.15f
Cw5 ramp vss 0.15f
Cw6 holdb vss 0.15f
Cw7 hold vss 0.15f
Cw8 preset_on vss 0.15f
.ends
