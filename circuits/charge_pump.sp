* Charge pump

.subckt charge_pump up upb dn dnb frac offset_en offset5 offset4 offset3 offset2 offset1 offset0 icp_ref vctrl vdd vss
* reference diode
* 50 fins put I_ref at 0.2 uA a fin, the density of the pushing offset cells.
Nref1 icp_ref icp_ref ref_mid vss nmos_lvt l=40n nfin=50
Nref2 ref_mid icp_ref vss vss nmos_lvt l=40n nfin=50

* up source bias
* The ratios give 2.016 I_ref on paper, and the pump's static deck measures 2.05 I_ref at 0.325 V and tt.
* The 20-fin diode holds bias_p still when the segment drains move at a mode change. A larger capacitor
* slows the bias start-up and gains nothing at the mode change.
Nbias_mirror1 bias_p icp_ref bias_mirror_mid vss nmos_lvt l=40n nfin=48
Nbias_mirror2 bias_mirror_mid icp_ref vss vss nmos_lvt l=40n nfin=48
Nbias_diode1 bias_p bias_p bias_p_mid vdd pmos_lvt l=120n nfin=20
Nbias_diode2 bias_p_mid bias_p vdd vdd pmos_lvt l=120n nfin=20
Cbias_p bias_p vdd {0.1p*cscale}

* frac inverters
Nfrac_n frac_n frac vss vss nmos_lvt l=20n nfin=4
Nfrac_p frac_n frac vdd vdd pmos_lvt l=20n nfin=4
Nfrac_buf_n frac_buf frac_n vss vss nmos_lvt l=20n nfin=4
Nfrac_buf_p frac_buf frac_n vdd vdd pmos_lvt l=20n nfin=4

* up source, 20 uA base and 60 uA extra
* Channels of 120 nm hold the up and down mismatch near 4.5 % of Icp (sigma) and leave the headroom for 1 % systematic match at ss.
Nup1 up_drain bias_p up_mid vdd pmos_lvt l=120n nfin=42
Nup2 up_mid bias_p vdd vdd pmos_lvt l=120n nfin=42
Nup_extra1 up_extra bias_p up_mid_extra vdd pmos_lvt l=120n nfin=126
Nup_extra2 up_mid_extra bias_p vdd vdd pmos_lvt l=120n nfin=126

* down sink, 20 uA base and 60 uA extra
* The 420 fins make one fin of the same stack a 1/420 step of the fractional current, which the sinking offset cells use.
Ndown1 down_drain bias_n down_mid vss nmos_slvt l=120n nfin=105
Ndown2 down_mid bias_n vss vss nmos_slvt l=120n nfin=105
Ndown_extra1 down_extra bias_n down_mid_extra vss nmos_slvt l=120n nfin=315
Ndown_extra2 down_mid_extra bias_n vss vss nmos_slvt l=120n nfin=315

* steering switches
* rvt up and slvt down switches balance the charge of equal up and down pulses at ss.
* The wide up switch and dump switches move the steering crossovers so that equal pulse pairs also
* balance at four times the current. With all four at 25 fins the fractional pattern settled 2.5 ps late at tt.
Nsw_up vctrl upb up_drain vdd pmos_rvt l=20n nfin=35
Nsw_up_dump dump up up_drain vdd pmos_rvt l=20n nfin=46
Nsw_down vctrl dn down_drain vss nmos_slvt l=20n nfin=25
Nsw_down_dump dump dnb down_drain vss nmos_slvt l=20n nfin=48

