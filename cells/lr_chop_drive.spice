* lr_chop_drive: chopper phase drive, level shift from vdd_dig and non-overlap at vdd
.subckt lr_chop_drive vdd vss vdd_dig chop phase_a phase_b phase_an phase_bn fold_a fold_b fold_an fold_bn

* input buffer at vdd_dig in the kit's 1.2 V devices, as in the standard cells: thick-oxide inverters barely
* conduct at 1.08 V, and with them source stepping could not find the amplifier's operating point
xin1 chop_inv chop vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xip1 chop_inv chop vdd_dig vdd_dig sg13_lv_pmos w=2u l=0.13u ng=1
xin2 chop_buf chop_inv vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xip2 chop_buf chop_inv vdd_dig vdd_dig sg13_lv_pmos w=2u l=0.13u ng=1

* level shifter: pull-downs at the rated 0.6 um, since their drains see the whole supply, each carrying
* 3.4 times the current of the pmos it fights at ss_cold and 1.08 V; the pmos are short and narrow rather
* than long, because their gate area couples the falling output into the other one
xlna shift_a pull_a vss vss sg13_hv_nmos w=8u l=0.6u ng=2
xlnb shift_b pull_b vss vss sg13_hv_nmos w=8u l=0.6u ng=2
xlpa shift_a shift_b vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1
xlpb shift_b shift_a vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1

* pull-down gates through about 40 kOhm, so a releasing pull-down still conducts while the other output
* falls: with the buffer's 30 ps edges the falling output coupled through the load pmos's gate into the
* released one and took it 0.35 V below vss at ff_hot
xrpa chop_buf pull_a vss rppd w=0.5u l=76u
xrpb chop_inv pull_b vss rppd w=0.5u l=76u

* stop signals, high outside their own phase: from here on every gate swings to vdd, so nmos lengths are
* 0.6 um and pmos lengths 0.5 um, the shortest at which the kit rates 3.3 V of gate voltage, and small devices
* drive small gates
xsna stop_a shift_a vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xspa stop_a shift_a vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xsnb stop_b shift_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xspb stop_b shift_b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1

* fold chopper state: fold_state_b rises with gate_b as the input chopper makes into phase b and falls
* with late_b, which ends phase b's own dead time, so the fold chopper swaps as the input chopper makes and
* its overlap covers that edge; fold_state_a mirrors it, and each leads the other at its own edge by a gate
xhna1 fold_hold_a gate_a vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xhna2 fold_hold_a late_a vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xhpa1 fold_hold_a_top gate_a vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xhpa2 fold_hold_a late_a fold_hold_a_top vdd sg13_hv_pmos w=4u l=0.5u ng=1
xhnb1 fold_hold_b gate_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xhnb2 fold_hold_b late_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xhpb1 fold_hold_b_top gate_b vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xhpb2 fold_hold_b late_b fold_hold_b_top vdd sg13_hv_pmos w=4u l=0.5u ng=1
xona1 fold_state_a gate_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xona2 fold_state_a fold_hold_a vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xopa1 fold_state_a_top gate_b vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xopa2 fold_state_a fold_hold_a fold_state_a_top vdd sg13_hv_pmos w=4u l=0.5u ng=1
xonb1 fold_state_b gate_a vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xonb2 fold_state_b fold_hold_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xopb1 fold_state_b_top gate_a vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xopb2 fold_state_b fold_hold_b fold_state_b_top vdd sg13_hv_pmos w=4u l=0.5u ng=1

* fold chopper gates: the state that falls first turns the next path on in one stage (fold_an, fold_bn)
* or two (fold_a, fold_b), and the other turns the last path off a gate delay later
xcnia fold_inv_a fold_state_a vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xcpia fold_inv_a fold_state_a vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xcnib fold_inv_b fold_state_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xcpib fold_inv_b fold_state_b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xcna fold_drive_a fold_inv_a vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xcpa fold_drive_a fold_inv_a vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xcnb fold_drive_b fold_inv_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xcpb fold_drive_b fold_inv_b vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xcnan fold_drive_an fold_state_a vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xcpan fold_drive_an fold_state_a vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xcnbn fold_drive_bn fold_state_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xcpbn fold_drive_bn fold_state_b vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1

* about 20 kOhm into the pmos gates and 36 kOhm into the smaller nmos gates, edges of 3 ns to 5.5 ns, so
* the current through the switches' overlap capacitance kicks a fold node by a few millivolts
xrfa fold_drive_a fold_a vss rppd w=0.5u l=38u
xrfb fold_drive_b fold_b vss rppd w=0.5u l=38u
xrfan fold_drive_an fold_an vss rppd w=0.5u l=70u
xrfbn fold_drive_bn fold_bn vss rppd w=0.5u l=70u

