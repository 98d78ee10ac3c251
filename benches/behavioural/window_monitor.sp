* Window monitor stand-in

.subckt window_monitor vctrl sample tap4 tap3 tap2 tap1 tap0 track4 track3 track2 track1 track0
+ preset_en high low follow vtap vdd vss
* tap codes, clamped to 8 to 24 as in the cell
Bpreset_code pcode vss v = max(8, min(24, (v(tap4) > v(vdd)/2)*16 + (v(tap3) > v(vdd)/2)*8
+ + (v(tap2) > v(vdd)/2)*4 + (v(tap1) > v(vdd)/2)*2 + (v(tap0) > v(vdd)/2)))
Btrack_code tcode vss v = max(8, min(24, (v(track4) > v(vdd)/2)*16 + (v(track3) > v(vdd)/2)*8
+ + (v(track2) > v(vdd)/2)*4 + (v(track1) > v(vdd)/2)*2 + (v(track0) > v(vdd)/2)))

* preset buffer
* The stand-in follows the tap at once through 50 ohm while preset_en is high, and leaves vtap open
* through 1 Gohm otherwise.
Bbuffer vb vss v = v(vdd) * (10 + v(pcode)) / 56
Rbuffer vb vsw 50
Sbuffer vsw vtap preset_en vss buffer_switch
.model buffer_switch sw vt={0.35} vh=0.01 ron=1m roff=1g

* comparisons
* The stand-in ignores sample and follows vctrl at once, with a 2 mV wide smooth step to help convergence.
Bhigh high vss v = v(vdd) * 0.5 * (1 + tanh((v(vctrl) - v(vdd) * 34 / 56) / 1m))
Blow low vss v = v(vdd) * 0.5 * (1 + tanh((v(vdd) * 18 / 56 - v(vctrl)) / 1m))
Bfollow follow vss v = v(vdd) * 0.5 * (1 + tanh((v(vctrl) - v(vdd) * (10 + v(tcode)) / 56) / 1m))
.ends