* replica branch at full scale
* Every device equals its main twin, so the switch drops match in both modes. A smaller replica set most of the up and down mismatch.
Nrep_up1 rep_up_drain bias_p rep_up_mid vdd pmos_lvt l=120n nfin=42
Nrep_up2 rep_up_mid bias_p vdd vdd pmos_lvt l=120n nfin=42
Nrep_up_extra1 rep_up_extra bias_p rep_up_mid_extra vdd pmos_lvt l=120n nfin=126
Nrep_up_extra2 rep_up_mid_extra bias_p vdd vdd pmos_lvt l=120n nfin=126
Nrep_sw_up rep_mid vss rep_up_drain vdd pmos_rvt l=20n nfin=35
Nrep_sw_down rep_mid vdd rep_down_drain vss nmos_slvt l=20n nfin=25
Nrep_down1 rep_down_drain bias_n rep_down_mid vss nmos_slvt l=120n nfin=105
Nrep_down2 rep_down_mid bias_n vss vss nmos_slvt l=120n nfin=105
Nrep_down_extra1 rep_down_extra bias_n rep_down_mid_extra vss nmos_slvt l=120n nfin=315
Nrep_down_extra2 rep_down_mid_extra bias_n vss vss nmos_slvt l=120n nfin=315

* mode switches
* The 3x segments always conduct, so frac moves no gate on bias_p or bias_n. In integer mode each one is parked on the dump node.
* A park switch at the output switch's current density keeps each segment drain where fractional mode puts it.
Nup_mode_on_n up_extra frac_buf up_drain vss nmos_slvt l=20n nfin=32
Nup_mode_on_p up_extra frac_n up_drain vdd pmos_slvt l=20n nfin=32
Nup_mode_off_n up_extra frac_n up_park vss nmos_slvt l=20n nfin=32
Nup_mode_off_p up_extra frac_buf up_park vdd pmos_slvt l=20n nfin=32
Ndown_mode_on_n down_extra frac_buf down_drain vss nmos_slvt l=20n nfin=64
Ndown_mode_on_p down_extra frac_n down_drain vdd pmos_slvt l=20n nfin=64
Ndown_mode_off_n down_extra frac_n down_park vss nmos_slvt l=20n nfin=64
Ndown_mode_off_p down_extra frac_buf down_park vdd pmos_slvt l=20n nfin=64
Nrep_up_mode_on_n rep_up_extra frac_buf rep_up_drain vss nmos_slvt l=20n nfin=32
Nrep_up_mode_on_p rep_up_extra frac_n rep_up_drain vdd pmos_slvt l=20n nfin=32
Nrep_up_mode_off_n rep_up_extra frac_n rep_up_park vss nmos_slvt l=20n nfin=32
Nrep_up_mode_off_p rep_up_extra frac_buf rep_up_park vdd pmos_slvt l=20n nfin=32
Nrep_down_mode_on_n rep_down_extra frac_buf rep_down_drain vss nmos_slvt l=20n nfin=64
Nrep_down_mode_on_p rep_down_extra frac_n rep_down_drain vdd pmos_slvt l=20n nfin=64
Nrep_down_mode_off_n rep_down_extra frac_n rep_down_park vss nmos_slvt l=20n nfin=64
Nrep_down_mode_off_p rep_down_extra frac_buf rep_down_park vdd pmos_slvt l=20n nfin=64

* park switches
Nup_park_switch dump vss up_park vdd pmos_rvt l=20n nfin=26
Ndown_park_switch dump vdd down_park vss nmos_slvt l=20n nfin=19
Nrep_up_park_switch dump vss rep_up_park vdd pmos_rvt l=20n nfin=26
Nrep_down_park_switch dump vdd rep_down_park vss nmos_slvt l=20n nfin=19

* steered drain loads
* In integer mode the parked segments no longer load the steered drains. These capacitors put back
* enough of that load to hold the static error near zero, where the bare drains left -1.5 ps at tt.
Cup_drain up_drain vdd {0.5f*cscale}
Cdown_drain down_drain vss {2.0f*cscale}

