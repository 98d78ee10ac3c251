# Charge pump

The pump steers two always-on currents. The up source (PMOS, two devices in series) feeds vctrl while up is high and the dump node otherwise. The down sink (slvt NMOS, two devices in series) draws from vctrl while dn is high and from the dump node otherwise. A two-stage buffer holds the dump node at vctrl, so the source drains do not jump when the switches change over.

The sources copy I_ref from icp_ref. A reference stack sinks I_ref and biases the up source through a PMOS diode. The down sink is not a plain mirror. A replica branch at full scale carries the same stacks and switch drops, and an amplifier sets bias_n so that the replica midpoint equals vctrl. The down sink then equals the up source at whatever vctrl you run. Icp is about 2 I_ref in integer mode. When frac is high, a 3x segment of each source and of the replica is switched on at its gates, so Icp becomes about 8 I_ref without moving any bias node. Every source, sink and replica device has a 120 nm channel, and the amplifier and buffer input pairs are long and wide, because their threshold mismatch sets the static phase error.

## Offset current

In fractional mode the pump adds a steady offset current, coded on offset5 to offset0, that puts the divider edge at which the accumulator returns to zero on the reference edge. The current needed is I_off = 4 Icp c / (4N+k), with c = 1.5, 1 and -0.5 for k = 1, 2 and 3. The zero-accumulator edge then misses the reference edge by (I_off / I_frac - c / (4N+k)) T_ref, with T_ref = 2 ns, so a 1 % error in the offset of the largest code moves the edge by 1.4 ps. The codes must therefore come from the measured ratio of the offset step to the fractional current, and that ratio must not move with vctrl or the corner.

The offset has two separate five-bit DACs, and offset5 picks one. Both flow only while frac is high.

| Direction | offset5 | Cells | Step |
|---|---|---|---|
| Drawn out of vctrl (k = 1 and 2) | high | one-fin slices (1, 2, 4, 8, 16 fins) of the down sink's stack, gated by bias_n | 1/420.8 of the fractional current |
| Pushed into vctrl (k = 3) | low | copies of the reference stack at I_ref/50 a fin, through a 12:4 PMOS mirror built like the up source | 1/1234 of the fractional current |

The logic keeps the code through integer mode, so both DACs must stay shut there without leaking into vctrl. In integer mode the pull switch of the sinking DAC opens whatever offset5 says, because its gate is offset5 and frac together. The node between it and the enable switch, and the drain of the push switch, are then tied to the dump node by small transmission gates. Each open switch on vctrl therefore sees only the dump node's offset (under 0.5 mV), and with any code the pump's current into vctrl at rest is a few picoamperes at 0.325 V and under 0.2 nA from 0.14 to 0.52 V at every corner.

The down sink has 420 fins in all, so a one-fin slice on bias_n is a 1/420 step of the fractional current at every vctrl, because the matching amplifier moves bias_n as the up source loses headroom. The push mirror uses the same device, length and current density as the up source, and its rvt series switch (one fin, 40 nm) drops about as much as the up switch, so the pushed current falls with vctrl as the fractional current does. The push step is finer than the sink step because the k = 3 codes need only a small current, while the sink step must still reach the largest code (ratio 21) within five bits.

## Ports

| Port | Direction | Use |
|---|---|---|
| up, upb | in | up current to vctrl while up is high, full swing, complementary |
| dn, dnb | in | down current from vctrl while dn is high, full swing, complementary |
| frac | in | high for fractional mode (4x current, offset enabled) |
| offset5 | in | offset sign, high draws current out of vctrl |
| offset4 ... offset0 | in | offset magnitude in steps of the table above |
| icp_ref | in | I_ref sourced by the bias block, 10 uA nominal |
| vctrl | out | loop filter node |
| vdd, vss | supply | |

## Offset codes

The logic's case table holds one code for every N and k. The codes are the nearest whole steps of c / (4N+k) for the ratios above, which are the means of the three corners' measured ratios (0.0023763 and 0.00081034). `python3 benches/pump.py --codes SINK PUSH` prints the table for other ratios. N = 8 with k above 0 is not a channel, and its codes follow the same rule. The results below list every code with its current and edge error at each corner.

