# Logic flow design notes

The control logic, annex_tile_ctrl, is placed and routed by the stock OpenROAD flow on the asap7 platform. flow/config.mk is the flow's design configuration, flow/constraint.sdc its constraints and flow/post_cts.tcl the one step that replaces a stock step. `python3 flow/run.py` runs the flow from the RTL stage by stage, then times the routed database with OpenSTA at the slow and at the fast corner, each in its own session, with every delay derated by 1.05 (late) and 0.95 (early). A netlist that misses a clock badly stops the flow after synthesis, as described under the early stop below. The flow's work folders go under ANNEX_RUN, or under signoff's run folder, or under build/flow. `make flow` runs it into build/flow, and `make layout-plot` draws doc/plots/annex_tile_ctrl_layout.png from the final database.

## Settings

| Setting | Value | Why |
|---|---|---|
| HDL reader | slang (SYNTH_HDL_FRONTEND) | Yosys's own reader stops at the RTL's size casts |
| Adder mapping | ABC (ADDER_MAP_FILE left empty) | the kit's adder cells come in one weak size |
| Threshold flavours | RVT and LVT (ASAP7_USE_VT), in synthesis and in the repair's VT swap | the slow corner misses 2000 ps on RVT alone |
| Synthesis corner | WC (slow) | |
| Repair corners | slow (WC lists) and fast (BC lists) | |
| Setup and hold margin | 20 ps each | the flow's estimate and the final extraction differ |
| Utilisation, aspect, margin | 35 %, 1, 2 µm | detailed routing did not converge at 45 % |
| Placement density | 0.45 | spreads the cells to the utilisation |
| Cell padding | one site on either side, in global and detailed placement | shortens pin access and detailed routing |
| Repair after the clock tree | post_cts.tcl, at most 500 passes an endpoint | the stock step allows 10000 |

## Clocks and crossings

| Clock | Period | Source |
|---|---|---|
| clk_ref | 2000 ps | the 500 MHz reference |
| clk_fb | 760 ps | band 15 at 0.45 V at ff, 6.546 GHz in the ring bench on the tripled ring, divided by 5 |

The two clocks are declared asynchronous. The controller's inputs and the register bus take 400 ps of clk_ref on either side, mc and lor 152 ps of clk_fb (a fifth of its period), and rst_n, vctrl_high and vctrl_low are false paths because each enters through two flops.

Every register that takes a value from the other clock domain is a synchroniser stage:

| From | To | Crossing |
|---|---|---|
| fb_gray (12-bit Gray count) | fb_gray_meta, fb_gray_seen | two flops on clk_ref |
| lor_fb | lor_meta, lor_seen | two flops on clk_ref |
| accumulator (2-bit binary) | acc_meta, acc_seen | two flops on the falling clk_ref edge |
| ref_gray (3-bit Gray count) | ref_gray_meta, ref_gray_seen | falling then rising clk_fb edge |
| pump_enable | watch_sync | two flops on clk_fb |
| load_toggle | load_sync | three flops on clk_fb, then load_k and load_acc are taken on the toggle |
| rst_n | ref_reset_sync, fb_reset_sync | asserted asynchronously, released through two flops |

Two of these need a word. The accumulator crosses in binary, so both bits can change together. The logic reads it only near lock, where the sample lands half a reference cycle from the divider edge, and the control logic notes describe why that holds. load_k and load_acc cross as a bus that the toggle qualifies. They change only on the edge that flips the toggle, so the feedback domain takes them at least two clk_fb edges after they settle, provided two loads are not closer than that.

A few outputs mix the domains without a register. pfd_en, gate_en and offset are gated by lor_fb on their way to the analog blocks. STATUS bit 8 (gate_en) is also read combinationally on reg_rdata, so that bit reaches the clk_ref register bus from lor_fb with no synchroniser, while STATUS bit 2 carries lor through lor_seen. The clock groups leave that path untimed, and a read on clk_ref can catch the bit as it changes.

## Early stop

After synthesis, run.py times the synthesised netlist (1_synth.odb) with OpenSTA at the slow corner, with the flow's SDC and the 5 % derate, ideal clocks and no wires (flow/sta_synth.tcl). Recovery and removal checks are left out there, because the reset tree is buffered only at placement. The routed timing checks them.

If any clock misses setup by more than a quarter of its period (500 ps for clk_ref, 190 ps for clk_fb), the flow stops. run.py then prints the netlist's worst setup slack as setup_slack_ps, with a line that names the clock and says why it stopped, and exits 0. It prints no violations and no hold_slack_ps, because nothing was routed, so signoff fails the setup row on its slack and the other two rows as missing figures. A netlist within a quarter period runs through the whole flow as before.

