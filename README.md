# annex-tile

annex-tile is a clock generator for one tile of a many-core accelerator, in the ASAP7 FinFET kit at 0.7 V ±5 % from 0 to 105 C. It makes 2.5 to 4.0 GHz in 125 MHz steps from a 500 MHz reference and drives the tile's 200 fF clock spine. It is a hybrid charge-pump PLL: it acquires a new frequency in fractional-N mode with a 20 MHz loop, then inserts a divide-by-4 in front of both detector inputs and holds lock in integer-N mode with a 5 MHz loop, so a frequency change settles fast and the locked clock stays clean. The method follows "Fast-Lock Hybrid PLL Combining Fractional-N and Integer-N Modes of Differing Bandwidths" (IEEE Journal of Solid-State Circuits, February 2008), sections III-A to III-D.

```
 ref 500 MHz ─►┌──────────────┐ pfd_ref ┌─────┐ up/dn ┌─────────────┐ vctrl ┌──────────┐ outp/outn ┌──────────────┐
               │ mode_divider │────────►│ pfd │──────►│ charge_pump │──────►│ ring_vco │──────────►│ spine_driver │─► spine
         ┌────►│ ÷4 pair, mux │────────►│     │       │ 1x/4x,offset│   │   │ 16 bands │           │ glitch-free  │   200 fF
         │     └──────▲───────┘ pfd_fb  └─────┘       └──────▲──────┘   │   └────┬─────┘           └──────▲───────┘
         │ div_out    │ int_mode, start_n                    │   loop_filter     │ outp                   │ gate_en
         │     ┌──────┴────────────────────────┐      constant_gm_bias   ┌───────▼──────┐                 │
         └─────┤ annex_tile_ctrl (SystemVerilog)│◄────────────────────────┤ tspc_divider │◄── nsel, mc     │
               │ accumulator, lock timer, codes ├────────────────────────►│ N or N+1     │                 │
               └───────────────────────────────┴──────────────────────────────────────────────────────────┘
```

In fractional mode a first-order accumulator adds k each divider cycle and its carry stretches the next cycle to N+1, so the average ratio is N + k/4 (5.00 to 8.00). The pump runs at 80 µA with a 5.4 kΩ zero resistor, and a small offset current, coded by the logic, places the divider edge at which the accumulator returns to zero on the reference edge. The lock timer counts reference cycles, then on the falling reference edge before the next zero-accumulator edge it raises int_mode and releases both divide-by-4 counters. Their first output edges are that pair of edges, and the pump drops to 20 µA with a 21.6 kΩ resistor on the same edge. The ratio is then 4N+k, 20 to 32.

## Results

This release is a first cut. Every analog block is a transistor-level schematic with estimated wire loads, and the closed loop locks on transistors at tt, ss and ff. Figures come from the named runs. "Schematic" means ngspice on the hand-written transistor netlists with BSIM-CMG devices and estimated wire loads; no layout or extraction exists yet, and no figure here comes from the model.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Lowest frequency of band 0, tt / ss / ff | 1.59 / 1.10 / 2.39 GHz | at most 2.5 GHz | ring bench | schematic |
| Highest frequency of band 15, tt / ss / ff | 5.69 / 4.66 / 6.56 GHz | at least 4.0 GHz | ring bench | schematic |
| Least overlap of adjacent bands, tt / ss / ff | 37.5 / 14.6 / 50.7 % | at least 10 % | ring bench | schematic |
| Phase error in the last 8 integer cycles, tt / ss / ff | 5.0 / 16.1 / 2.4 ps | at most 50 ps | loop run, channel 21 | schematic, co-simulated logic |
| Count error in the last 8 integer cycles, tt / ss / ff | 0 / 0 / 0 | 0 | loop run, channel 21 | schematic, co-simulated logic |
| Peak error after the switch less the pre-switch peak, tt / ss / ff | 11.5 / 8.3 / 16.4 ps (not met at tt and ff) | at most 10 ps | loop run, channel 21 | schematic, co-simulated logic |
| Shortest spine pulse through the switch, tt / ss / ff | 41.1 / 41.9 / 39.2 % (not met at ff) | at least 40 % | loop run, channel 21 | schematic, co-simulated logic |

The ring figures were made by `python3 benches/ring.py --corner X` and the loop figures by the loop run at tt (`python3 benches/pll.py loop --corner tt`, which `make` runs, and the same at ff; the ss figures are from the same bench under `signoff run`), with every block as transistors and the logic co-simulated in Icarus; its lock transient is doc/plots/lock_transient_tt.png. doc/datasheet.rst gives the rest of the block figures with their runs. Jitter, power, phase margin, settling, static phase error, duty cycle and the gate bench are not built yet and stand in signoff/pending with every other open item.

## Tools

The project needs these tools on PATH: ngspice 45 with OSDI and XSPICE (d_cosim), Icarus Verilog with its libvvp for ngspice, Verilator (for the digital stand-ins of the loop bench), Python 3 with NumPy, SciPy, Matplotlib and pytest, and `signoff`, the sign-off command of this machine. The ASAP7 kit must be under `$PDK_ROOT` (default /opt/pdk). `.ci/run` installs the Python packages and checks the rest.

`signoff run signoff/annex_tile.toml` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

## Use

| Command | What it does |
|---|---|
| `make` | the loop run at tt: figures in build/loop_tt.txt, plot in doc/plots/lock_transient_tt.png |
| `make check` | the known-answer tests, then `signoff run signoff/annex_tile.toml` |
| `make ring CORNER=ss` | the ring bench at one corner |
| `make swaps` | the loop run with the blocks moved from stand-ins to transistors one at a time |
| `signoff sim signoff/annex_tile.toml loop --corner tt` | one bench at one corner, as sign-off runs it |

A single deck runs at a corner with `python3 benches/ngrun.py benches/pfd_tb.sp ss`.

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a block, and pll_core.sp, the wiring that the loop deck includes |
| benches/ | block decks, the ring and loop benches, the ngspice runner, measurements, stand-ins and the co-simulation wrapper |
| rtl/ | annex_tile_ctrl, the control logic |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | known-answer tests of the measurements |
| doc/ | datasheet, design review, run times, design notes and plots |