## Results

These figures come from the transistor schematic in the pump bench, `python3 benches/pump.py --corner X`, on the present pump. The ff run used one seed at a time, as the others did. The bench holds the mode divider, the detector, the pump, the loop filter and the constant-gm bias, with kit inverters on every clock and control input. The offset figures come from DC sweeps of vctrl from 0.20 to 0.45 V in fractional mode. An edge error is the largest over that sweep, positive when the zero-accumulator edge is late. The offset codes of the table are these.

| Ratio | N | k | Code | Direction | Current tt / ss / ff (uA) | Edge error tt / ss / ff (ps) |
|---|---|---|---|---|---|---|
| 21 | 5 | 1 | 30 | drawn out | -5.804 / -4.569 / -7.674 | -1.01 / -0.99 / -0.67 |
| 22 | 5 | 2 | 19 | drawn out | -3.683 / -2.914 / -4.867 | -0.81 / 0.37 / -0.65 |
| 23 | 5 | 3 | 27 | pushed in | 1.795 / 1.429 / 2.378 | -0.79 / -1.66 / -0.84 |
| 25 | 6 | 1 | 25 | drawn out | -4.840 / -3.818 / -6.399 | -1.65 / -1.39 / -1.40 |
| 26 | 6 | 2 | 16 | drawn out | -3.105 / -2.470 / -4.101 | -0.93 / 0.41 / -0.85 |
| 27 | 6 | 3 | 23 | pushed in | 1.543 / 1.232 / 2.038 | -1.08 / -2.24 / -0.98 |
| 29 | 7 | 1 | 22 | drawn out | -4.262 / -3.369 / -5.633 | 1.56 / 2.08 / 1.55 |
| 30 | 7 | 2 | 14 | drawn out | -2.718 / -2.167 / -3.589 | 0.30 / 1.15 / 0.24 |
| 31 | 7 | 3 | 20 | pushed in | 1.349 / 1.079 / 1.780 | -1.11 / -2.36 / -0.94 |

The measured step ratios and the worst edge error of each corner are these.

| Figure | tt | ss | ff |
|---|---|---|---|
| Fractional current at 0.325 V (uA) (fractional_ua) | 81.3 | 64.0 | 107.5 |
| Sinking step over fractional current, mean over the window (sink_ratio) | 0.0023761 | 0.0023744 | 0.0023788 |
| Its spread over 0.20 to 0.45 V (%) (sink_ratio_spread_pct) | 0.80 | 0.90 | 0.58 |
| Pushing step over fractional current, mean over the window (push_ratio) | 0.00080426 | 0.00081347 | 0.00081313 |
| Its spread over 0.20 to 0.45 V (%) (push_ratio_spread_pct) | 0.12 | 0.07 | 0.10 |
| Worst zero-accumulator edge error (ps) (offset_edge_error_ps) | 1.65 | 2.36 | 1.55 |

The static error is the skew of fb behind ref, at the mode divider's inputs, at which the net charge into the filter over an integer period is zero. The bench runs two integer periods with int_mode high and both divide-by-4 counters running, fb 8 ps early in the first and 8 ps late in the second, and draws a straight line through the two charges. Each charge is the integral of the pump current over 2 ns around the compared edge, plus the pump's idle current over the rest of the period, the preset switches' leakage and the ring's input current. The nominal run holds whole 8 ns periods, for the ripple. In the seed runs the three uncompared reference edges of each period come 2, 3 and 4 ns after the compared one, which is all that the counters need, so the compared edges are 5 ns apart. vctrl starts at 0.325 V on both filter capacitors. The offset code is 0, which leaks no more than any other code in integer mode. Mismatch is delvtrand on every transistor of the mode divider, the detector, the pump and the filter, drawn with σ = 30 mV / sqrt(nfin · L / 20 nm) for seeds 1 to 30. The kit inverters and the bias carry none.

The same deck in fractional mode (int_mode low, the counters held by start_n, offset code 0) compares two successive reference edges, fb 8 ps early and then 8 ps late. The skew at which the net charge is zero is the shift that equal up and down pulses alone give the fractional pattern, and so the zero-accumulator edge (pair_edge_error_ps, positive late). The worst code's edge error with that shift added is offset_pair_edge_error_ps.

