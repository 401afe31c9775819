Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand.
A second reading of the plan added two cases (C1, C2), and the first transistor cut changed the input stage,
which got a review of its own (A1 onwards). Each fault below names the run or test that covers it. The figures
in the failing cases of R1 to R9 are the plan reviewers' hand calculations, those of C1 and A1 to A5 come from
development runs of the schematic, which are not kept, and every current figure of the design is in the results
table of README.md, which names its run.

Faults of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R1
     - The summing-circuit noise term was a factor of sqrt(2) low. At ss_hot with 540 uS of gm_in the summing
       devices alone gave 15.5 nV/rtHz and the total 19.2 nV/rtHz.
     - blocks input_noise
     - Each top source is a fixed 30 uA (I_b0) plus a copy of half the NMOS pair current, so the summing devices
       carry about 55 uA at mid-supply with 0.25 V of overdrive.
     - input_noise at every corner. The noise bench prints the pairs' and the summing circuit's shares. Exists.
   * - R2
     - gm_in at ss_hot was taken as 540 uS for noise and 481 uS for UGF, while 50 uA tails give about 465 uS.
     - blocks input_noise
     - Tails of 50 uA into pairs sized for gm/ID near 15 at 125 C, and one gm_in per corner.
     - input_noise and unity_gain_frequency at ss_hot. The loop bench prints gm_in. Exists.
   * - R3
     - The two current switches could feed each other through their mirrors, a loop gain of 9 that latches
       with both switches on below about 2.2 V (power-up or a dip at ss_cold).
     - can kill every row
     - Each switch diverts only its own pair's fixed tail. The boost current feeds a separate boost pair, so no
       switch ever carries a boost current (see A1).
     - start_up (power_up bench) at every corner, and supply_current from the end of a supply ramp. Exists.
   * - R4
     - A branch-current copy that ignored the NMOS switch raised the branch current by 26 % at 0.2 V, which
       lowered Iq to about 280 uA.
     - loses margin
     - ncopy carries the NMOS pair's own current: its tail, plus its boost, less what its own switch diverts.
     - classab_current_flatness (project row, at most 10 %) from the track bench at every corner. Exists.
   * - R5
     - The offset budget held only at mid-supply. Near a rail one pair works alone and the mirrors carry their
       rail currents, about 1.9 mV.
     - can block offset_sigma
     - The pairs are sized alone for 0.9 mV (120 um2 NMOS, 80 um2 PMOS) and every mirror of the summing and
       class-AB paths is sized from the first-order relation with the kit's length term.
     - offset_sigma at all three common modes, and doc/mirror_sizing.rst with the relation's prediction.
       Exists. The prediction beside the runs in a datasheet comes later.
   * - R6
     - Overdrive was stated at tt. At ff_hot 0.3 V of source overdrive becomes 0.38 V, above the 0.31 V that the
       output-gate headroom allows.
     - blocks open_loop_gain at ff_hot
     - Sources at 0.25 V and cascodes near 0.12 V at tt, with the cascode biases set for the hot fast corner.
     - summing_headroom (project row, VDS - VDSAT of at least 0 mV) from the headroom bench at every corner
       and common mode, and open_loop_gain at ff_hot. Exists.
   * - R7
     - The four corners miss the worst cases: ss at 125 C and 3.0 V with fast capacitors (pole ratio 2.0), and
       ss at 125 C and 3.6 V (output saturation 24 mV from the edge at vdd - 0.2 V).
     - a row can fail unseen
     - The named crossings run once before the corners close, and a miss becomes a corner and row.
     - Run on the schematic (doc/crossings.rst, make crossings) and on the extracted leaves
       (doc/crossings_extracted.rst, make crossings-extracted).
   * - R8
     - The model's settling row depends on what a mid-supply model leaves out. At ss_cold the step crosses from
       one pair to the other, and near pole ratios of 2.2 and 3.3 the settling time jumps.
     - can fail model_settling
     - The model carries each pair's gm against the common mode, taken from the input block at each corner,
       and each pair's own path lag. The loop bench prints the pole ratio.
     - model_settling at every corner (model_step, doc/model.rst). Met.
   * - R9
     - CPU time was counted without the faults and an analog configuration.
     - loses CI margin
     - Transients stop 2 us after the last edge, and benches save only what they measure.
     - .ci/run prints its own time, which README.md keeps. Exists.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - C1
     - No row held the output quiescent current itself. iq_spread divides each sample by its own typical value,
       so a wrong replica ratio could double Iq with every binding row still met.
     - loses margin unseen
     - quiescent_current holds Iq between 320 uA and 480 uA at tt, and quiescent_current_corners prints it at
       every corner.
     - quiescent bench. The planted fault replica_half_width (replicas at half width, Iq near 790 uA) must fail
       quiescent_current. Exists.
   * - C2
     - The settling-jump ratios of 2.2 and 3.3 came from a linear two-pole response. With the follower slewing
       most of the 1 V step, the jumps move.
     - can fail model_settling
     - doc/settling_study.rst sweeps both Miller capacitors from 4 pF to 11 pF at every corner with slewing and
       every pole of the schematic. In its first run, with wire loads on every leaf, the falling edge jumped by
       10 % to 17 % at the slow corners between 5 pF and 5.5 pF and between 7.25 pF and 7.75 pF (pole ratios
       near 2.6 to 3.0 and 4.3 to 4.6), and the capacitors were drawn at 6.25 pF, midway. The study as now
       committed, without wire loads on the drawn leaves, puts those jumps at 5 to 5.25 pF and 6.75 to 7.25 pF.
       The capacitors are now 6.1 pF, set on the extracted leaves (L1).
     - make settling-study and make settling-study-extracted, outside CI, and model_settling at every
       corner.