| Figure printed | Early stop | Whole flow |
|---|---|---|
| setup_slack_ps | synthesised netlist, slow corner | routed database, worse of slow and fast |
| hold_slack_ps | not printed | routed database, worse of slow and fast |
| violations | not printed | detailed router's last iteration and DRC report |

## Design failures

### Slow corner on RVT cells alone

The first run used the platform's default RVT cells only. After placement the slow corner (the kit's SS libraries, 0.63 V and 100 C) missed setup by 282 ps on clk_ref with ideal clocks and no derate. The worst path runs from the channel register to wait_count through 55 cells, 2243 ps, and 222 endpoints missed. The repair after the clock tree moved the worst slack only from -262 to -251 ps over 790 passes, about 2.5 minutes, and the run was stopped there. The flow now also loads the LVT libraries, so that synthesis and the repair can use the faster cells. The next run left 65 endpoints 21 ps short after the floorplan repair, and the repair after the clock tree ended at +22.9 ps against its 20 ps margin.

### Routing congestion at 45 % utilisation

At 45 % utilisation and a placement density of 0.60, detailed routing left 2010 violations after its first iteration, 230 after its second and 248 a third of the way through its third, and the bench run was stopped by its 60-minute limit there. The global placer packed the cells to 0.60 around their nets, well above the core's utilisation, so the pins crowded into part of the core. Two runs were then made side by side with NUM_CORES = 3 on a loaded machine, both with clk_fb at 840 ps. At 35 % and 0.45 the flow ended in 1941 s with 0 violations, and at 30 % and 0.38 in 1884 s with 0 violations. In both the first routing iteration left about 1200 to 1800 violations and the later ones cleared them, so detailed routing took 21 and 20 minutes. The flow now places at 35 % and 0.45, the smaller of the two cores.

### Setup slack after the drift handling

The whole sign-off run of e1594ae, with clk_fb at 760 ps and the RTL that carries the drift handling's step timing and the faster loss-of-reference watch, ended with 0 routing violations and hold slack of +42.1 and +19.8 ps, but setup slack of -109.0 ps at the slow corner (+217.6 ps at fast). The worst paths are clk_ref paths from the channel register to wait_count, about 2.06 ns with 134 ps of launch clock delay, through the drift-step decision of the lock state. The flow's repair could not shorten them enough, because their adders were built from the kit's adder cells, as described next. The logic now registers the drift trip, so that the table moves a cycle after it and wait_count no longer waits on the lookup (Control logic design notes, section Drift), and with that and the adders mapped by ABC the logic routes with +56.9 ps at the slow corner (see the results below). The flow itself took 2774 s at NUM_CORES = 2 in that run.

### Adder cells at the slow corner

The stock flow extracts full and half adders in synthesis and maps them to the kit's FAx1 and HAxp5 cells. Each comes in that one size, so no repair step can make it stronger, and HAxp5 is a weak cell that ABC itself is barred from (DONT_USE_CELLS holds *xp*). OpenSTA on the synthesised netlist at the slow corner (5 % derate, ideal clocks, no wires) gave -1023.7 ps of setup slack on clk_ref, on a 2990 ps path from channel to wait_count through a chain of these cells. The floorplan repair then spent 142 s (one core, lightly loaded) resizing 1082 cells and still left -384.4 ps, and every later repair started from there.

With ADDER_MAP_FILE left empty, ABC maps the arithmetic for speed with the rest of the logic. The synthesised netlist then has +398.2 ps on clk_ref and +42.5 ps on clk_fb at the slow corner, at 1001 µm² in place of 804 µm², the floorplan repair resizes three cells, and the repair after the clock tree ends at +23.4 ps against its 20 ps margin.

### Yosys's own reader

