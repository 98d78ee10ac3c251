# annex-tile

annex-tile is a clock generator for one tile of a many-core accelerator, in the ASAP7 FinFET kit at 0.7 V ±5 % from 0 to 105 C. It makes 2.5 to 4.0 GHz in 125 MHz steps from a 500 MHz reference and drives the tile's 200 fF clock spine. It is a hybrid charge-pump PLL: it acquires a new frequency in fractional-N mode with a 20 MHz loop, then inserts a divide-by-4 in front of both detector inputs and holds lock in integer-N mode with a 5 MHz loop, so a frequency change settles fast and the locked clock stays clean. The method follows "Fast-Lock Hybrid PLL Combining Fractional-N and Integer-N Modes of Differing Bandwidths" (IEEE Journal of Solid-State Circuits, February 2008), sections III-A to III-D.

```
 ref 500 MHz ─►┌──────────────┐ pfd_ref ┌─────┐ up/dn ┌─────────────┐ vctrl ┌──────────┐ outp/outn ┌──────────────┐
               │ mode_divider │────────►│ pfd │──────►│ charge_pump │──────►│ ring_vco │──────────►│ spine_driver │─► spine
         ┌────►│ ÷4 pair, mux │────────►│     │       │ 1x/4x,offset│   │   │15 segment│           │ glitch-free  │   200 fF
         │     └──────▲───────┘ pfd_fb  └─────┘       └──────▲──────┘   │   └────┬─────┘           └──────▲───────┘
         │ div_out    │ int_mode, start_n                    │   loop_filter     │ outp                   │ gate_en
         │     ┌──────┴────────────────────────┐      constant_gm_bias   ┌───────▼──────┐                 │
         └─────┤ annex_tile_ctrl (SystemVerilog)│◄────────────────────────┤ tspc_divider │◄── nsel, mc     │
               │ search, timer, drift, regs     ├────────────────────────►│ N or N+1     │                 │
               └───────────────────────────────┴──────────────────────────────────────────────────────────┘
```

In fractional mode a first-order accumulator adds k each divider cycle and its carry stretches the next cycle to N+1, so the average ratio is N + k/4 (5.00 to 8.00). The pump runs at 80 µA with a 5.4 kΩ zero resistor, and a small offset current, coded by the logic, places the divider edge at which the accumulator returns to zero on the reference edge. The lock timer counts reference cycles, then on the falling reference edge before the next zero-accumulator edge it raises int_mode and releases both divide-by-4 counters. Their first output edges are that pair of edges, and the pump drops to 20 µA on the same edge. The zero resistor returns to 21.6 kΩ a few nanoseconds later, once the two filter capacitors have shared the charge of the last fractional pulse. The ratio is then 4N+k, 20 to 32. At start-up the logic searches a band for every channel by frequency count, and a channel request returns the loop to fractional mode with the spine gate open. In integer mode a window monitor compares vctrl with two taps about 100 mV either side of vpreset, on the ladder that also makes vpreset. When vctrl stays beyond a tap for 8 samples, the logic steps the band one segment toward the middle, presets the filter, acquires the channel again in fractional mode and moves every other entry of its band table by that entry's own amount, so the loop follows the supply and the die temperature after calibration.

## Results

Every analog block is a transistor-level schematic with estimated wire loads, and the logic is RTL. "Schematic" means ngspice on the hand-written transistor netlists with BSIM-CMG devices; "model" means the phase-domain model in model/ on parameters that the same bench measured from the schematic at that corner. No layout exists yet. The figures come from the whole sign-off run of `.ci/run` recorded in doc/run_time.rst, except where the Run column names another.

| Row of the specification | tt | ss | ff | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Lowest frequency of band 0 | 1.59 GHz | 1.09 GHz | 2.38 GHz | at most 2.5 GHz | ring bench | schematic |
| Highest frequency of band 15 | 5.05 GHz | 4.08 GHz | 5.93 GHz | at least 4.0 GHz | ring bench | schematic |
| Least overlap of adjacent bands | 62.1 % | 46.2 % | 72.0 % | at least 10 % | ring bench | schematic |
| Integrated jitter, 3.125 or 3.25 GHz, integer mode | 5.64 ps | 6.90 ps | 4.44 ps | at most 5 ps (stretch 4 ps); **not met at tt and ss** | model bench | model, estimate from simulated device noise |
| Power at 3.2 GHz, spine included | 0.77 mW | | | at most 12 mW, tt | power bench | schematic |
| Phase margin, fractional mode | 59.7° | 60.5° | 59.9° | at least 55° | margin bench | model |
| Phase margin, integer mode | 59.6° | 60.4° | 59.8° | at least 55° | margin bench | model |
| One-channel step to 100 ppm from the request | 325 ns | 745 ns | 357 ns | at most 300 ns; **not met** | model bench | model |
| Switch excess in the 8 integer cycles after the switch | 6.0 ps | 10.3 ps | 7.2 ps | at most 10 ps; **not met at ss** | loop bench, channel 21 | schematic, co-simulated logic |
| Static phase error, worst of 30 seeds | 5.4 ps | 6.3 ps | 4.5 ps | at most 15 ps (mean + 3σ: 8.0, 9.7, 6.7 ps) | pump bench | schematic |
| Reference spur, integer mode | -93.7 dBc | -95.7 dBc | -90.3 dBc | at most -35 dBc, stretch | pump bench | schematic |
| Spine duty error, worst of 30 seeds | 1.36 % | 1.45 % | 1.26 % | at most 4 % (mean + 3σ: 1.67, 2.24, 1.41 %) | spine bench | schematic |
| Shortest spine pulse through the mode switch | 48.3 % | 49.0 % | 46.7 % | at least 40 % | loop bench | schematic, co-simulated logic |
| Shortest spine pulse through gating and reference loss | 48.8 % | 48.3 % | 48.6 % | at least 40 % | gate bench | schematic, co-simulated logic |
| Phase error in the last 8 integer cycles | 5.1 ps | 16.4 ps | 1.6 ps | at most 50 ps | loop bench | schematic, co-simulated logic |
| Count error in the last 8 integer cycles | 0 | 0 | 0 | 0 | loop bench | schematic, co-simulated logic |
| Model against transistors, phase-step response | 4.0 % | 6.7 % | 4.5 % | at most 20 % | loop bench | model and schematic |
| Logic bench failures, unknown outputs after reset | 0, 0 | | | 0 | logic bench | RTL in a behavioural loop, Icarus |
| Routing violations, setup and hold slack | | | | 0, at least 0, at least 0 | flow, not built | |