The reference spur comes from the nominal run. The two vctrl waveforms, each one integer period from 0.4 ns before its compared edge, are weighted so that their net charges cancel, which gives the ripple at lock. Its component at 125 MHz is V1, and the spur is 20 log10(Kvco V1 / (2 f_ref)) with f_ref = 125 MHz, the sideband of a narrow-band frequency modulation. Kvco is the slope of the loaded ring's tuning curve at the lock point of the 4.0 GHz channel, the highest gain on the range, from a short run of ring_vco over five vctrl steps in the first band found to reach it, with 2.4 ns plateaus from band 12.

| Figure | tt | ss | ff |
|---|---|---|---|
| Static error without mismatch (ps) (static_error_nominal_ps) | 0.007 | 0.077 | -0.070 |
| Integer-mode Icp from the charge slope (uA) (icp_int_ua) | 20.71 | 16.49 | 26.92 |
| Share of leakage (ps) (leakage_error_ps) | -0.0007 | -0.00081 | -5.2e-06 |
| Mean over 30 seeds (ps) (static_error_mean_ps) | 0.85 | 1.09 | 0.60 |
| Sigma over 30 seeds (ps) (static_error_sigma_ps) | 2.45 | 2.81 | 2.19 |
| Worst of 30 seeds (ps), limit 15 (static_error_ps) | 4.83 | 5.87 | 4.28 |
| Mean plus 3 sigma (ps), stretch 15 (static_error_3sigma_ps) | 8.20 | 9.53 | 7.17 |
| Edge shift of equal pulse pairs, fractional mode (ps) (pair_edge_error_ps) | 2.50 | 3.33 | 2.01 |
| Fractional Icp from the charge slope (uA) (icp_frac_ua) | 81.27 | 64.70 | 107.01 |
| Worst code's edge error with the pair's shift (ps) (offset_pair_edge_error_ps) | 4.07 | 5.41 | 3.56 |
| Band of the 4.0 GHz channel (spur_band) | 12 | 15 | 9 |
| Its lock point (V) (spur_vctrl_v) | 0.387 | 0.411 | 0.270 |
| Kvco there (GHz/V) (kvco_ghz_per_v) | 2.81 | 2.19 | 2.76 |
| Ring input current (nA) (ring_input_na) | 0.0031 | 0.0008 | 0.0022 |
| Ripple at 125 MHz (uV) (ripple_uv) | 1.76 | 1.83 | 2.66 |
| Reference spur (dBc), stretch -35 (spur_dbc) | -94.1 | -95.9 | -90.6 |
| CPU minutes of the bench (cpu_minutes) | 9.5 | 9.2 | 21.0 |

The static error budget allows 0.6 ps for the pump's systematic error, 1 ps for the paths, 4 ps for leakage at 105 C and 2.3 times a random sigma of 2.8 ps (the pump 2.4, the paths 1 and the detector 1 ps, summed as squares), against the specification's 15 ps. The nominal runs carry the systematic errors of the pump, the paths and the detector together.

| Item | Budget (ps) | tt | ss | ff |
|---|---|---|---|---|
| Systematic, nominal run | 1.6 | 0.007 | 0.077 | -0.070 |
| Leakage | 4 | -0.0007 | -0.00081 | -5.2e-06 |
| Sigma over 30 seeds | 2.8 | 2.45 | 2.81 | 2.19 |
| Worst of 30 seeds | 15 | 4.83 | 5.87 | 4.28 |

Split runs at tt on the pump before the amplifier and leakage changes of the design notes below, with mismatch in one block and seeds 1 to 10 (`python3 benches/pump.py --corner tt --mismatch CELL --seeds 10`), gave each block's share of the random part. They were not run again.

| Block with mismatch | Budget sigma (ps) | Sigma (ps) | Worst of 10 (ps) |
|---|---|---|---|
| charge_pump | 2.4 | 1.46 | 3.21 |
| pfd | 1 | 0.72 | 1.45 |
| mode_divider | 1 | 0.51 | 1.02 |

