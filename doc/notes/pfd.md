# Phase-frequency detector notes

The detector has two static latches on each side. An arm latch (ready_up, ready_dn) is set while its input is low, and a state latch sets up or dn on the next rising edge. Reset is the OR of a low enable and both state latches set, taken through a delay of four inverters. The outputs and their complements leave through an inverter pair and a pass gate with one inverter, which keeps upb and dnb within about 2 ps of up and dn.

## Reset delay too short

The first version had only two minimum inverters after the reset gate. At zero skew the pulses were 25 ps wide at tt and 31 ps at ss, and at ss they peaked at 584 mV. A 2 ps skew moved the up-minus-dn width by 2.9 ps, a gain of 1.4 where 1.0 is expected, which shows that the narrow pulses were not reaching full swing. The delay now has four inverters, and the first two have 30 nm channels. In the bench deck for the detector the zero-skew pulses reach 679 mV at ss and overlap for 52 ps. The width difference follows the skew with a gain of 1.04 at 2 and 5 ps at every corner. If you lengthen the delay, check the overlap at ss, where only 8 ps is left below the 60 ps limit.

## Mismatch between the two sides

A 30-seed sample at tt (delvtrand with σ = 30 mV / sqrt(nfin · L / 20 nm), zero skew) gave a σ of 2.2 ps in the up-minus-dn width with the first sizes. Every latch and output device was then doubled in width, and the same seeds gave 1.2 ps σ with a worst case of 3.4 ps. This is still above the detector's 1 ps share of the static error budget. The sample deck is not kept in the repository, so the pump bench's seeded run is the figure that counts. Its operating point failed with 30 detectors in one deck and it was run with uic. A whole-loop deck can meet the same trouble, because every latch is bistable at the operating point.

## Results

The figures below come from the bench deck for the detector (transistors, second reference edge at 500 MHz).

| Figure | tt | ss | ff |
|---|---|---|---|
| up_ps_p100 | 139.2 | 151.4 | 131.9 |
| dn_ps_p100 | 38.7 | 50.9 | 31.6 |
| overlap_ps | 39.4 | 51.9 | 32.2 |
| path_skew_ps | -0.01 | -0.04 | 0.00 |
| diff_ps_p2 | 2.09 | 2.09 | 2.09 |
| diff_ps_p5 | 5.20 | 5.22 | 5.19 |
| peak_mv_0 | 718 | 679 | 754 |
| up_off_mv | 0.003 | 0.025 | 0.002 |
