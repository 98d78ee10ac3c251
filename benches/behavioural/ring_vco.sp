* Ring oscillator stand-in

.subckt ring_vco vctrl band3 band2 band1 band0 outp outn vdd vss
* band code and frequency
* Equal-ratio bands of 7.5 %, Kvco/f of 0.6 per volt, band 7 at 2.625 GHz for vctrl = 0.325 V.
Bcode code vss v = (v(band3)>0.35)*8 + (v(band2)>0.35)*4 + (v(band1)>0.35)*2 + (v(band0)>0.35)
Bfreq freq vss v = 2.625 * pow(1.075, v(code) - 7) * (1 + 0.6*(min(max(v(vctrl), 0), 0.7) - 0.325))

* phase in cycles
Bphase vss phase i = time > 0 ? v(freq) * 1e9 : 0
Cphase phase vss 1
Rphase phase vss 1e12

* outputs with finite edges
Bp outp vss v = 0.35 * (1 + tanh(8 * sin(6.2831853 * v(phase))))
Bn outn vss v = 0.35 * (1 - tanh(8 * sin(6.2831853 * v(phase))))
.ends