The three shares sum in squares to 1.71 ps, less than the 2.42 ps of the whole run of that pump. Ten seeds give a sigma to within about 25 %, and the filter's switches carry mismatch only in the whole run.

Some decks find no operating point. The bench then tries, in turn, shunts of 100 and 10 Gohm on every node and then reltol 1e-3, and the design notes below give what each costs in accuracy. At tt, seeds 1, 7 and 17 needed 100 Gohm. At ss every run converged with the first setting. At ff the nominal deck, the fractional pair run and 10 seeds converged with the first setting, 1 seed with 100 Gohm, 13 with 10 Gohm and 6 with reltol 1e-3, so 39 operating points failed before a setting held.

The static currents below come from the pump's own bench deck (`python3 benches/ngrun.py benches/charge_pump_tb.sp X`), with an ideal reference current that follows the bias formula, and the pulse charges from its pulse deck (`python3 benches/ngrun.py benches/charge_pump_pulse_tb.sp X`), where kit inverters drive the switches with 50 ps pulses.

| Figure | tt | ss | ff |
|---|---|---|---|
| Up current, integer mode, 0.325 V (uA) (iup_int_0325_ua) | 20.44 | 16.10 | 26.98 |
| Up current, integer mode, 0.14 V (uA) (iup_int_014_ua) | 20.53 | 16.27 | 27.05 |
| Up current, integer mode, 0.52 V (uA) (iup_int_052_ua) | 19.47 | 14.03 | 26.21 |
| Up current, fractional mode, 0.325 V (uA) (iup_frac_0325_ua) | 80.98 | 63.13 | 107.1 |
| Largest up and down difference, integer mode, 0.14 to 0.52 V (%) (mismatch_int_pct) | 0.114 | 0.597 | 0.072 |
| Largest up and down difference, fractional mode, 0.14 to 0.52 V (%) (mismatch_frac_pct) | 0.130 | 0.621 | 0.085 |
| Code 29 drawn out, 0.325 V (uA) (ioff_out29_ua) | 5.588 | 4.361 | 7.395 |
| Code 29 pushed in, 0.325 V (uA) (ioff_in29_ua) | 1.908 | 1.505 | 2.537 |
| Current into vctrl at rest, integer mode, code 0 (uA) (ioff_int0_ua) | 7.9e-07 | -4.0e-07 | -3.6e-06 |
| The same with sinking code 30 at 0.14, 0.325 and 0.52 V (nA) (ileak_int_sink30_014_na, ileak_int_sink30_na, ileak_int_sink30_052_na) | -0.0005, 0.0008, -0.061 | -0.193, -0.0005, -0.014 | 0.0066, -0.0042, -0.086 |
| Net charge of an equal 50 ps up and down pair, integer mode (fC) (qnet_int_fc) | -0.00091 | 0.0088 | -0.0046 |
| The same in fractional mode (fC) (qnet_frac_fc) | -0.0758 | -0.0244 | -0.0846 |
| Supply current at rest, integer mode (uA) (supply_int_ua) | 89.15 | 69.96 | 118.0 |
| Supply current at rest, fractional mode (uA) (supply_frac_ua) | 210.2 | 164.2 | 278.3 |

## Design notes

The first bias path used a single long device to mirror the reference stack into the PMOS diode. Its drain sits 0.15 V above the stack, and Icp came out 23 % high at ss. The mirror is now a stack like the reference, and the ratios are set below 2 I_ref to absorb the remaining drain-voltage error.

The first dump buffer was a single-stage amplifier. Its input pair saw very different drain voltages, and the dump node sat up to 14 mV below vctrl. Every pulse then moved that step of charge on the source drains into vctrl. A second stage now lets both input devices sit at the same drain voltage.

At 105 C the PMOS push mirror leaked 10 nA into vctrl in integer mode, about 5 ps of static error. The push mirror now sits behind an rvt series switch that opens in integer mode.

With lvt switches on both sides, an up pulse carried 8 % more charge than an equal down pulse at ss. rvt up switches and slvt down switches bring this to 0.03 fC (1.8 ps) at ss in the pulse deck. The residue depends on the edges of the detector, so you must check it with the detector, as the pump bench does.

