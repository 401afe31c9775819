Porting note
============

laurel-rail is built on IHP SG13G2 from thick-oxide devices alone (sg13_hv_nmos and sg13_hv_pmos) and the MIM
capacitor of the kit (cap_cmim), with no resistor. Three parts of the design follow from the kit rather than from
the architecture: the choice of devices and lengths, the headroom of the stacks at the corners where thresholds
are highest and lowest, and the compensation, which was set on the extracted layout.

Each figure below names its record. The README results are the clean-clone CI run on commit 954e7ab. The crossings
on the schematic and on the extracted leaves (doc/crossings.rst and doc/crossings_extracted.rst,
``make crossings`` and ``make crossings-extracted``) and both settling studies (doc/settling_study.rst and
doc/settling_study_extracted.rst, ``make settling-study`` and ``make settling-study-extracted``) were run on
commit d122abb. The circuit has changed since then, so these records are of that commit. Figures from the design review
(doc/design_review.rst) come from development runs, which are not kept.

Thick-oxide devices
-------------------

The supply runs from 3.0 V to 3.6 V. The thin-oxide devices of the kit are limited to 1.65 V between gate and
source at 125 C, so every device of the amplifier is a 3.3 V thick-oxide device. Those are allowed 3.3 V of VGS at
27 C only from a gate length of 0.6 um (NMOS) and 0.5 um (PMOS) upward, although the kit draws them down to
0.45 um and 0.40 um (SG13G2 Process Specification, section 2, Process Control Parameters). The lengths of the
amplifier follow from this limit, from matching and from speed.

.. list-table::
   :header-rows: 1
   :widths: 30 16 54

   * - Devices
     - L (NMOS / PMOS)
     - Reason
   * - output pair (xmn, xmp)
     - 0.6 um / 0.5 um
     - The output gates swing nearly from rail to rail while the output slews, so the pair is drawn at the
       shortest lengths rated for 3.3 V of VGS.
   * - class-AB output replicas (xsn1, xsp1)
     - 0.6 um / 0.5 um
     - The replica ratio of 1/33 holds only at the output pair's own length.
   * - input and boost pairs, current switches
     - 1 um / 0.5 um
     - The pair gates are driven from outside the cell. Each switch matches its pair device, so the hand-over
       is centred on its reference.
   * - summing cascodes (xncl, xncr, xpcl, xpcr) and pair-drain cascodes (xcn1, xcn2, xcp1, xcp2)
     - 0.6 um / 0.5 um
     - They hold up to about 3 V from drain to source when the output or an input sits at a rail, so they are
       drawn at the rated lengths, wide enough to keep their poles well above the inner Miller loop.
   * - bottom mirror, top sources
     - 2.75 um / 3.5 um
     - Length raises the fold nodes' output resistance at unchanged overdrive. The bottom mirror stops at
       2.75 um because its gates load fl_bot, and the top sources at 3.5 um because of the quiescent current.
   * - other sources, mirrors and bias diodes
     - 2 um
     - At 2 um the 3 nm length sigma of the kit adds 0.21 % to a mirror, less than its threshold term
       (doc/mirror_sizing.rst).

The device_voltage bench compares each device's VGS, VGD and VDS with these ratings over power-up, a dip and
steps of the input into each rail, with VDS held to the 3.6 V supply, since the kit gives no operating rating for
it, and no node more than 0.1 V beyond a rail (measure/stress.py states each rating with its source and each
assumption). The supply reaches 3.6 V, above the 3.3 V at which the oxide limit is stated, so the output gates are
clamped (xcg in lr_classab) and the pairs' drains are held by their cascodes and bleed currents.

Headroom
--------

Two corners bind the stacks. At the slow cold corner (ss_cold, 3.0 V, -40 C) the thresholds are highest and the
supply lowest, which binds every stack of gate-source voltages. At the fast hot corners the thresholds are lowest,
which leaves the output gates closest to the rails and binds the summing circuit's stacks of saturation voltages.