Review of the first transistor cut
----------------------------------

The first cut changed the plan's input stage. The plan fed each boost current into the other pair's tail
node. The cells split each pair into a main pair, fed only by its fixed 50 uA tail and diverted only by its own
switch, and an equal boost pair with its own source node, fed only by the mirror of the other switch. No switch
can then carry a boost current, which is the plan's R3 rule made structural. ncopy carries half the NMOS pair
current. A reviewer who had no part in the design worked the change through with simulations of the schematic.
A1 predates the change and was found while checking it. The other cases follow from the change.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - A1
     - A lightly damped resonance near 50 MHz in the Miller loop through the NMOS output gate (gn) and the
       NMOS cascode source (cn), which also carries the PMOS pair drains. At 0.2 V the gain margin was 0.78 dB
       at ss_cold and 1.4 dB at tt while the phase margin read 87 degrees, and 200 fF more at gn made a 10 mV
       step oscillate. The phase_margin row cannot see it.
     - blocks a row after extraction
     - The cascodes are 240 um wide at 0.45 um (NMOS) and 0.4 um (PMOS), so the poles at cn and cp lie well
       above the inner Miller loop, and the cascode biases were re-centred for the hot fast corner.
     - loop_gain_margin (project row, at least 6 dB at every corner and three common modes) from the loop
       bench. Exists. A development run with 200 fF added at each output gate kept 6.5 dB.
   * - A2
     - Equal boost pairs fed 1:1 give twice the own pair's gm at each rail, 911 uS near vss against 1111 uS
       near vdd at tt, and each hand-over adds a bump of 5 % to 10 %. ugf_flatness read 21 % to 22 % on a
       50 mV grid.
     - loses margin on a stretch row
     - The boost mirrors are 1.1:1 into the PMOS boost pair and 0.9:1 into the NMOS boost pair, set from
       simulated gm. Both were set back to 1:1 after the crossings (F1).
     - ugf_flatness (stretch) from the ugf_range bench. Exists.
   * - A3
     - The ugf_range bench used nine common modes, 0.33 V to 0.4 V apart, and missed the hand-over bumps,
       which are 0.15 V to 0.25 V wide (12.6 % printed against 21.3 % at ss_cold).
     - under-reports a figure
     - 57 common modes, 46 mV to 61 mV apart. Four of them failed the operating point at ss_cold and came back
       as a dead loop, which the measure rejected, so the bench adds 100 GOhm from every node to ground.
     - ugf_range bench. Exists.
   * - A4
     - The mirror-sizing prediction of the offset was low (0.83 mV at 0.2 V against 1.03 mV in 50 samples and
       1.20 mV in 200). The kit's 3 nm length sigma on the 0.5 um PMOS pairs gives about 0.55 mV, as large as
       their threshold term.
     - cosmetic, offset_sigma is met
     - The prediction now carries each pair's current-factor and length terms. Longer PMOS pairs (1 um at twice
       the width) would halve the length term and were not taken, because offset_sigma holds with margin.
     - doc/mirror_sizing.rst beside offset_sigma. The prediction is still below the runs at 0.2 V, and the
       datasheet that prints both comes later.
   * - A5
     - gm_in no longer matches the plan's table: near vdd the cells give 1111 uS at tt (plan 800 to 920 uS) and
       862 uS at ss_hot (plan 650 to 750 uS), with hand-over peaks up to 1282 uS at ss_cold.
     - cosmetic
     - The loop bench prints gm_in at every corner and common mode, and the model takes gm_in against the common
       mode from the input block.
     - loop bench. The model comes later.