The first offset codes came from nominal currents in steps of Icp/100. Code 29 gave 5.85 uA against 78.4 uA of fractional current, 4.5 % above c / (4N+k), which left the zero-accumulator edge 6.5 ps late at every corner. The offset cells then copied the reference stack for both signs. The pump bench showed their sinking step moving 5.2 % over 0.20 to 0.45 V at tt, because the cells gained current with vctrl while the fractional current lost it, and a step of Ifrac/400 alone can leave 2.5 ps of rounding. The sinking cells are now slices of the down sink on bias_n (0.8 % over the window), and the down sink has 420 fins so that the step rounds the k = 1 and 2 codes to within 1.3 ps.

The pushing step first went through an rvt mirror at 40 nm. Its ratio to the fractional current moved 4.3 % over the window at ss, because the fractional current loses headroom near 0.45 V there and the mirror did not. A mirror built like the up source brought this to 2.3 %, and a one-fin series switch, which drops as much as the up switch, to 0.1 %.

The pushing codes failed the offset row at the crossing of ss devices, 0.665 V and 0 C (rscale 1.2), with an edge error of 6.19 ps for ratio 23 against 2.5 ps. The push select switch (offset5 low) has its source at the push mirror's gate, near 0.32 V, so its gate drive is small. With 2 fins it dropped 0.27 V there and left the stack of the largest pushing cell 47 mV, where it has 0.23 V at ss and 105 C, so the pushed current of code 29 was 20 % low. The switch now has 8 fins. The worst edge error at that crossing is 2.21 ps. The push step grew by about 2 % at every corner (1/1243 to 1/1218 at tt), because the narrow switch had starved the cells a little everywhere. The worst edge error stays at 1.65 ps at tt and 1.55 ps at ff, and moves from 2.35 to 2.48 ps at ss (ratio 31). From the new step, the code rule gives 26 for ratio 23 in place of 27. The logic's table was not changed. These figures come from `python3 benches/pump.py --offsets-only` under `signoff sim`, and the tables under Results still give the 2-fin switch.

At ss devices and 105 C with resistors and capacitors at 0.8 times nominal, the pump carries 1.25 times its current, and the pushing codes still miss the offset row (3.91 ps for ratio 31, 4.43 ps with the 2-fin switch). The pushing DAC's partial codes depart further from their share of full scale there, as described under Limits.

With both changes merged (the 8-fin push select switch and the 120 nm amplifier pair with the integer-mode ties), `python3 benches/pump.py --offsets-only --corner X` gives a worst edge error of 1.65 ps at tt and 2.48 ps at ss, and `signoff sim signoff/annex_tile.toml offsets --corner ss --at rscale=0.8 --at cscale=0.8` gives 3.93 ps at that crossing, so the low-passives row stays open. The up and down match (1.25 % and 1.95 % at 0.14 V) and the static error without mismatch (1.70 ps) at that crossing were measured before the amplifier change and were not run again.

The first pump bench run missed the static error row. With a replica at a fifth scale, 40 nm mirrors and amplifier pairs of 8 and 16 fins at 20 nm, the first 11 seeds at tt gave a sigma of 9.5 ps and a worst of 17.2 ps (seed 5), against 15 ps. A DC sample of the pump alone (30 seeds, integer mode, vctrl at 0.325 V) put the sigma of the up and down difference at 16 % of Icp, and with the detector's 40 ps of overlap that alone is 6.4 ps. The small replica in weak inversion set most of it. A full-scale replica brought the difference to 10 %, and 120 nm channels on every source, sink and replica device to 4.6 % at tt and 3.9 % at ss. Channels of 200 nm gave 3.2 %, but the systematic match at ss grew to 1.5 % at the window edges, so 120 nm was kept.

The second run, with those mirrors, gave a sigma of 5.9 ps and a worst of 12.2 ps over the first 13 seeds at tt. A DC sample showed the dump node 15 mV (sigma) from vctrl and the replica midpoint 17 mV from vctrl, set by the input pairs and loads of the buffer and the amplifier. Every pulse moves the source drains by the dump node's offset. Those pairs and loads now have 16 times the gate area at the same width-to-length ratio, which gives 3.8 and 4.2 mV. The third run, with the present sizes, is the one in the table above.