**Input pairs at mid-supply.** Each pair needs a VGS and its tail's saturation voltage between the common mode and
its own rail, so at 3.0 V on the slow process the two pairs only just overlap at mid-supply. The switch references
in lr_bias (diodes xdsn and xdsp) sit about a threshold plus 0.45 V from each rail, which places the centre of
each hand-over about where the tail of its own pair would leave saturation. On the slow process at 3.0 V the
centres lie at 1.12 V (NMOS) and 1.68 V (PMOS), so mid-supply (1.5 V) is 0.18 V below the PMOS hand-over, which is
0.15 V to 0.25 V wide (doc/crossings_extracted.rst, ss_hot_fastcap, power_up input_v, and case A3 of
doc/design_review.rst). At 3.6 V the PMOS centre moves up with the supply, to 2.27 V at ss_cold_high. The power_up
bench prints both centres at every corner of the sign-off as it checks start-up inside each hand-over
(start_up_handovers).

**Class-AB stacks.** Each stack in lr_classab is two diode-connected replicas (an output device over 33 and a
control transistor over 1.5) above a 10 uA source, so two VGS at their largest and a saturation voltage must fit
under 3.0 V. No row reads the stack sources directly. A starved stack lowers the output quiescent current, which
quiescent_current_corners prints at every corner, 361 uA to 433 uA in the README results.

**Summing circuit.** Each output gate must sit above its summing source and cascode by their saturation voltages
and a margin. On the slow process at -40 C the output gates sit a high threshold away from the rails, so the
summing stacks have room to spare, 62.7 mV to 67.2 mV of VDS - VDSAT at ss_cold_high (ss, 3.6 V, -40 C,
doc/crossings_extracted.rst). The summing stacks bind at 125 C. The sources run at 0.25 V of overdrive at tt and
the cascodes near 0.12 V (case R6 of doc/design_review.rst), and the cascode bias diodes (xdcp, xdcn) are sized
for the fast hot corner. The summing_headroom row reads 3.33 mV at worst, at ff_hot with the input at 0.2 V
(README results), and 8.54 mV at the ss_hot_high crossing on the extracted leaves (ss, 3.6 V, 125 C).
doc/failures/cascode_headroom_ff_hot.rst records how the first bias left a cascode out of saturation there.

Compensation on the extracted core
----------------------------------

Two cascoded Miller capacitors run from out to cp and cn, the sources of the right-branch cascodes (dnr and dpr in
lr_core). Each is a MIM capacitor 63.77 um square, 6.1 pF at 1.5 fF/um2. Their TopMetal1 top plates are joined on
out, so the Metal5 bottom plates and their parasitics load the low-impedance nodes cp and cn.

The 0.1 % settling time of the 1 V follower step jumps by about half a ringing period wherever one of its
overshoots crosses the 1 mV band, so it is a step function of the capacitors. The drawn wiring puts 180 fF to
350 fF on the fold nodes, the output gates and ncopy, against the 20 fF to 50 fF estimated on the schematic (case
L1 of doc/design_review.rst), and it moved the jumps. On the extracted leaves the jumps nearest the drawn value
are these (doc/settling_study_extracted.rst):

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Corner
     - Edge
     - Jump between
     - Settling time
   * - ff_hot
     - falling
     - 5.25 pF and 5.5 pF
     - 144 ns to 116 ns
   * - tt
     - falling
     - 5.5 pF and 5.75 pF
     - 149 ns to 128 ns
   * - ff_hot
     - rising
     - 5.5 pF and 5.75 pF
     - 130 ns to 144 ns
   * - ss_hot
     - falling
     - 6.5 pF and 6.75 pF
     - 210 ns to 229 ns