* matching amplifier
* It sets bias_n so that the replica midpoint equals vctrl, which makes the down sink equal the up source at the present vctrl. The slvt PMOS pair covers 0.14 to 0.52 V at 0.665 V.
* The pair and its loads are long and wide, because their threshold mismatch sets the replica's offset from vctrl (4 mV sigma).
* The pair's 120 nm channel raises the tail by 27 mV, which gives the output side 72 mV near 0.14 V at ss. At 80 nm it had 45 mV there, ran in triode and left the replica 11 mV above vctrl.
* The 8-fin tail keeps the up and down currents within 1 % at 0.14 V with passives at 0.8, where 4 fins left 1.3 %.
Namp_tail amp_tail bias_p vdd vdd pmos_lvt l=120n nfin=8
Namp_in_rep amp_diode rep_mid amp_tail vdd pmos_slvt l=120n nfin=21
Namp_in_ctrl bias_n vctrl amp_tail vdd pmos_slvt l=120n nfin=21
Namp_load1 amp_diode amp_diode vss vss nmos_slvt l=160n nfin=16
Namp_load2 bias_n amp_diode vss vss nmos_slvt l=160n nfin=16
Ccomp bias_n rep_mid {0.1p*cscale}

* dump buffer
* The second stage lets both input devices see about the same drain voltage, which keeps the dump offset under 0.5 mV. Its 25 uA output stage refills the dump node between pulses.
* Every pulse moves the source drains by the dump node's offset from vctrl, so the input pair and loads are sized for 4 mV of offset (sigma).
Nbuf_tail buf_tail bias_p vdd vdd pmos_lvt l=120n nfin=8
Nbuf_in_dump buf_diode dump buf_tail vdd pmos_slvt l=80n nfin=64
Nbuf_in_ctrl buf_stage vctrl buf_tail vdd pmos_slvt l=80n nfin=64
Nbuf_load1 buf_diode buf_diode vss vss nmos_slvt l=160n nfin=32
Nbuf_load2 buf_stage buf_diode vss vss nmos_slvt l=160n nfin=32
Nbuf_sink dump buf_stage vss vss nmos_slvt l=40n nfin=48
Nbuf_source dump bias_p vdd vdd pmos_lvt l=120n nfin=24
Cbuf buf_stage dump {0.1p*cscale}
Cdump dump vss {0.4p*cscale}

* sinking offset cells
* Each cell is a one-fin slice of the down sink's stack on bias_n, so the matching amplifier makes it follow the fractional current at every vctrl.
Nsink0a sink0 bias_n sink0_mid vss nmos_slvt l=120n nfin=1
Nsink0b sink0_mid bias_n vss vss nmos_slvt l=120n nfin=1
Nsink0s sink_sum offset0 sink0 vss nmos_slvt l=20n nfin=1
Nsink1a sink1 bias_n sink1_mid vss nmos_slvt l=120n nfin=2
Nsink1b sink1_mid bias_n vss vss nmos_slvt l=120n nfin=2
Nsink1s sink_sum offset1 sink1 vss nmos_slvt l=20n nfin=1
Nsink2a sink2 bias_n sink2_mid vss nmos_slvt l=120n nfin=4
Nsink2b sink2_mid bias_n vss vss nmos_slvt l=120n nfin=4
Nsink2s sink_sum offset2 sink2 vss nmos_slvt l=20n nfin=1
Nsink3a sink3 bias_n sink3_mid vss nmos_slvt l=120n nfin=8
Nsink3b sink3_mid bias_n vss vss nmos_slvt l=120n nfin=8
Nsink3s sink_sum offset3 sink3 vss nmos_slvt l=20n nfin=2
Nsink4a sink4 bias_n sink4_mid vss nmos_slvt l=120n nfin=16
Nsink4b sink4_mid bias_n vss vss nmos_slvt l=120n nfin=16
Nsink4s sink_sum offset4 sink4 vss nmos_slvt l=20n nfin=4

* offset enable inverter
Noffset_en_n offset_en_n offset_en vss vss nmos_lvt l=20n nfin=2
Noffset_en_p offset_en_n offset_en vdd vdd pmos_lvt l=20n nfin=2

