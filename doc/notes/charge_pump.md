# Charge pump

The pump steers two always-on currents. The up source (PMOS, two devices in series) feeds vctrl while up is high and the dump node otherwise. The down sink (slvt NMOS, two devices in series) draws from vctrl while dn is high and from the dump node otherwise. A two-stage buffer holds the dump node at vctrl, so the source drains do not jump when the switches change over.

The sources copy I_ref from icp_ref. A reference stack sinks I_ref and biases the up source through a PMOS diode. The down sink is not a plain mirror. A replica branch at full scale carries the same stacks and switch drops, and an amplifier sets bias_n so that the replica midpoint equals vctrl. The down sink then equals the up source at whatever vctrl you run. Icp is about 2 I_ref in integer mode (2.016 I_ref from the ratios, 2.05 I_ref measured at tt). The up source, the down sink and both halves of the replica also hold a 3x segment each on the same bias, which conducts in both modes. In integer mode each segment is parked on the dump node through a transmission gate and a park switch. When frac is high, a second gate moves it onto the steered drain, so Icp becomes about 8 I_ref. No gate on bias_p or bias_n is switched, so the current settles within 1 % in under a nanosecond after frac changes either way. Every source, sink and replica device has a 120 nm channel, and the amplifier and buffer input pairs are long and wide, because their threshold mismatch sets the static phase error.

## Mode change

The segment of each source and sink runs through a transmission gate to the steered drain while frac is high, and through a second gate and a park switch to the dump node while frac is low. The park switch copies the output switch at the segment's current (26 rvt PMOS fins for the up segment, 19 slvt NMOS fins for the down segment), so the segment drain sits within a few millivolts of where fractional mode puts it. The segment drains therefore barely move at a mode change, and their gate-drain capacitance does not kick bias_p or bias_n. A bias diode at 9.6 uA and 0.1 pF on bias_p absorb what is left. The replica's segments are parked in the same way, so the replica follows the main branch in both modes.

The matching amplifier must still move bias_n by about 3 mV between the modes near the window edges at ss, because the replica's switches drop more at four times the current. That move sets the recovery of the down current after frac falls.

The gates are slvt, with 32 fins on the up side and 64 on the down side. Their drop takes headroom from the segments that the sinking offset cells, which are slices of the bare down stack, do not lose, and it must stay small for the sinking step to follow the fractional current. Each steered drain carries a small capacitor (0.5 fF up, 2.0 fF down) in place of the segment drains that loaded it in integer mode before, which holds the static error near zero.

The parked segments draw their current in integer mode as well, so the pump's supply current is the same in both modes.

## Offset current

In fractional mode the pump adds a steady offset current, coded on offset5 to offset0, that puts the divider edge at which the accumulator returns to zero on the reference edge. The current needed is I_off = 4 Icp c / (4N+k), with c = 1.5, 1 and -0.5 for k = 1, 2 and 3. The zero-accumulator edge then misses the reference edge by (I_off / I_frac - c / (4N+k)) T_ref, with T_ref = 2 ns, so a 1 % error in the offset of the largest code moves the edge by 1.4 ps. The codes must therefore come from the measured ratio of the offset step to the fractional current, and that ratio must not move with vctrl or the corner.