Cases that held in that review: no switch loop exists, and a supply ramp with a dip to 2.0 V recovers to within
0.02 mV at tt, ss_cold, ss_hot, ff_hot and ss_cold at 3.6 V, with both switches conducting at 2.0 V at ss_cold.
Every summing device and tail stays in saturation. The copy reads 2.0 uA to 3.2 uA where the NMOS pair carries
nothing, and the branch current stays within 9 % over the input range. The boost pairs add 0.53 mV (PMOS, 0.2 V)
and 0.44 mV (NMOS, vdd - 0.2 V) of offset sigma. Noise at ss_hot is 13.1 nV/rtHz. A 10 kOhm source keeps the phase
margin above 62 degrees. The review did not cover the model, iq_spread, extraction, slew or the skewed process
corners.

Review at the corner crossings and of the drawn core
----------------------------------------------------

The landed schematic was run at the corner crossings that the specification's ranges allow, which gave the
cases F1 to F5. Drawing and extracting the core then added L1 to L3. The
figures of F1 to F5 and L1 to L3 come from development runs, which are not kept, unless a case names a table.
doc/crossings.rst and doc/crossings_extracted.rst hold the crossings as they now stand, on the schematic and on
the extracted leaves.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - F1
     - ff at -40 C and 3.0 V held the least phase and gain margin and a ugf_flatness of 21.15 %. The UGF
       plateau near vss sat 12 % above the one near vdd, because the boost mirrors were 1.1:1 and 0.9:1.
     - stretch row missed, margins unseen in CI
     - ff_cold is the fifth corner of the locked limits. Both boost mirrors are 1:1, which brought the
       schematic to 14.96 % at worst. The extracted leaves read up to 19 % at the corners, where the low
       plateau is now the lowest at the hot corners.
     - ugf_flatness (stretch) at five corners. Met at every corner. At two crossings on the extracted leaves
       it reads above 20 % and stands in signoff/pending.
   * - F2
     - Start-up was shown only with the input at mid-supply, while operating points inside both hand-overs had
       defeated gmin and source stepping.
     - can hide a dead state
     - The power_up bench takes the input at vicm or, with its handover parameter, on the NMOS or PMOS switch
       reference, which is the centre of that hand-over at every corner.
     - start_up_rails (0.2 V and vdd - 0.2 V) and start_up_handovers, project rows at every corner. Met.
   * - F3
     - At ss, -40 C and 3.6 V near vdd - 0.2 V the loop bench printed gm_in from an operating point that had
       fallen back to a transient one (987 uS against 1239 uS).
     - a figure from a dead state
     - gm_in comes from the pairs' drain currents at the pins of lr_input, in the same ac analysis as the loop
       gain (L3). Every deck bench fails a run whose log shows a transient fallback (benches/op_check.py, the
       posts), and so do the command benches.
     - tests/test_runlog.py and the fallback cases of tests/test_posts.py. The case itself no longer falls
       back on the current cells.
   * - F4
     - The falling edge of the 1 V follower step ends its slew with an undershoot (-2.6 mV at tt in the first
       cut). The step bench now measures it: 5.8 mV at tt on the extracted core in the clean-clone run of
       .ci/run on commit 33c461d, and 0 mV in that on commit 954e7ab.
     - settling sits near a jump
     - While the NMOS pair slews, the left branch keeps about 8 uA, and the floating copy's NMOS (xfn), whose
       gate stays at vabn while fl_bot falls, demands more. It went into triode and let fl_top fall onto
       fl_bot by 2 V, and the recovery stepped the bottom mirror's gate. A clamp NMOS from vdd (xcl), off at
       rest, now holds fl_top near vdd - 1 V, at the cost of 7 % to 14 % of falling slew rate (Undershoot at
       the end of the falling slew, in the failure notes).
     - step bench, which prints fl_top_drop_v and undershoot_mv beside settle_us. At most 0.103 mV on the
       extracted core at every corner. follower_settling met.
   * - F5
     - The swing bench reported the output's saturation at 100 mV of open-loop overdrive (about 3 mV from a
       rail), which says nothing of the linear range that an ADC driver needs.
     - figure misleads
     - The swing bench holds the output at each level with the follower loop and a level shift, and bisects
       the distance from each rail at which the open-loop gain into 5 kOhm to mid-supply falls to 80 dB. The
       saturation stays beside it as sat_gap_mv.
     - output_swing (stretch) now reads the 80 dB distance. Met.
   * - L1
     - The drawn wiring puts 180 fF to 350 fF on the fold nodes, the output gates and ncopy, against the 20 fF
       to 50 fF that the schematic estimated. The Miller loop's gain margin at ff_cold and 0.2 V stayed near
       6.5 dB (6.33 dB on the first cut's schematic), but the settling jumps moved: on the extracted leaves
       the falling edge jumps near 5.5 pF at tt and ff_hot and near 6.6 pF at ss_hot, 6 % above the drawn
       6.25 pF.
     - loses margin, model_settling at risk
     - The compensation was redone on the extracted leaves: both capacitors are now 6.1 pF, the middle of
       the window between those jumps (doc/settling_study_extracted.rst). The smaller capacitors cost about
       0.1 dB of gain margin, which stays above 6 dB (README.md's results name the run).
     - core_gain_margin and core_phase_margin on the whole extracted core, loop_gain_margin on the extracted
       leaves, and the miller_capacitor rows that hold each drawn capacitor inside that window. Met.
   * - L2
     - With the extracted leaves the loop, noise and track benches fell back to a transient operating point
       at the cold corners, and the swing bench at ss_cold never finished.
     - figures from dead states
     - rshunt of 100 GOhm in both configurations (doc/failures/extracted_operating_point.rst).
     - every run of both configurations, which would fail on a fallback. Met.
   * - L3
     - The extracted leaves have no devices of the schematic's names, so every device probe of the benches
       (gm_in, Iq, the class-AB current, the saturation margins, the noise shares) would fail or read a
       different device. A first gm_in from pin currents at 1 Hz read 22 % low.
     - rows cannot run
     - benches/probed_amp.spice is lr_amp and lr_core with 0 V sources at the block pins, for Iq, the control
       current and gm_in (read at 100 kHz, doc/failures/gm_in_fold_swing.rst). The headroom bench and the
       noise shares find their devices by net in the netlist that was simulated.
     - tests/test_netlist.py and the noise cases of tests/test_posts.py. The rows run on the extracted leaves.


Review of the chopped variant's plan
------------------------------------

Before the chopped variant was built, one reviewer read the specification and the plan beside the built cells
and worked concrete cases by hand. The four faults below were fixed in the plan before design. Where the
figures of a covering run are quoted, they come from the sign-off configuration's chopped benches on the
schematic of the chopped cells, and README.md's results table names the run that made the current ones.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - D1
     - A fold chopper that breaks before it makes opens every folded-cascode path for the whole dead time. A
       fold node carries 30 uA into about 0.3 pF and reaches its rail in 2 ns to 3 ns, kicking the bottom
       mirror's gate and the output gates at every edge.
     - blocks chopped_offset and chopped_follower
     - CH2 makes before it breaks: its phase-a switches are driven by the complement of phase b and the
       reverse, so both paths conduct through the dead time. Building it showed that the charge of the
       switches that turn on then moves every fold node the same way, so CH2 was made small and the drive's
       edges slower (doc/failures/chop_fold_glitch.rst).
     - chop_fold_excursion (project row, at most 50 mV) at every corner and three common modes, from the
       chop_follow bench. Met at tt, ss_cold and ss_hot; 56.6 mV at ff_hot and 50.7 mV at ff_cold, in
       signoff/pending.
   * - D2
     - The noise estimate folded the cascodes' flicker noise, although the cascodes sit after CH2, so their
       noise stays at baseband and reaches the input through the fold nodes' output conductance.
     - the 10 Hz row would pass by construction
     - Only the devices between the choppers are folded, device by device from the .noise output, and every
       other device is added unfolded; the post prints both shares.
     - chop_noise_10hz and chop_noise_100khz (project rows, at most 15 nV/rtHz, estimates) at every corner,
       from benches/chop_noise.sp and measure/chopnoise.py, with tests/test_chop.py and
       tests/test_chop_noise.py. The 100 kHz estimate is met. At 10 Hz the cascodes' flicker noise gives
       16.8 nV/rtHz at ss_hot, as this fault predicted, and the cascodes are not resized yet, so the row
       stands in signoff/pending.
   * - D3
     - Near a rail only one device of each input gate conducts, and its channel charge at 250 kHz is an input
       bias current of 32 nA to 41 nA, or 32 uV to 41 uV through the 1 kOhm source, which a run at
       mid-supply alone never shows.
     - blocks chopped_follower near a rail
     - Half-size dummy switches on the pair side, driven in antiphase. chop_follow runs at 0.2 V, mid-supply
       and vdd - 0.2 V, and prints the bias current.
     - chop_input_bias_current (project row, the plan's 5 nA budget) and chopped_follower at three common
       modes. Unmet near the rails (up to 66 nA), in signoff/pending.
   * - D4
     - The offset line after CH2 divided the cascodes' mismatch by the first stage's gain, where it reaches
       the input as the fold nodes' output conductance over gm_in, 8 uV to 13 uV.
     - loses margin on chopped_offset
     - The line is written as sigma(dV) x g_o,fold / gm_in, and the ff_cold gain margin was rechecked with
       CH2 in series with the cascodes.
     - chopped_offset, 16 samples at three common modes. Unmet (19 uV to 30 uV), in signoff/pending.

Review of the drawn core
------------------------

The drawn core was read as a designer would, with its cells, layout script and plot, the step waveforms on the
extracted leaves and a clean-clone run. Its findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - G1
     - No bench compared device voltages with the kit's ratings, while the supply reaches 3.6 V and the
       summing cascodes are drawn at 0.40 um and 0.45 um, below the lengths at which the kit's process
       specification allows 3.3 V of gate-source voltage.
     - reliability unseen
     - benches/device_voltage.py runs both variants through power-up, the dip and steps into each rail and
       compares every device's largest gate-source, drain-source and gate-drain voltage with the ratings in
       measure/stress.py, which cite the SG13G2 Process Specification, sections 2.4 and 2.5, and state their
       assumptions.
     - device_voltage_margin (project row, at least 0) at every corner for both variants. Unmet: 3.6 V is
       above the kit's 3.3 V, and the short devices are held to an assumed 1.65 V. In signoff/pending with
       its figures.
   * - G2
     - The left summing branch starved while the NMOS pair slewed, and the output undershot 5.8 mV at tt
       after a 1 V falling step.
     - settling sits near a jump
     - A clamp NMOS from vdd on fl_top, off at rest, after two other attempts (Undershoot at the end of the
       falling slew, in the failure notes). It costs 7 % to 14 % of falling slew rate.
     - step bench, undershoot_mv at most 0.103 mV at every corner in the attempt's runs, and every row of
       both configurations.
   * - G3
     - The thinnest margin is the follower loop's gain margin, 6.36 dB at ff_cold on the drawn core, and the
       chopped variant puts switches in series with the cascode sources that set it.
     - loses margin
     - The chopped variant's loop in each static phase carries the plain amplifier's rows.
     - chop_open_loop_gain, chop_unity_gain_frequency, chop_phase_margin and chop_loop_gain_margin at every
       corner, three common modes and both phases, met in all 30 runs (6.24 dB at worst).
   * - G4
     - Nothing limits the output current into a short.
     - a fault can destroy the output pair
     - Later, as a mode of its own.
     - none yet
   * - G5
     - The bias generator is a schematic, so every figure of the amplifier reads "on the schematic".
     - figures not all extracted
     - Drawing lr_bias, the chopped cells and both top cells follows.
     - chopped_layout in signoff/pending.
   * - G6
     - 5 ns steps cut a ring peak, which hid model_settling at 16.7 % (ff_cold, 0.5 ns steps).
     - model row missed
     - Steps of 0.5 ns, and vbcn from 17.5 uA, so the cascodes' slewing kick recovers sooner.
     - model_settling met (doc/failures/model_step_time_step.rst).
   * - G7
     - Extracted offset below the mismatch relation's spread at 0.2 V and mid-supply stopped the record.
     - record missing
     - Length is drawn once an instance, and extracted leaves hold one a finger: a written reason, checked
       against the relation over fingers.
     - doc/mirror_relation.rst.

Review of the chopped variant on transistors
--------------------------------------------

The chopped variant on transistors was read with its cells, drive, logic, open items and the chop_follow
waveforms of all 16 mismatch samples at tt and 0.2 V. Five faults were found. H4 was fixed first, and the
others with the changes that "The chopped variant", subsection "After the first cut", of the architecture carries.
The figures of their states come from the clean-clone run of .ci/run on commit 0101888 and the development runs named in the failure notes, and the
README's results table holds the current ones.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - H1
     - The mean of the two static half-period levels, which chopping cannot cancel, runs from -63 uV to +6 uV
       over the samples. The summing cascodes' mismatch and VGS difference reach the input as the fold nodes'
       output conductance over gm_in, and the same path gives 16.8 nV/rtHz of the 10 Hz estimate at ss_hot.
     - blocks chopped_offset and chop_noise_10hz
     - Fold nodes of at most 2.5 uS, static and overlap together, at their rest voltages: the pairs' drains on
       cascodes of their own, longer top sources and bottom mirror, summing cascodes at the rated lengths.
     - chopped_offset and chop_noise_10hz are met. The fold nodes keep 6 uS to 17 uS, so chop_fold_conductance
       and chop_static_offset (the fold_conductance and chop_follow benches) stay open in signoff/pending.
   * - H2
     - The input current is the channel charge of CH1 times the difference between the shares that return to
       the 1 kOhm source and to the output. Dummies on the pair side do not change those shares.
     - blocks chop_input_bias_current and chopped_follower near vdd
     - An input node as stiff as the output on the edge's time scale, a MIM capacitor from inp to vss.
     - 40 pF in lr_core_chop (doc/failures/chop_input_current.rst). chop_input_bias_current and its 100 Ohm row
       are met except at ff_hot and 0.2 V, where a static leakage of about 7 nA remains (signoff/pending).
   * - H3
     - The summing cascodes and the level shifter's pull-downs are shorter than the rated lengths, and the
       drive's nodes overshoot the rails at chop edges.
     - reliability
     - Devices at the rated length, every oxide within 3.3 V at every supply, gates between clamped levels.
     - The rated lengths, the output-gate clamp and the pairs' drain cascodes meet device_voltage_margin for
       the plain amplifier. The clamped gate levels are not built, so the chopped variant stays open
       (doc/failures/chop_drive_clamp.rst, signoff/pending).
   * - H4
     - chop_follow at ss_cold and 0.2 V, and chop_loop at ff_cold in phase b with the input at vdd - 0.2 V,
       found no operating point, so five rows had no value at a corner.
     - rows not measured
     - chop_follow starts from nodesets at the drive's phase-a levels and the follower at vicm, and its post
       measures only a settled follower. chop_loop ramps the sources of its transient operating point
       (Operating point of the chopped variant, in the failure notes).
     - chop_follow finds its operating point in all 78 runs, by source stepping or from its nodesets by a
       ramped transient one, and every chopped row has a value at every corner, common mode and phase except
       the gate-level follower's, which finds none (chop_follow_gates_error in signoff/pending). The chop_loop
       rows are met in all 30 runs.
   * - H5
     - With no mismatch the output jumps by about 4.5 mV for some 100 ns at every chop edge, through CH2's
       channel charge and overlap capacitance and the cascodes into the Miller capacitors.
     - error for an ADC that samples out of step with the chop clock
     - CH2's gate edges sloped to a few nanoseconds, with the longer overlap counted in the fold-node budget.
     - CH2 has gate nets of its own with edges of 3 ns to 5 ns (doc/failures/chop_drive_fold_edges.rst).
       chop_fold_excursion and chop_edge_departure are met at every corner.

Review of the plan's change after the first cut
------------------------------------------------

The plan's subsection "After the first cut" was read before it was built, by hand calculation, and five faults
were found. Each is fixed in the plan and covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - E1
     - Cascoded fold loads take the summing cascodes' headroom: at ff_hot and vdd - 0.2 V a bottom fold node
       lifted to about 0.5 V leaves the right NMOS cascode about 0.03 V of VDS.
     - loses gain and loop margin in both variants
     - The fold nodes keep vdd - 0.25 V and 0.3 V, the loads get length at unchanged overdrive, and only the
       pairs' drains are cascoded, with gates toward the far rail.
     - summing_headroom, the loop rows of both variants and every plain row are met. ugf_flatness, a stretch
       row, reads up to 22.1 % in the README results (signoff/pending, crossing_ugf_flatness).
   * - E2
     - Slow CH1 edges leave the 1 kOhm side's share on the pair gate, about 46 nA at a 5 ns edge.
     - blocks the bias current and chopped_follower near vdd
     - A MIM capacitor from inp to vss, sized by a run.
     - 40 pF (doc/failures/chop_input_current.rst). chop_input_bias_current at 1 kOhm and its 100 Ohm row are
       met except for a static leakage at ff_hot and 0.2 V, and chopped_follower misses near vdd (signoff/pending).
   * - E3
     - A longer CH2 overlap adds 2 t_ov / (T (R_on + 2/gm)) of fold-node conductance, unseen by the
       static-phase noise estimate.
     - blocks the 10 Hz noise and the offset budget, unseen
     - No overlap beyond CH1's dead time, and its share counted in the fold-node budget.
     - chop_fold_overlap (at most 5 ns, 2.2 ns to 3.0 ns) is met, the fold_conductance bench prints the
       overlap's share (0.15 uS to 0.21 uS) and chop_noise its noise share beside the folded and unfolded ones.
       chop_fold_conductance stays open for its static part (signoff/pending).
   * - E4
     - At 3.6 V every inverter of the drive holds 3.6 V across its gate, and CH1 holds 3.4 V.
     - oxide over its rating at 125 C
     - The chopper drive and switch gates between clamped levels, idle at 3.0 V.
     - device_voltage_margin is met for the plain amplifier. The clamp needs a voltage reference, so the
       chopped variant stays open (doc/failures/chop_drive_clamp.rst, signoff/pending).
   * - E5
     - CH2 keeps the fast edges that fail the excursion row, 56.6 mV at ff_hot.
     - fold devices leave saturation at an edge
     - CH2's gate edges sloped to a few nanoseconds, with the longer overlap counted in E3.
     - chop_fold_excursion (at most 17.4 mV) and chop_edge_departure (at most 0.94 mV) are met at every corner.