* sink enable
* The pull switch opens while offset_en is low whatever the code, and its inner node is then tied to the dump node.
* With only the inner switch open, a sinking code left 1 nA flowing out of vctrl at 105 C.
Noffset5_n offset5_n offset5 vss vss nmos_lvt l=20n nfin=1
Noffset5_p offset5_n offset5 vdd vdd pmos_lvt l=20n nfin=1
Nsink_gate_n1 sink_gate offset5_n vss vss nmos_lvt l=20n nfin=1
Nsink_gate_n2 sink_gate offset_en_n vss vss nmos_lvt l=20n nfin=1
Nsink_gate_p1 sink_gate_mid offset5_n vdd vdd pmos_lvt l=20n nfin=2
Nsink_gate_p2 sink_gate offset_en_n sink_gate_mid vdd pmos_lvt l=20n nfin=2
Nsink_on sink_on offset_en sink_sum vss nmos_rvt l=20n nfin=8
Nsink_pull vctrl sink_gate sink_on vss nmos_rvt l=20n nfin=8
Nsink_tie_n sink_on offset_en_n dump vss nmos_lvt l=20n nfin=1
Nsink_tie_p sink_on offset_en dump vdd pmos_lvt l=20n nfin=1

* pushing offset cells, I_ref/50 a fin
* Each cell copies the reference stack. rvt switches keep the leakage of unused cells low at 105 C.
Ncell0a cell0 icp_ref cell0_mid vss nmos_lvt l=40n nfin=1
Ncell0b cell0_mid icp_ref vss vss nmos_lvt l=40n nfin=1
Ncell0s offset_sum offset0 cell0 vss nmos_rvt l=20n nfin=1
Ncell1a cell1 icp_ref cell1_mid vss nmos_lvt l=40n nfin=2
Ncell1b cell1_mid icp_ref vss vss nmos_lvt l=40n nfin=2
Ncell1s offset_sum offset1 cell1 vss nmos_rvt l=20n nfin=1
Ncell2a cell2 icp_ref cell2_mid vss nmos_lvt l=40n nfin=4
Ncell2b cell2_mid icp_ref vss vss nmos_lvt l=40n nfin=4
Ncell2s offset_sum offset2 cell2 vss nmos_rvt l=20n nfin=2
Ncell3a cell3 icp_ref cell3_mid vss nmos_lvt l=40n nfin=8
Ncell3b cell3_mid icp_ref vss vss nmos_lvt l=40n nfin=8
Ncell3s offset_sum offset3 cell3 vss nmos_rvt l=20n nfin=4
Ncell4a cell4 icp_ref cell4_mid vss nmos_lvt l=40n nfin=16
Ncell4b cell4_mid icp_ref vss vss nmos_lvt l=40n nfin=16
Ncell4s offset_sum offset4 cell4 vss nmos_rvt l=20n nfin=8

* push mirror
* The mirror is built like the up source (lvt, 120 nm, about 0.5 uA a fin), so the pushed current falls with vctrl as the fractional current does.
* Its 12:4 ratio gives a push step near 1/1234 of the fractional current, fine enough that the k = 3 codes round to within 0.5 ps.
Noffset_on offset_on offset_en offset_sum vss nmos_rvt l=20n nfin=8
* The select switch's source sits at the mirror gate, near 0.32 V, so it has little gate drive. It has 8 fins
* because 2 fins left the cell stacks under 50 mV and the pushed current 20 % low at ss and 0 C.
Noffset_push push_gate offset5 offset_on vdd pmos_lvt l=20n nfin=8
Npush_diode1 push_gate push_gate push_mid vdd pmos_lvt l=120n nfin=12
Npush_diode2 push_mid push_gate vdd vdd pmos_lvt l=120n nfin=12
Npush_out1 push_drain push_gate push_out_mid vdd pmos_lvt l=120n nfin=4
Npush_out2 push_out_mid push_gate vdd vdd pmos_lvt l=120n nfin=4
* rvt series switch
* It opens while offset_en is low and holds the mirror's leakage into vctrl low at 105 C. One fin at 40 nm drops about as much as the up switch,
* which keeps the pushed current in step with the fractional current near the top of the window at ss.
Npush_switch vctrl offset_en_n push_drain vdd pmos_rvt l=40n nfin=1
* tie the push drain while offset_en is low
* The open push switch sees no voltage when its drain sits on the dump node, which stops 0.16 nA of leakage into vctrl at 105 C.
Npush_tie_n push_drain offset_en_n dump vss nmos_lvt l=20n nfin=1
Npush_tie_p push_drain offset_en dump vdd pmos_lvt l=20n nfin=1