The offset has two separate five-bit DACs, and offset5 picks one. Both flow only while offset_en is high. frac still sets the 4x current, but the offset has an enable of its own, because the logic holds the offset for 0.5 to 2 ns after int_mode rises, depending on k, and moves offset_en and the code only on reference edges. In the benches offset_en is driven with frac, so the offset figures below keep their meaning. While offset_en stays high in integer mode, code 29 draws 0.5, 0.9 and 0.3 % more current out of vctrl than in fractional mode at tt, ss and ff, and pushes the same current in (the pump's own deck, below).

| Direction | offset5 | Cells | Step |
|---|---|---|---|
| Drawn out of vctrl (k = 1 and 2) | high | one-fin slices (1, 2, 4, 8, 16 fins) of the down sink's stack, gated by bias_n | about 1/419 of the fractional current |
| Pushed into vctrl (k = 3) | low | copies of the reference stack at I_ref/50 a fin, through a 12:4 PMOS mirror built like the up source | about 1/1203 of the fractional current |

The logic keeps the code through integer mode, so both DACs must stay shut while offset_en is low without leaking into vctrl. The pull switch of the sinking DAC then opens whatever offset5 says, because its gate is offset5 and offset_en together. The node between it and the enable switch, and the drain of the push switch, are then tied to the dump node by small transmission gates. Each open switch on vctrl therefore sees only the dump node's offset (under 0.5 mV), and with any code the pump's current into vctrl at rest is a few picoamperes at 0.325 V and under 0.2 nA from 0.14 to 0.52 V at every corner.

The down sink has 420 fins in all, so a one-fin slice on bias_n is a 1/420 step of the fractional current at every vctrl, because the matching amplifier moves bias_n as the up source loses headroom. The push mirror uses the same device, length and current density as the up source, and its rvt series switch (one fin, 40 nm) drops about as much as the up switch, so the pushed current falls with vctrl as the fractional current does. The push step is finer than the sink step because the k = 3 codes need only a small current, while the sink step must still reach the largest code (ratio 21) within five bits.

## Ports

| Port | Direction | Use |
|---|---|---|
| up, upb | in | up current to vctrl while up is high, full swing, complementary |
| dn, dnb | in | down current from vctrl while dn is high, full swing, complementary |
| frac | in | high for fractional mode (4x current) |
| offset_en | in | high while the offset current flows, in fractional mode and for a short hold after the switch |
| offset5 | in | offset sign, high draws current out of vctrl |
| offset4 ... offset0 | in | offset magnitude in steps of the table above |
| icp_ref | in | I_ref sourced by the bias block, 10 uA nominal |
| vctrl | out | loop filter node |
| vdd, vss | supply | |

## Offset codes

The logic's case table holds one code for every N and k. The codes are the nearest whole steps of c / (4N+k), where a step is the mean over the three corners of sink_code_ratio or push_code_ratio. These are the current of each of the table's own codes divided by the code and by the fractional current, averaged over the window and over the codes of one sign. The step of full scale (sink_ratio, push_ratio) is not used, because the pushing DAC's partial codes carry up to 10 % more than their share of full scale near 0.45 V. The present table follows from steps of 1/419.0 and 1/1205.2, and tests/test_pump_figures.py fails if the table and the rule disagree. `python3 benches/pump.py --codes SINK PUSH` prints the table for other steps. N = 8 with k above 0 is not a channel, and its codes follow the same rule. The results below list every code with its current and edge error at each corner.

## Results

These figures come from the transistor schematic in the pump bench on the present pump and filter (commit d443a25, with offset_en and the preset switches), run by `signoff sim signoff/annex_tile.toml pump --corner tt` at tt and by `python3 benches/pump.py --corner X` at ss and ff, one seed at a time, tt and ss side by side and ff after them, on a machine with a load average of 5 to 8. The bench holds the mode divider, the detector, the pump, the loop filter and the constant-gm bias, with kit inverters on every clock and control input. The offset figures come from DC sweeps of vctrl from 0.20 to 0.45 V in fractional mode. An edge error is the largest over that sweep, positive when the zero-accumulator edge is late. The offset codes of the table are these.

| Ratio | N | k | Code | Direction | Current tt / ss / ff (uA) | Edge error tt / ss / ff (ps) |
|---|---|---|---|---|---|---|
| 21 | 5 | 1 | 30 | drawn out | -5.824 / -4.638 / -7.694 | -0.93 / -0.87 / -0.60 |
| 22 | 5 | 2 | 19 | drawn out | -3.696 / -2.958 / -4.879 | -0.76 / 0.53 / -0.61 |
| 23 | 5 | 3 | 26 | pushed in | 1.747 / 1.392 / 2.307 | 0.66 / 0.67 / 0.64 |
| 25 | 6 | 1 | 25 | drawn out | -4.857 / -3.875 / -6.415 | -1.59 / -1.30 / -1.34 |
| 26 | 6 | 2 | 16 | drawn out | -3.116 / -2.507 / -4.111 | -0.89 / 0.54 / -0.81 |
| 27 | 6 | 3 | 22 | pushed in | 1.486 / 1.187 / 1.960 | 0.63 / 0.56 / 0.65 |
| 29 | 7 | 1 | 22 | drawn out | -4.277 / -3.420 / -5.648 | 1.72 / 2.28 / 1.70 |
| 30 | 7 | 2 | 14 | drawn out | -2.728 / -2.198 / -3.599 | 0.39 / 1.26 / 0.34 |
| 31 | 7 | 3 | 19 | pushed in | 1.288 / 1.031 / 1.698 | 0.71 / 0.59 / 0.74 |

The measured step ratios and the worst edge error of each corner are these.

| Figure | tt | ss | ff |
|---|---|---|---|
| Fractional current at 0.325 V (uA) (fractional_ua) | 81.5 | 64.9 | 107.7 |
| Sinking step over fractional current, full scale, mean over the window (sink_ratio) | 0.0023780 | 0.0023767 | 0.0023805 |
| Its spread over 0.20 to 0.45 V (%) (sink_ratio_spread_pct) | 0.89 | 1.02 | 0.68 |
| Pushing step over fractional current, full scale, mean over the window (push_ratio) | 0.00081891 | 0.00081565 | 0.00082034 |
| Its spread over 0.20 to 0.45 V (%) (push_ratio_spread_pct) | 0.17 | 0.09 | 0.16 |
| Sinking step of the table's codes (sink_code_ratio) | 0.0023835 | 0.0023984 | 0.0023842 |
| Pushing step of the table's codes (push_code_ratio) | 0.00082849 | 0.00083373 | 0.00082758 |
| Worst zero-accumulator edge error (ps) (offset_edge_error_ps) | 1.72 | 2.28 | 1.70 |

The static error is the skew of fb behind ref, at the mode divider's inputs, at which the net charge into the filter over an integer period is zero. The bench runs two integer periods with int_mode high and both divide-by-4 counters running, fb 8 ps early in the first and 8 ps late in the second, and draws a straight line through the two charges. Each charge is the integral of the pump current over a window around the compared edge, plus the pump's idle current over the rest of the period, the filter's leakage with preset low and the ring's input current. offset_en is driven with frac in every deck of the bench. In the static decks vtap floats on 2 fF of wiring, as the window monitor's buffer leaves it while it is off, and starts where the filter alone leaves it. The filter's leakage is the current that the filter draws from its two capacitor nodes, held at 0.325 V with vtap floating, 20 ps into a transient of the filter alone with the same netlist, seed and node shunt as the static deck (preset_leak_na for the nominal run), plus the mean current into the filter through an ammeter on vtap over the static run. The node shunts of the seed runs (10 Gohm) add about 0.45 nA to it at ss, and they draw the same current from the filter in the static deck. The nominal run holds whole 8 ns periods, for the ripple, and its windows run from 0.4 ns before to 1.6 ns after the compared edge. In the seed runs the windows run from 0.1 ns before to 0.6 ns after it, and the three uncompared reference edges of each period follow 0.1 ns after the window, 0.5 ns apart, so the compared edges are 2.2 ns apart and a seed's run is 3.8 ns long. vctrl starts at 0.325 V on both filter capacitors. The offset code is 0, which leaks no more than any other code in integer mode. Mismatch is delvtrand on every transistor of the mode divider, the detector, the pump and the filter, drawn with σ = 30 mV / sqrt(nfin · L / 20 nm) for seeds 1 to 30. The kit inverters and the bias carry none.

The same deck in fractional mode (int_mode low, the counters held by start_n, offset code 0) compares two successive reference edges, fb 8 ps early and then 8 ps late. The skew at which the net charge is zero is the shift that equal up and down pulses alone give the fractional pattern, and so the zero-accumulator edge (pair_edge_error_ps, positive late). The worst code's edge error with that shift added is offset_pair_edge_error_ps.

The reference spur comes from the nominal run. The two vctrl waveforms, each one integer period from 0.4 ns before its compared edge, are weighted so that their net charges cancel, which gives the ripple at lock. Its component at 125 MHz is V1, and the spur is 20 log10(Kvco V1 / (2 f_ref)) with f_ref = 125 MHz, the sideband of a narrow-band frequency modulation. Kvco is the slope of the loaded ring's tuning curve at the lock point of the 4.0 GHz channel, the highest gain on the range, from a short run of ring_vco over five vctrl steps in the first band found to reach it, with 2.4 ns plateaus from band 12.

| Figure | tt | ss | ff |
|---|---|---|---|
| Static error without mismatch (ps) (static_error_nominal_ps) | 0.006 | 0.020 | -0.389 |
| Integer-mode Icp from the charge slope (uA) (icp_int_ua) | 20.78 | 16.56 | 27.14 |
| Filter leakage with preset low, nominal run (nA) (preset_leak_na) | -0.093 | -0.109 | -0.123 |
| Share of leakage (ps) (leakage_error_ps) | 0.037 | 0.051 | 0.033 |
| Mean over 30 seeds (ps) (static_error_mean_ps) | -0.11 | 0.38 | -0.51 |
| Sigma over 30 seeds (ps) (static_error_sigma_ps) | 2.61 | 3.54 | 2.21 |
| Worst of 30 seeds (ps), limit 15 (static_error_ps) | 5.13 | 6.11 | 4.60 |
| Mean plus 3 sigma (ps), stretch 15 (static_error_3sigma_ps) | 7.95 | 10.99 | 7.14 |
| Edge shift of equal pulse pairs, fractional mode (ps) (pair_edge_error_ps) | 1.84 | 1.43 | 1.48 |
| Fractional Icp from the charge slope (uA) (icp_frac_ua) | 71.26 | 59.45 | 94.55 |
| Worst code's edge error with the pair's shift (ps) (offset_pair_edge_error_ps) | 3.55 | 3.71 | 3.18 |
| Band of the 4.0 GHz channel (spur_band) | 12 | 14 | 8 |
| Its lock point (V) (spur_vctrl_v) | 0.239 | 0.337 | 0.239 |
| Kvco there (GHz/V) (kvco_ghz_per_v) | 2.68 | 2.44 | 2.61 |
| Ring input current (nA) (ring_input_na) | 0.0094 | 0.0033 | 0.0070 |
| Ripple at 125 MHz (uV) (ripple_uv) | 6.38 | 6.51 | 7.83 |
| Reference spur (dBc), stretch -35 (spur_dbc) | -83.3 | -83.9 | -81.8 |
| CPU minutes of the bench (cpu_minutes) | 7.1 | 6.8 | 9.1 |
| Wall minutes of the bench | 7.3 | 7.0 | 9.2 |

The recovery runs hold vctrl at 0.20, 0.325 and 0.45 V with up and dn both on, so that the dump node carries no net current, and drive frac through a kit inverter, high from 2 ns and low again 12 ns later. The up and down currents are the channel currents of the two output switches. A recovery is the time from frac's crossing of half supply until a current stays within 1 % of its mean over the last nanosecond before the next edge. The 0.1 ns before that edge is left out, because the next edge already couples in there. The figure is the latest over both currents and the three points.

| Figure | tt | ss | ff |
|---|---|---|---|
| After frac rises (ns) (recovery_rise_ns) | 0.38 | 0.44 | 0.35 |
| After frac falls (ns) (recovery_fall_ns) | 0.68 | 0.68 | 0.76 |
| The later of the two (ns), limit 1 (recovery_ns) | 0.68 | 0.68 | 0.76 |
| Fractional over integer current, least and most over the three points (mode_ratio_min, mode_ratio_max) | 3.953 and 3.967 | 3.843 and 3.946 | 3.972 and 3.974 |

The static error budget allows 0.6 ps for the pump's systematic error, 1 ps for the paths, 4 ps for leakage at 105 C and 2.3 times a random sigma of 2.8 ps (the pump 2.4, the paths 1 and the detector 1 ps, summed as squares), against the specification's 15 ps. The nominal runs carry the systematic errors of the pump, the paths and the detector together.

| Item | Budget (ps) | tt | ss | ff |
|---|---|---|---|---|
| Systematic, nominal run | 1.6 | 0.006 | 0.020 | -0.389 |
| Leakage | 4 | 0.037 | 0.051 | 0.033 |
| Sigma over 30 seeds | 2.8 | 2.61 | 3.54 | 2.21 |
| Worst of 30 seeds | 15 | 5.13 | 6.11 | 4.60 |

Split runs at tt on the pump before the amplifier and leakage changes of the design notes below, with mismatch in one block and seeds 1 to 10 (`python3 benches/pump.py --corner tt --mismatch CELL --seeds 10`), gave each block's share of the random part. They were not run again.

| Block with mismatch | Budget sigma (ps) | Sigma (ps) | Worst of 10 (ps) |
|---|---|---|---|
| charge_pump | 2.4 | 1.46 | 3.21 |
| pfd | 1 | 0.72 | 1.45 |
| mode_divider | 1 | 0.51 | 1.02 |

The three shares sum in squares to 1.71 ps, less than the 2.42 ps of the whole run of that pump. Ten seeds give a sigma to within about 25 %, and the filter's switches carry mismatch only in the whole run.

Some decks find no operating point. The nominal and fractional pair decks start at a shunt of 1 Tohm on every node and the seeds at 10 Gohm, and a deck that fails tries the next setting in turn (100 Gohm, 10 Gohm, then reltol 1e-3 with 1 Tohm and with 10 Gohm). The design notes below give what each costs in accuracy. In the runs above the nominal and pair decks converged with the first setting at every corner. One seed at tt and 9 seeds at ff needed reltol 1e-3, and every seed at ss converged at 10 Gohm.

The static currents below come from the pump's own bench deck (`python3 benches/ngrun.py benches/charge_pump_tb.sp X`), with an ideal reference current that follows the bias formula, and the pulse charges from its pulse deck (`python3 benches/ngrun.py benches/charge_pump_pulse_tb.sp X`), where kit inverters drive the switches with 50 ps pulses, both on the present pump. With the detector's own edges the fractional pair leaves the edge late (pair_edge_error_ps above), while the pulse deck's charge has the other sign, so the pulse deck cannot stand in for the pump bench there. Both decks were run again at d443a25, with offset_en on its own driver in the last cases of the static deck and on frac everywhere else. The pulse deck then gave the same charges as the pump before offset_en to 0.0001 fC, and its earlier figures in this table came from an older pump.

| Figure | tt | ss | ff |
|---|---|---|---|
| Up current, integer mode, 0.325 V (uA) (iup_int_0325_ua) | 20.47 | 16.26 | 27.01 |
| Up current, integer mode, 0.14 V (uA) (iup_int_014_ua) | 20.56 | 16.44 | 27.09 |
| Up current, integer mode, 0.52 V (uA) (iup_int_052_ua) | 19.51 | 14.23 | 26.24 |
| Up current, fractional mode, 0.325 V (uA) (iup_frac_0325_ua) | 81.20 | 64.02 | 107.31 |
| Largest up and down difference, integer mode, 0.14 to 0.52 V (%) (mismatch_int_pct) | 0.060 | 0.257 | 0.029 |
| Largest up and down difference, fractional mode, 0.14 to 0.52 V (%) (mismatch_frac_pct) | 0.101 | 0.220 | 0.030 |
| Code 29 drawn out, 0.325 V (uA) (ioff_out29_ua) | 5.607 | 4.427 | 7.414 |
| Code 29 pushed in, 0.325 V (uA) (ioff_in29_ua) | 1.933 | 1.523 | 2.558 |
| Current into vctrl at rest, integer mode, code 0 (uA) (ioff_int0_ua) | 4.4e-06 | 7.2e-06 | -1.1e-06 |
| The same with sinking code 30 at 0.14, 0.325 and 0.52 V (nA) (ileak_int_sink30_014_na, ileak_int_sink30_na, ileak_int_sink30_052_na) | 0.013, 0.0045, -0.059 | -0.0034, 0.0071, -0.026 | 0.014, -0.001, -0.085 |
| Code 29 drawn out, integer mode with offset_en high, 0.325 V (uA) (ioff_hold_out29_ua) | 5.634 | 4.469 | 7.439 |
| Code 29 pushed in, integer mode with offset_en high, 0.325 V (uA) (ioff_hold_in29_ua) | 1.933 | 1.523 | 2.558 |
| Current into vctrl at rest, fractional mode with offset_en low, sinking code 30, at 0.14, 0.325 and 0.52 V (nA) (ileak_frac_off30_014_na, ileak_frac_off30_na, ileak_frac_off30_052_na) | -0.020, 0.0043, -0.059 | -0.63, 0.0047, 0.071 | 0.0004, -0.001, -0.085 |
| Net charge of an equal 50 ps up and down pair, integer mode (fC) (qnet_int_fc) | -0.0076 | -0.0250 | 0.0046 |
| The same in fractional mode (fC) (qnet_frac_fc) | 0.1511 | 0.2170 | 0.1466 |
| Supply current at rest, integer mode (uA) (supply_int_ua) | 221.9 | 175.3 | 293.6 |
| Supply current at rest, fractional mode (uA) (supply_frac_ua) | 221.8 | 175.2 | 293.4 |

## Design notes

The first bias path used a single long device to mirror the reference stack into the PMOS diode. Its drain sits 0.15 V above the stack, and Icp came out 23 % high at ss. The mirror is now a stack like the reference. Its netlist comment said that the ratios give 1.92 I_ref, but they give 2.016 I_ref (12/50 of I_ref into a 5-fin diode copied by 42 fins, now 48/50 into 20 fins), and the pump's static deck measures 2.05 I_ref at 0.325 V and tt.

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

### Offset codes with passives at 0.8

At ss devices and 105 C with resistors and capacitors at 0.8 times nominal, the pushing codes missed the offset row with 3.93 ps (ratio 31), the first recorded attempt above. The partial codes, not full scale, set this. At that crossing the current of code 20 over 20 was 3.6 % above full scale over 31 at 0.20 V and 10.0 % above it at 0.45 V (code 23 over 23: 2.8 to 7.5 %), while full scale itself followed the fractional current within 0.23 %.

In the second attempt the push select switch became an 8-fin lvt NMOS on offset5's inverse, which has its source near ground and so far more gate drive than the PMOS. `python3 benches/pump.py --offsets-only --corner ss --rscale 0.8 --cscale 0.8` gave 3.96 ps (1.66, 2.48 and 1.55 ps at tt, ss and ff, 2.21 ps at 0 C), so the switch was not what starved the partial codes. It was not kept.

In the third attempt the push mirror ran at half the density (24:8 fins in place of 12:4), to give its output more headroom near 0.45 V. The push step grew by 1.7 to 5 %, and with the table's codes the worst edge error was 5.85 ps at the crossing (1.90, 3.77 and 1.61 ps at tt, ss and ff). Codes refitted to that mirror would still leave about 4.0 ps at the crossing, estimated from each code's measured step. It was not kept.

The fourth attempt changed the code rule. A code's step is now taken from the table's own codes (sink_code_ratio, push_code_ratio) in place of full scale, which moves the pushing codes for ratios 23, 27 and 31 (and 35) from 27, 23, 20 and 18 to 26, 22, 19 and 17. Together with the switch sizes of the next section, the same command gives 2.08 ps at the crossing, 2.20 ps at 0.665 V and 0 C, and 1.64, 2.07 and 1.56 ps at tt, ss and ff, so the row is met. The sinking codes are unchanged. The logic bench (`python3 tb/run.py`), with its pushing step moved to 1/1205.2, gave 0 failures and the same 2 drift misses as before.

The rule with the 8-fin select switch gave 26 for ratio 23 where the table held 27. On the present pump code 26 leaves 0.68, 0.29 and 0.67 ps at tt, ss and ff, and code 27, one pushing step (1.65 ps) earlier, would leave about -0.97, -1.38 and -0.98 ps. Both meet the row, and 26 is the nearer, so the rule and the table now both give 26. With the fractional pair's shift added, 27 would be the nearer, and a rule that took the shift in would pick it. That rule would also pick 21 for ratio 29, which leaves about -3.2 ps at tt by itself, so it was not adopted.

### Fractional pulse pair, second attempt

The pair's shift behaves as a fixed charge A per pulse pair plus a fixed time B, shift = A / Icp + B. Through the integer and fractional runs of the static deck at tt the old switches give A = -68 aC and B = 3.4 ps. In integer mode the two cancel, and in fractional mode a quarter of the charge term is left against the whole time term. The switch widths were swept at tt with the static deck in both modes (the bench's run_static, without the ring's input current). The replica switches follow the main switches.

| Up switch | Up dump | Down switch | Down dump | Fractional shift (ps) | Integer error (ps) |
|---|---|---|---|---|---|
| 25 | 25 | 25 | 25 | 2.53 | 0.06 |
| 40 | 40 | 40 | 40 | 1.77 | -2.18 |
| 35 | 25 | 25 | 25 | 2.30 | 2.20 |
| 35 | 25 | 18 | 25 | 1.79 | 3.73 |
| 35 | 25 | 25 | 45 | 1.57 | 5.58 |
| 35 | 55 | 25 | 50 | 0.84 | -2.55 |
| 35 | 46 | 25 | 48 | 1.22 | -0.14 |

The last sizes were kept (fins, all at 20 nm). The same runs give 1.48 and -0.54 ps at ss and 0.81 and -0.21 ps at ff. The whole bench gives a pair shift of 1.21, 1.48 and 0.79 ps at tt, ss and ff, and with it the worst code's edge is 2.78, 3.55 and 2.35 ps late, against 2.5 ps. Ratio 29 sets that worst figure, because its sinking code by itself leaves 1.56 to 2.08 ps. A sinking step is 4.75 ps of edge, so no code can take the rest. The shift would have to stay under about 0.4 ps at ss, or the sinking DAC would need a finer step, which needs a sixth magnitude line from the logic. This is the second recorded attempt on the pair shift. The third was not made.

### Systematic match with passives at 0.8

At ss devices, 105 C and passives 0.8, `python3 benches/ngrun.py benches/charge_pump_tb.sp ss --rscale 0.8 --cscale 0.8` on the pump with the 120 nm amplifier pair gave up and down currents 0.83 % apart in integer mode and 1.28 % in fractional mode, worst at 0.14 V, against the 1 % budget. The switch sizes above changed this to 0.84 and 1.32 %. The amplifier's tail now has 8 fins in place of 4, and the same deck then gives 0.64 and 0.57 % at the crossing, 0.42 and 0.33 % at ss, 0.078 and 0.083 % at tt and 0.029 and 0.025 % at ff. Why the doubled tail current helps that much was not traced. The supply current at rest rises by 3.6 uA at tt. This is the second recorded attempt on the systematic match, and it meets the budget at every corner and at the crossing.

### Static error with passives at 0.8

On the pump with the 120 nm amplifier pair and the old switches, `python3 benches/pump.py --corner ss --rscale 0.8 --cscale 0.8` gave a nominal static error of 1.58 ps, inside the 1.6 ps systematic budget, and over 30 seeds a mean of 2.41 ps, a sigma of 2.38 ps and a worst seed of 6.63 ps (mean plus 3 sigma 9.53 ps), against the specification's 15 ps. On the present pump the same command with the first two seeds (`--seeds 2`) gives a nominal static error of 0.48 ps, seeds 1 and 2 at 3.60 and 1.48 ps (5.12 and 2.29 ps before), a pair shift of 2.48 ps (4.64 ps before) and a worst code edge of 2.08 ps. The 30 seeds were not run again at the crossing.

### Bench time, third attempt

The seeds were started from the nominal deck's operating point. A short transient of the nominal deck wrote every node to a rawfile, and each seed deck carried those voltages as .nodeset. At tt seed 1 took 25.9 CPU s against 30.6 s without, and seed 2 34.7 s against 32.6 s. At ff seed 3 still failed its first two settings and took 69.6 CPU s against 62.9 s. The static errors moved by 0.009 to 0.015 ps. The failed operating points of the ff seeds are not a poor starting point, and the nodesets were not kept. The machine was running about 16 jobs on 8 cores through these runs, so the CPU times are high against the earlier ones.

### Bench time, fourth attempt

The seed decks were run with the KLU solver in place of the default sparse one, which is about three times faster on the monitor bench's decks. On the present pump at tt seed 1 took 31.6 CPU s against 30.4 s and seed 2 29.7 s against 33.4 s, and the static errors moved by 0.013 and 0.004 ps. At ff seed 3 took 54.8 CPU s against 69.9 s, but its static error moved from 2.46 to 2.62 ps, because the two solvers failed different settings first. The gain at tt is nil and the ff result depends on the solver, so KLU was not kept.

### Mode change

The first pump switched its 3x segments at their gates. In integer mode the segment gates (504 and 1260 fins with the replica) sat at the rails, and when frac rose they were tied onto bias_p and bias_n, which jumped by 0.13 and -0.10 V. A first form of the recovery runs on that pump, with up alone on and 25 ns between the edges at ss and 0.325 V, gave an up current of 6.7 uA 0.1 ns after frac rose, 51 uA after 8 ns and 64.1 uA after 24 ns, still creeping toward its final value. Every request therefore started acquisition at a fraction of its loop gain. This was the first recorded attempt on the mode change.

In the second attempt the segments always conducted, and frac moved each one between the steered drain and the dump node through transmission gates of 8 lvt fins. The segment drains then sat about 70 mV lower in integer mode than in fractional mode, and that step coupled through the gate-drain capacitance of the 126-fin devices onto bias_p. bias_p moved by 5 mV and came back with the time constant of its 2.4 uA diode, about 5 ns, so the currents took 5.5 ns to settle after frac rose and 8.9 ns after it fell at ss. These runs held up alone and then dn alone on, and the current of the other side then pulled the dump node 0.3 V away from vctrl. The recovery runs now hold both switches on, which keeps the dump node at vctrl, and take each current from its output switch.

In the third attempt a park switch at the output switch's current density went in series with each parked segment, and the gates grew to 16 fins. The segment drains then moved by under 5 mV. With the bias diode at four times its current and 1 pF on bias_p, the recovery was 0.33, 0.65 and 0.16 ns at tt, ss and ff. The pump bench then gave an offset edge error of 3.18 ps at ss (ratio 29 at 0.20 V), because the 16-fin lvt gates dropped about 35 mV at ss and took headroom from the down segments that the sinking cells do not lose. The sinking step over the fractional current spread 1.63 % over the window, against 0.88 % on the first pump. The gates are now slvt, 32 fins on the up side and 64 on the down side, which gives 2.28 ps and 1.02 % at ss.

The same change moved the static error without mismatch from 0.00 to -1.52 ps at tt (the bench's seed deck, no mismatch), because the parked segments' drains no longer loaded the steered drains in integer mode. A device query gave 1.4 fF for the 126-fin up segment and 3.6 fF for the 315-fin down segment at the drain. Capacitors of 0.5 and 2.0 fF on the up and down steered drains, with the present gates, bring it to 0.08 ps. The larger gates slow the down current's recovery after frac falls, from 0.33 to about 0.8 ns at tt, because they inject more charge into the steered drain. An amplifier tail of 16 fins in place of 8 moved the ss figure from 0.80 to 0.76 ns with the present gates, so the tail was kept. Single switches in place of the gates (PMOS on the up side, NMOS on the down side), which halve their load, gave a fractional charge slope of 77.2 uA and a pair shift of 1.28 ps at tt, and 2.27 ps of offset edge error at ss. The down current then took 1.21 ns to recover at ss after frac fell, dipping 8 % for about a nanosecond at every point of the window, most likely because no PMOS cancels the NMOS switches' channel charge, so the complementary gates were kept.

### Bias start-up with 1 pF on bias_p

The third attempt put 1 pF on bias_p. In the closed loop, whose bias leaves its operating point in the off state and starts through its start-up circuit, bias_n then reached its final value only about 60 ns after the deck's start at tt (0.136 V of 0.219 V at 35 ns), so the loop's first fractional comparisons ran at part current. The loop bench's model agreement, whose model takes the settled currents, rose from 3.2 to 33 % at tt, and the gate bench's vctrl move fell to 92 and 26 mV at tt and ss. With 0.1 pF the loop bench gave 6.3 % and the gate bench 312 mV at tt. A recovery run with 0.1 pF gave 0.68, 0.67 and 0.77 ns at tt, ss and ff against 0.80, 0.80 and 0.85 ns with 1 pF, so the capacitor held nothing at the mode change, and it is now 0.1 pF.

### Current ratio of the two modes

On the old pump the fractional current was 3.89 times the integer current at tt (81.6 uA in the offset sweep against 20.98 uA from the integer charge slope), not the 4 that the fins give, because the switches drop more at four times the current. In fractional mode the filter's resistor falls to a quarter and the reference runs four times faster, so with a ratio of 4 the crossover, the zero and the pole all move up by four and both modes keep one phase margin. At 3.89 the fractional crossover sits 2.8 % lower against its zero and pole, near the top of the phase curve, where that costs about 0.01 degree for a 63-degree loop. The margin entry gave 59.74 and 59.63 degrees at tt (fractional and integer) on that pump. The present pump's ratio is 3.95 to 3.97 at tt over the window (3.97 at ff, 3.84 to 3.94 at ss), and `signoff sim signoff/annex_tile.toml margin --corner tt` gives 59.77 and 59.68 degrees, with 20.55 and 81.51 uA from the characteriser's DC sweeps. Note that the fractional charge slope of the pair run (icp_frac_ua) is 12 % below the DC current at tt on the present pump, where it was within 1 % on the old one, and the margin entry does not see it. The pair deck alone at tt gave 80.25 uA with the segments wired straight to the steered drains and no gates, 74.67 uA with 32-fin down gates and 71.34 uA with the present 64-fin ones, so the gates' capacitance on the segment drains sets it. The loop's fractional gain for small phase errors is lower by that much.

### Bench time, fifth attempt

The seed runs were cut from 7.6 to 3.8 ns. The charge windows run from 0.1 ns before to 0.6 ns after the compared edge, where the pump's current had settled to within about 2 nA of its idle value, and the uncompared edges that clock the counters follow 0.5 ns apart. On seeds 1 to 3 at tt, on the pump of the third attempt above, this moved the static errors by 0.006, 0.115 and -0.015 ps against the 7.6 ns runs at the same operating-point setting (-0.621, -1.452 and -3.188 ps before), and took 12 to 13 CPU s a seed against 23 to 25 s, on a machine with a load average of about 10. The seeds also start at 10 Gohm on every node, because a failed operating point costs about 20 CPU s and most seeds at ff failed 1 Tohm and 100 Gohm. On seed 1 at tt, 10 Gohm in place of 1 Tohm moved the static error from -0.497 to -0.621 ps, and on seed 3 from -3.205 to -3.188 ps. The whole bench then took 11.0, 10.8 and 12.2 CPU minutes at tt, ss and ff (11.7, 11.5 and 13.1 minutes of wall time), with the 30 seeds at 513, 475 and 557 CPU s, the nominal run at 70 to 86 s, the ring gain at 20 to 56 s and the recovery runs at 28 to 30 s. The load average stayed between 8 and 11 on 8 cores. A DC measure of each seed would lose the detector's own pulse widths, and reusing the nominal operating point as a nodeset did not help (third attempt), so neither was tried again in that form. A nodeset of every node from the seed deck without mismatch, run for 2 ps, cut a converging operating point from 1.8 to 0.1 CPU s, but seed 1 at tt then failed at 10 Gohm, where it had converged without it, and seeds 2 and 3 at ff still failed every setting at reltol 1e-4, so it was not kept either. Leaving fb's uncompared edges without the skew, so that they coincide with ref's, saved about 6 % of a seed's time and moved seed 2 at tt by 0.087 ps, so it was not kept. This is the fifth recorded attempt on the bench's time.

### Static decks with vtap floating

Between presets the window monitor's buffer is off, so the static decks leave vtap floating on its wiring. The first form measured the filter's leakage with a second filter in the transient deck, its capacitor nodes held at the lock point. With it the nominal deck at ff found no operating point at 1 Tohm or 100 Gohm on every node, where it had converged at the first setting before, and the trouble was reported at the bias block's enable node. Without the second filter the nominal deck converged again, but the fractional deck at ff still failed every setting at reltol 1e-4, with the old filter as well, and converged once vtap was tied to a source. vtap now starts at the level where the filter alone leaves it and floats from there, and the filter's leakage comes from a run of the filter alone. Its operating point gave -0.67 mA out of vctrl for seed 6 at ss with 10 Gohm on every node, while the node voltages were right and the first steps of a transient gave -0.21 nA, so the leakage is read 20 ps into a transient, and a current above 1 uA stops the bench.

## Limits

Equal up and down pulses in fractional mode put the zero-accumulator edge 1.84, 1.43 and 1.48 ps late at tt, ss and ff, on top of the codes' own edge errors. The worst channel, ratio 29, then sits 3.55, 3.71 and 3.18 ps late at tt, ss and ff, against the 2.5 ps that the switch's budget leaves for the pattern residue and the last pulse. The sinking step is 4.75 ps of edge, so the codes cannot take the shift without breaking the offset row for the codes alone. Either the shift must fall under about 0.4 ps at ss, or the sinking DAC needs a finer step. Six magnitude bits would halve the step, at the cost of a seventh offset line from the logic, a 32-fin slice in the pump and a wider case table.

The pushing DAC's partial codes carry 2 to 10 % more than their share of full scale, most near 0.45 V and at high current, because the push mirror then runs at a lower current density than at full scale. The code rule takes its step from the table's own codes, which keeps every code within the offset row at tt, ss and ff and at both crossings that were run (2.14 ps at 0.665 V and 0 C and 2.45 ps with passives at 0.8, both at ss). On the pump with offset_en, `signoff sim signoff/annex_tile.toml offsets --corner ss --at temp=0` gave 2.14 ps again at 0.665 V and 0 C, and 2.19 ps for the low-passives point, which that option also moves to 0 C. Switching each pushing cell at the mirror's output would keep one density, but a step at the up source's density would be a small fraction of one fin, so it was not tried.

At ss the sigma of the static error over 30 seeds is 3.54 ps, over the 2.8 ps of its budget (3.66 ps before the preset switches and offset_en were added and 2.72 ps before the segments were parked, each on other draws, since added devices shift every later draw). The worst seed, 6.11 ps, and the mean plus 3 sigma, 10.99 ps, are inside the specification's 15 ps. Split runs at ss with mismatch in the pump alone and seeds 1 to 10 (`python3 benches/pump.py --corner ss --mismatch charge_pump --seeds 10`) gave a sigma of 1.98 ps on the present pump and 1.48 ps on the pump before the segments were parked, run through the same bench. A DC sample of the pump alone at tt gave a dump node offset of the same size as before (about 2.3 mV sigma over 10 seeds against 3.3 mV). Every pulse moves the steered drains by that offset, and the 64-fin down gates and the 2 fF capacitor about double the load there, so they are the likely cause. It was not traced further.

The bench took 7.1, 6.8 and 9.1 CPU minutes at tt, ss and ff with the present pump and filter (7.3, 7.0 and 9.2 minutes of wall time) on a machine with a load average of 5 to 8, within the 10 minutes aimed at. The 30 seeds take most of it, 10 to 14 CPU s each with the filter's leakage run. Under the load of a whole sign-off run the pump bench took up to 10.6 minutes at tt before, so only a clean-clone CI run can show whether the aim holds there.

The wider switches raise the ripple at 125 MHz from about 1.8 to 6 to 8 uV, and the reference spur from -94.1 to -83.3 dBc at tt (present pump), still far under the stretch row. The push mirror's series switch was sized to drop like the 25-fin up switch. With the 35-fin up switch the pushing step of full scale now spreads 1.26 % over the window at ss (0.12 % before), which the code rule does not use, and the pushing codes stay within 0.8 ps at every corner.

The down current sets the recovery after frac falls, 0.68, 0.68 and 0.76 ns at tt, ss and ff against 1 ns, because the matching amplifier must move bias_n by a few millivolts and the down gates inject charge into the steered drain. The same gates load the segment drains, so short fractional pulses carry 12 % less charge for each picosecond of phase error than the DC current gives at tt (71.3 against 81.5 uA). The mode change has not been run in the transistor loop with this pump, and the model does not take the recovery in.

The parked segments draw their current in integer mode too, so the pump's supply current at rest is the same in both modes, 221.9 uA at tt with the reference and drivers, where integer mode drew 92.8 uA before.

The matching amplifier and the dump buffer slew at 25 to 40 mV/ns. This was seen in a 0.38 V step of vctrl run outside the benches, which took over 10 ns to recover at ss. Ramps of the loop and single fractional kicks are far smaller. The longer amplifier pair was not checked for slewing.

Start-up from zero supply and noise were not simulated.