* non-overlap gates: the delayed other phase arrives last, so its pmos sits next to the output, where
* the stack's middle node is already charged, and the stacked pmos are four times the nmos
xgna1 gate_a stop_a vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xgna2 gate_a late_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xgpa1 gate_a_top stop_a vdd vdd sg13_hv_pmos w=4u l=0.5u ng=2
xgpa2 gate_a late_b gate_a_top vdd sg13_hv_pmos w=4u l=0.5u ng=2
xgnb1 gate_b stop_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xgnb2 gate_b late_a vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xgpb1 gate_b_top stop_b vdd vdd sg13_hv_pmos w=4u l=0.5u ng=2
xgpb2 gate_b late_a gate_b_top vdd sg13_hv_pmos w=4u l=0.5u ng=2

* dead-time delays: about 32 kOhm of rppd into 255 fF of cmim, an rc of 8.2 ns that varies by about 20 %
* over the res and cap corners and holds the dead time between 6.4 ns and 11.1 ns at every corner; the
* late inverters are wide because the non-overlap stacks couple a falling gate_a or gate_b into a late
* signal held low, which a 1 um nmos let go 0.2 V below vss
xdna1 delay_a phase_a vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xdpa1 delay_a phase_a vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xra delay_a ramp_a vss rppd w=0.5u l=62u
xca ramp_a vss cap_cmim w=13u l=13u
xdna2 late_a ramp_a vss vss sg13_hv_nmos w=3u l=0.6u ng=1
xdpa2 late_a ramp_a vdd vdd sg13_hv_pmos w=6u l=0.5u ng=2
xdnb1 delay_b phase_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xdpb1 delay_b phase_b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xrb delay_b ramp_b vss rppd w=0.5u l=62u
xcb ramp_b vss cap_cmim w=13u l=13u
xdnb2 late_b ramp_b vss vss sg13_hv_nmos w=3u l=0.6u ng=1
xdpb2 late_b ramp_b vdd vdd sg13_hv_pmos w=6u l=0.5u ng=2

* pre-drivers: each phase goes through an always-on transmission gate where its complement goes through
* an inverter of the same size, so the complement's edges stay within about 0.1 ns of the phase's
xbna gate_a_n gate_a vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xbpa gate_a_n gate_a vdd vdd sg13_hv_pmos w=4u l=0.5u ng=2
xtna gate_a_n vdd drive_a vss sg13_hv_nmos w=2u l=0.6u ng=1
xtpa gate_a_n vss drive_a vdd sg13_hv_pmos w=4u l=0.5u ng=2
xina drive_an gate_a_n vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xipa drive_an gate_a_n vdd vdd sg13_hv_pmos w=4u l=0.5u ng=2
xbnb gate_b_n gate_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xbpb gate_b_n gate_b vdd vdd sg13_hv_pmos w=4u l=0.5u ng=2
xtnb gate_b_n vdd drive_b vss sg13_hv_nmos w=2u l=0.6u ng=1
xtpb gate_b_n vss drive_b vdd sg13_hv_pmos w=4u l=0.5u ng=2
xinb drive_bn gate_b_n vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xipb drive_bn gate_b_n vdd vdd sg13_hv_pmos w=4u l=0.5u ng=2

* output drivers: edges of about 1 ns into the input chopper
xfna phase_a drive_a vss vss sg13_hv_nmos w=2u l=0.6u ng=2
xfpa phase_a drive_a vdd vdd sg13_hv_pmos w=4u l=0.5u ng=2
xfnan phase_an drive_an vss vss sg13_hv_nmos w=2u l=0.6u ng=2
xfpan phase_an drive_an vdd vdd sg13_hv_pmos w=4u l=0.5u ng=2
xfnb phase_b drive_b vss vss sg13_hv_nmos w=2u l=0.6u ng=2
xfpb phase_b drive_b vdd vdd sg13_hv_pmos w=4u l=0.5u ng=2
xfnbn phase_bn drive_bn vss vss sg13_hv_nmos w=2u l=0.6u ng=2
xfpbn phase_bn drive_bn vdd vdd sg13_hv_pmos w=4u l=0.5u ng=2

* wire loads
xw1 shift_a vss cparasitic c=20f
xw2 shift_b vss cparasitic c=20f
xw3 late_a vss cparasitic c=20f
xw4 late_b vss cparasitic c=20f
xw5 phase_a vss cparasitic c=20f
xw6 phase_b vss cparasitic c=20f
xw7 phase_an vss cparasitic c=20f
xw8 phase_bn vss cparasitic c=20f
xw9 fold_a vss cparasitic c=20f
xw10 fold_b vss cparasitic c=20f
xw11 fold_an vss cparasitic c=20f
xw12 fold_bn vss cparasitic c=20f
.ends lr_chop_drive