* wire loads
Cw1 ref_mid vss 0.15f
Cw2 bias_p vss 0.15f
Cw3 bias_p_mid vss 0.15f
Cw4 frac_n vss 0.15f
Cw5 up_extra vss 0.15f
Cw6 down_extra vss 0.15f
Cw7 bias_n vss 0.15f
Cw8 up_drain vss 0.15f
Cw9 up_mid vss 0.15f
Cw10 up_mid_extra vss 0.15f
Cw11 down_drain vss 0.15f
Cw12 down_mid vss 0.15f
Cw13 down_mid_extra vss 0.15f
Cw14 dump vss 0.15f
Cw15 rep_up_drain vss 0.15f
Cw16 rep_up_mid vss 0.15f
Cw17 rep_up_mid_extra vss 0.15f
Cw18 rep_mid vss 0.15f
Cw19 rep_down_drain vss 0.15f
Cw20 rep_down_mid vss 0.15f
Cw21 rep_down_mid_extra vss 0.15f
Cw22 amp_tail vss 0.15f
Cw23 amp_diode vss 0.15f
Cw24 buf_tail vss 0.15f
Cw25 buf_diode vss 0.15f
Cw26 cell0 vss 0.15f
Cw27 cell0_mid vss 0.15f
Cw28 cell1 vss 0.15f
Cw29 cell1_mid vss 0.15f
Cw30 cell2 vss 0.15f
Cw31 cell2_mid vss 0.15f
Cw32 cell3 vss 0.15f
Cw33 cell3_mid vss 0.15f
Cw34 cell4 vss 0.15f
Cw35 cell4_mid vss 0.15f
Cw36 offset_sum vss 0.15f
Cw37 offset_on vss 0.15f
Cw38 push_gate vss 0.15f
Cw39 push_mid vss 0.15f
Cw40 push_out_mid vss 0.15f
Cw41 bias_mirror_mid vss 0.15f
Cw42 buf_stage vss 0.15f
Cw43 push_drain vss 0.15f
Cw44 sink0 vss 0.15f
Cw45 sink0_mid vss 0.15f
Cw46 sink1 vss 0.15f
Cw47 sink1_mid vss 0.15f
Cw48 sink2 vss 0.15f
Cw49 sink2_mid vss 0.15f
Cw50 sink3 vss 0.15f
Cw51 sink3_mid vss 0.15f
Cw52 sink4 vss 0.15f
Cw53 sink4_mid vss 0.15f
Cw54 sink_sum vss 0.15f
Cw55 sink_on vss 0.15f
Cw56 offset5_n vss 0.15f
Cw57 sink_gate vss 0.15f
Cw58 sink_gate_mid vss 0.15f
Cw59 rep_up_extra vss 0.15f
Cw60 rep_down_extra vss 0.15f
Cw61 frac_buf vss 0.15f
Cw62 up_park vss 0.15f
Cw63 down_park vss 0.15f
Cw64 rep_up_park vss 0.15f
Cw65 rep_down_park vss 0.15f
Cw66 offset_en_n vss 0.15f
.ends