Yosys's built-in Verilog reader stops at line 76 of the RTL with a syntax error on the size cast `10'(band_code >> 2)`. Synthesis reads the RTL through slang instead (SYNTH_HDL_FRONTEND = slang).

### Repair time with an impossible clock

With the clk_ref period written as 2 in place of 2000 (the planted fault), 1022 endpoints fail setup by about 2 ns, and every repair step of the flow visits each of them in turn. The repair stops on counts, not on time: it visits each violating endpoint once (TNS_END_PERCENT is 100), gives up on an endpoint after a run of passes that make its slack worse, and stops early when the total negative slack stops improving. The stock repair after the clock tree allows 10000 passes an endpoint, and the configuration cannot change that, so it is skipped (SKIP_CTS_REPAIR_TIMING) and post_cts.tcl runs the same repair with at most 500. Even so the faulted copy took 75.6 minutes through the whole flow at NUM_CORES = 1.

The early stop ends such a run after synthesis. A faulted copy of f7c9b1a stopped there after 59 s at NUM_CORES = 1 and printed setup_slack_ps = -1306.9 (clk_ref, slow corner, synthesised netlist).

### Corner libraries that differ in arcs

With both corners in one session, OpenSTA warns (STA-1111) that the fast SIMPLE library has combinational arcs on the XOR, XNOR and half-adder cells that the slow one lacks. The flow's repair runs with both corners loaded and may see those cells with fewer arcs at one corner. The bench's own timing loads one corner a session, so its figures are not affected.

### Derate missing from the repair

The flow repairs against 20 ps of margin with no derate, while the bench times the result with a 5 % derate, which costs about 100 ps on a 2000 ps path at the slow corner. OpenSTA on the global-routed database of the bench run (5_1_grt.odb, timed by flow/sta.tcl with placement parasitic estimates in place of the SPEF, derate 1.05 and 0.95) gave -15.7 ps of setup slack at the slow corner, from channel[0] to drift_limit, where the flow's own repair had ended at +20.0 ps. flow/constraint.sdc now sets the same derate, so that every repair step sees it. OpenSTA's write_sdc keeps set_timing_derate, so the SDC that the flow passes from stage to stage carries it. The runs at 35 % utilisation below carry the derate in the SDC, and their setup slack at the slow corner was +68.2 ps.

### Run time

The flow bench took 46.6 minutes in the whole sign-off run of e1594ae at NUM_CORES = 2 (synthesis 44 s, floorplan 455 s, place 220 s, clock tree 500 s, routing 1483 s, finish 72 s, the rest OpenSTA), and its faulted copy 75.6 minutes. Two causes made most of it. The adder cells described above left the netlist 1 ns short, so the floorplan's setup repair, the timing-driven placement and the repair after the clock tree each worked through hundreds of failing endpoints (the floorplan repair alone took 142 s on one idle core). Routing took the rest, in pin access, which global routing runs once and the detailed router again, and in the four iterations of detailed routing.

With the adders mapped by ABC, the floorplan, place and clock tree stages take 53, 100 and 35 s. A site of padding on either side of each cell (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and CELL_PAD_IN_SITES_DETAIL_PLACEMENT) cut pin access from 64 to 17 s in global routing and from 78 to 17 s in the detailed router. Two runs made stage by stage with make, with and without the padding, at a machine load of 8 to 10 on 8 cores, took 14 and 18 minutes in detailed routing, so part of that gain may be the load. Both left about 2450 violations after the first iteration and 0 after the fourth, the largest share of them end-of-line keep-outs on M2. Detailed routing is still about 60 % of the flow's time.

Only global placement, pin access and detailed routing use more than one thread. At NUM_CORES = 2 the flow used 26 CPU minutes for 16.5 minutes of wall time, 20 of them in detailed routing. More threads would shorten the routing but not its CPU time, and a CI run shares its 8 cores among every bench, so the bench keeps the default of 2.

## Results

The figures below come from `python3 flow/run.py` at NUM_CORES = 2 on 41664df (work folder outside the project, machine load 7 to 9 on 8 cores), on the routed database. The earlier times are those of the whole sign-off run of e1594ae, whose RTL did not yet register the drift trip.

| Stage | Sign-off run of e1594ae | Run of 41664df |
|---|---|---|
| synth | 44 s | 51 s |
| floorplan | 455 s | 53 s |
| place | 220 s | 100 s |
| cts | 500 s | 35 s |
| route (global and detailed) | 1483 s | 690 s |
| finish | 72 s | 53 s |
| whole bench, OpenSTA included | 46.6 min | 16.7 min |

| Figure (5 % derate) | Slow | Fast |
|---|---|---|
| Setup slack | +56.9 ps | +222.7 ps |
| Hold slack | +54.7 ps | +23.8 ps |
| Routing violations | 0 | |

`signoff sim` of the flow bench on 63ec697, which changes no flow file, gave the same figures in 16.4 minutes and met all three rows. The synthesised netlist had +398.2 ps on clk_ref and +42.5 ps on clk_fb at the slow corner, so the flow ran through. A copy of 41664df with the planted fault stopped after synthesis in 55 s at NUM_CORES = 1 and printed setup_slack_ps = -1306.9, and `signoff sim` on that copy failed the setup row on it and the violation and hold rows as missing figures.