The window between the jumps is 5.75 pF to 6.5 pF on the extracted leaves. On the schematic, whose drawn leaves
carry no wire loads, it was 5.5 pF to 6.75 pF (doc/settling_study.rst), so the wiring narrowed it from 1.25 pF to
0.75 pF. The first drawn value of 6.25 pF sat 6 % below the ss_hot jump, and the capacitors were moved to 6.1 pF,
the middle of the new window. The rows miller_capacitor_p and miller_capacitor_n hold each extracted capacitor
inside the window, and both read 6.12 pF in the README results.

The Miller loop through gn and cn can ring while the phase margin still reads high
(doc/failures/miller_loop_resonance.rst), and the gain margin is the tightest margin of the loop. With the wiring
and the smaller capacitors, and with the stiffer vbcn of a 17.5 uA leg (doc/failures/model_step_time_step.rst),
loop_gain_margin reads 6.57 dB at worst (ff_cold, input at 0.2 V) on the extracted leaves and core_gain_margin
6.51 dB on the whole drawn core, against the 6 dB of the project's row. The phase margin is 60.4 degrees at worst,
at ff_cold with the input at vdd - 0.2 V (README results).

The wiring also widened the spread of the unity-gain frequency over the common mode, and the later change of the
fold nodes (longer loads, cascoded pair drains) widened it further. The ugf_flatness stretch row reads 22.11 % at
worst (ss_hot) in the README results against its 20 %, a miss that signoff/pending holds. Among the crossings of
commit d122abb it reads 20.48 % at ss_hot_high and 20.79 % at ff_hot_slowcap on the extracted leaves, against
16.47 % and 16.56 % at the same crossings on the schematic (doc/crossings.rst). The lowest frequency is the plateau
near vss, where the PMOS pair and its 1:1 boost work alone. Both crossings stand in signoff/pending.

Porting to another kit
----------------------

Each step sets sizes that the later steps rely on, so a port works through them in this order. The compensation
comes last because it can only be settled on the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 6 54 40

   * - Step
     - What to revisit
     - Bench or row that shows it
   * - 1
     - The device set. Every device needs an oxide rated for the full supply, and each length must be rated for
       the gate voltage that the device can see (output pair and its replicas first).
     - None. The target kit's process specification.
   * - 2
     - The slow cold corner. Set the switch reference diodes (xdsn, xdsp) so that mid-supply at 3.0 V stays
       clear of both hand-overs, and check the two VGS of each class-AB stack under 3.0 V.
     - power_up input_v and start_up_handovers, ugf_range (ugf_flatness), quiescent_current_corners
   * - 3
     - The fast hot corner. Bound the overdrive of the summing sources and cascodes by the output VGS at its idle
       minimum current, then size the cascode bias diodes (xdcp, xdcn).
     - summing_headroom (headroom bench), open_loop_gain at ff_hot
   * - 4
     - Input pairs and mirrors. Size the pairs for their gm at 125 C, and every pair and mirror area from the
       matching coefficients and length sigma of the target kit.
     - input_noise at ss_hot (noise bench, with pairs_pct and summing_pct), input_stage_gm, offset_sigma,
       doc/mirror_sizing.rst (``make mirror-table``)
   * - 5
     - The class-AB replica ratio and the floating copy, at the new threshold and length.
     - quiescent_current, classab_quiescent_current, quiescent_spread (iq_spread bench)
   * - 6
     - The compensation. Draw the core, sweep both capacitors on the extracted leaves, place them midway between
       the settling jumps and move the window of the miller_capacitor rows. Widen the cascodes if the Miller
       loop rings.
     - ``make settling-study-extracted``, loop_gain_margin, core_gain_margin, phase_margin, ugf_flatness
   * - 7
     - The layout. layout/lr_core.py draws with the PCells and layer numbers of IHP SG13G2, and the project
       measures two of its rules (LU.b and the wide-line space) with a script of its own.
     - DRC and LVS, kit_rules (latch_up_tie_reach, wide_line_space)

Before the new corners count as closed, the crossings run once on the schematic and on the extracted leaves
(``make crossings``, ``make crossings-extracted``).