The project's own rows, from the same run, are these. The worst zero-accumulator edge error of the offset codes is 1.65, 2.48 and 1.55 ps against 2.5 ps (pump bench), 2.21 ps with slow devices at 0 C and 3.93 ps, not met, with slow devices and passives at 0.8 (offsets bench, both at ss). The window monitor's worst threshold error over 30 seeds is 11.4, 12.0 and 10.8 mV against 15 mV (monitor bench). In the model with ring curves measured at the drifted points, every channel holds lock when the supply and temperature drift to either end after calibration, and the largest frequency excursion is 5.14, 7.44 and 3.77 % against 5 %, not met at tt and ss (drift bench). The logic bench's drift cases miss 2 checks (logic_drift, not met). With the reference stopped, vctrl moves 304, 323 and 304 mV against 40 mV and the spine stops 10.0, 10.1 and 9.9 ns after the last reference edge against 8 ns, both not met, and every logic event of the gate bench happened as expected (gate bench). doc/datasheet.rst gives every block's figures with their runs, the logic's registers and sequences, and the model. The datasheet also gives every figure at doubled ring and divider wire loads, since no analog block is drawn, and each block's shortest bench at the crossings of the specification's supply, temperature and process ranges. The rows that are not met, and the logic's OpenROAD flow, which is not built yet, stand in signoff/pending with their figures, so the verdict of `signoff run` is SIGNOFF OPEN.

## Tools

The project needs these tools on PATH: ngspice 45 with OSDI and XSPICE (d_cosim), Icarus Verilog with its libvvp for ngspice, Verilator (for the digital stand-ins of the loop bench), Python 3 with NumPy, SciPy, Matplotlib, pytest and cocotb, and `signoff`, the sign-off command of this machine. The ASAP7 kit must be under `$PDK_ROOT` (default /opt/pdk). `.ci/run` installs the Python packages and checks the rest.

`signoff run signoff/annex_tile.toml` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

## Use

| Command | What it does |
|---|---|
| `make` | the loop run at tt: figures in build/loop_tt.txt, plot in doc/plots/lock_transient_tt.png |
| `make check` | the known-answer tests, then `signoff run signoff/annex_tile.toml` |
| `make ring CORNER=ss` | the ring bench at one corner; `spine`, `pump`, `power`, `margin`, `model` and `drift` likewise |
| `make loop-k3` | the loop run at tt on channel 23 (k = 3, the offset current's other sign) |
| `make wireload -k` then `make wireload-table` | the benches at doubled ring and divider wire loads (ANNEX_WIRE_LOAD=2), and their table against the factor-1 figures |
| `make ring-tables` | the tt ring tables at three supply and temperature points that the logic bench's drift cases read |
| `make logic` | the logic bench and the reset test |
| `make compare` | hybrid settling against integer only and fractional only, and the TIMER sweep, on the model |
| `make swaps` | the loop run with the blocks moved from stand-ins to transistors one at a time |
| `signoff sim signoff/annex_tile.toml loop --corner tt` | one bench at one corner, as sign-off runs it |

A single deck runs at a corner with `python3 benches/ngrun.py benches/pfd_tb.sp ss`, and at another point with `--vdd`, `--temp`, `--rscale` and `--cscale`. Every bench reads the wire-load factor from ANNEX_WIRE_LOAD (1 unless set).

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a block, and pll_core.sp, the wiring that the loop deck includes |
| benches/ | block decks, the ring and loop benches, the ngspice runner, measurements, stand-ins and the co-simulation wrapper |
| rtl/ | annex_tile_ctrl, the control logic |
| tb/ | the logic bench (cocotb around a behavioural loop) and the reset test |
| model/ | the phase-domain model |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | known-answer tests of the measurements and the model, test cases and the planted faults |
| doc/ | datasheet, design review, run times, design notes and plots |