With mismatch, several seeds found no operating point, and ngspice's gmin, source and transient stepping all failed. A shunt of 1 Tohm from every node to ground let seed 7 at tt through, and 100 or 10 Gohm some others. At tt, 10 Gohm moves the nominal static error by 0.04 ps. At ff even the nominal deck found none with any shunt, and converged with reltol 1e-3. At tt, reltol 1e-3 moves the nominal static error by 0.002 ps but gives a charge slope 14 % low, so it is the last setting tried. A transient operating point over 20 ns in 10 ps steps converged as well, but it left the pump 2 nA from rest, so it is not used. The first ff run stopped at seed 30, which needed reltol 1e-3 and 10 Gohm together, and that pair is now the last setting.

In integer mode with a sinking code set, the pump drew 0.91 nA out of vctrl at 0.325 V and ss (0.93 and 1.09 nA at 0.14 and 0.52 V), against 0.32 nA with code 0, and 0.057 and 0.027 nA at tt and ff (the pump's own deck with sinking code 30, before the change below). The 1.9 to 2.35 nA into vctrl written down earlier came from the characterisation of an older pump. offset5 held the pull switch closed, so the rvt enable switch alone stood between vctrl and the sink cells, with all of vctrl across it, and the open push switch let 0.16 nA back into vctrl. At ss the code's share is about 0.44 ps of static error, which the pump bench did not see, because its static deck runs with code 0. The pull switch is now gated by frac as well, and in integer mode its inner node and the push switch's drain are tied to the dump node. The same deck then gives 0.0005 nA at 0.325 V and ss with code 30, 0.19 nA at 0.14 V, and at most 0.09 nA at tt and ff over the window, the same with code 0. This was the first recorded attempt on the pump's leakage with a code set.

The fractional up and down currents differed by 1.03 % at 0.14 V and ss, over the 1 % budget for systematic match (0.84 % in integer mode), and the matching amplifier left the replica midpoint 10.8 mV above vctrl there. The amplifier's tail sits one source-gate drop above vctrl, about 0.25 V, while bias_n must stay near 0.20 V to drive the down sink. The output side of the 80 nm input pair therefore had only 45 mV across it and ran in triode, with little gain. A pair of 120 nm and 21 fins, about the gate area of 80 nm and 32 fins and so the same offset sigma, raises the tail by 27 mV at 0.14 V and ss, which leaves 72 mV across the output side. The replica then sits 6.7 mV above vctrl at 0.14 V, and the largest difference over 0.14 to 0.52 V is 0.62 % (fractional) and 0.60 % (integer) at ss, 0.13 % at tt and 0.085 % at ff. Pairs of 100 nm with 26 fins and 160 nm with 16 fins gave 0.78 % at ss, and 120 nm with 24 fins 0.67 %. The longer pair leaves less headroom at the top of the window, where the replica's offset at 0.52 V and ss rises from 1.7 to 2.2 mV. The margin entry (`python3 benches/pll.py margin --corner X`) gives 59.74 and 59.63 degrees at tt, 60.47 and 60.36 degrees at ss and 59.90 and 59.82 degrees at ff with this pump (fractional and integer). This was the first recorded attempt on the systematic match at ss.

The pulse deck gave -0.076 fC for an equal up and down pair in fractional mode at tt, about 0.9 ps at 80 uA, but what it does to the zero-accumulator edge was not measured. The pump bench now runs its static deck in fractional mode too. With the detector's own pulses, equal pairs leave about -0.2 fC a reference period, and the fractional pattern settles 2.50 ps late at tt, 3.33 ps at ss and 2.01 ps at ff (pair_edge_error_ps). A fit through six compared edges at tt gave 2.47 ps. The shift adds to the codes' own edge errors, so the worst channel's zero-accumulator edge is 4.07 ps late at tt and 5.41 ps at ss (ratio 29), where the project's offset row allows the codes alone 2.5 ps. Ammeters on the pump's output switches in the same deck at tt, with both skews at zero, show where it arises. The up switch delivered 3.03 fC and the down switch drew 3.23 fC, 37.4 and 39.9 ps of their currents, while in integer mode both carried 0.787 fC (38.0 ps). The detector's up pulse was 0.47 ps narrower than its dn pulse, which explains about 0.5 ps. The rest comes from the pump's steering at four times the current. It was not traced further, but the source drains, which must swing further at that current while the switches change over, are the likely place. The pulse deck, with kit inverters on the switches and 50 ps pulses, gives 0.94 ps at tt and 0.38 ps at ss. No fix was tried. This was the first recorded attempt on the effect of the fractional pulse pair.

The bench took 13.6, 11.6 and 25.6 CPU minutes at tt, ss and ff, and now prints the CPU time of each stage. At ss the offset sweeps took 7 s, the ring gain 33 s, the nominal run 50 s, the fractional pair run 9 s and the 30 seeds 455 s, so the seeds set the time. A static run without mismatch at tt spends 90 % of its time loading the BSIM-CMG devices over about 2850 accepted points, and an operating point that fails costs several seconds before the next setting is tried. The seed runs now place the three uncompared reference edges of each integer period 1 ns apart, so each run is 3 ns shorter. On seeds 1 to 6 at tt and 1 to 4 at ss this took 162 CPU s against 196 s with 8 ns periods, and moved the static error by at most 0.065 ps (seed 1 at ss, 4.060 to 4.125 ps). The seeds were also made to start at the operating-point setting that the nominal deck needed, to skip the settings that most ff seeds failed before. On the present pump the nominal deck converges with the first setting at every corner, so that start changed nothing and was taken out again. At ff the seeds took 1100 CPU s against 455 and 473 s at ss and tt, most of the difference in the 39 operating points that failed before a setting held. The whole bench, with the fractional pair run added, then took 9.5 CPU minutes at tt, 9.2 at ss and 21.0 at ff. The times were taken on a machine shared with other simulations, one ngspice thread a run. This was the second recorded attempt on the bench's time. The first tried a larger step or a looser charge tolerance, which moved the nominal static error by 0.2 to 0.5 ps at tt and was not kept.

## Limits

Equal up and down pulses in fractional mode put the zero-accumulator edge 2.0 to 3.3 ps late, on top of the codes' own edge errors, which uses more than the 2.5 ps that the switch's budget leaves for the pattern residue and the last pulse. The shift is nearly the same for every code, so the codes could take most of it, with about half a sinking step less for k = 1 and 2 and one or two pushing steps more for k = 3. That was not tried.

The pushing DAC is less linear than the sinking one, and the k = 3 codes leave the largest edge errors at ss (down to -2.36 ps against the 2.5 ps limit). At ss its partial codes carry 2 to 6 % more than their share of full scale, most near 0.45 V, because the push mirror runs at a lower current density than at full scale. The sinking DAC's partial codes are within 2 % of their share. Switching each pushing cell at the mirror's output, as the sinking DAC does, should remove most of this. That was not tried. Cell switches with widths in proportion to their cells (1 to 16 fins) were tried at ss, left the pushing codes as they were and raised the worst sinking edge error to 3.44 ps, so they were not kept.

At ss the sigma of the static error over 30 seeds is 2.81 ps, at the 2.8 ps of its budget (2.73 ps before the amplifier change). The worst seed, 5.87 ps, is well inside the specification's 15 ps.

The bench takes 9.2 to 21.0 CPU minutes a corner, against the 6 minutes planned.

The larger gates on bias_p, bias_n and the extra-segment gate lines slow the gate switches that change the pump between 1x and 4x. The segment switches were widened from 2 to 8 fins, but the mode switch has not been run in the transistor loop with this pump.

The matching amplifier and the dump buffer slew at 25 to 40 mV/ns. This was seen in a 0.38 V step of vctrl run outside the benches, which took over 10 ns to recover at ss. Ramps of the loop and single fractional kicks are far smaller. The longer amplifier pair was not checked for slewing.

Start-up from zero supply and noise were not simulated.
