Undershoot at the end of the falling slew
=========================================

Symptom
  The follower's falling edge ended its slew with an undershoot, where the rising edge had none (step bench,
  undershoot_mv and fl_top_drop_v). On the extracted core it was 5.8 mV at tt and 9.9 mV at ff_hot, with fl_top
  falling by 2.0 V and 2.6 V. The schematic without wire loads gave about 13 mV at tt in development runs, which
  are not kept.

  ========  =============  =============
  corner    undershoot_mv  fl_top_drop_v
  ========  =============  =============
  tt        5.836          1.979
  ss_cold   0.011          1.456
  ss_hot    0.0001         1.752
  ff_hot    9.927          2.622
  ff_cold   2.647          1.677
  ========  =============  =============

  The figures come from ``signoff sim signoff/laurel_rail.toml step --corner tt,ss_cold,ss_hot,ff_hot,ff_cold -j 3``.

Cause
  While the output falls, the NMOS pair steers its whole current into dnl, 51 uA to 54 uA once its source node
  has discharged. The left top sources give about 8 uA more than that, so the left cascode xpcl keeps conducting
  and the left branch carries about 8 uA, against 32 uA at rest. The floating source is a copy of the control, a
  PMOS (xfp) and an NMOS (xfn) between fl_top and fl_bot on the gate voltages vabp and vabn. xfn alone demands
  more than those 8 uA, because its gate stays at vabn while fl_bot, the bottom mirror's gate, falls by about
  0.1 V with the mirror current. xfn therefore goes into triode and fl_top collapses onto fl_bot (0.64 V against
  2.62 V at rest, tt). When slewing ends, xpcl recharges fl_top by about 2 V, the bottom mirror's gate is short of
  that charge for about 20 ns, and the output shows it as the undershoot. The slow corners hide it, because their
  step ends on the PMOS pair and the output settles without overshoot.

  These currents were taken in a copy of the step bench with 0 V sources at the pins of lr_input and lr_classab,
  on the extracted leaves, which is not kept.

Fix
  A clamp NMOS (xcl, 10 um at 1 um) runs from vdd to fl_top with its gate on vdd and its body on vss. At rest
  fl_top sits 0.45 V to 0.8 V below vdd, well under the clamp's threshold with its source that high, so xcl
  carries no current and every small-signal figure is as before. While xfn is in triode, xcl supplies what xfn
  demands beyond the branch and holds fl_top near vdd - 1 V, so fl_top falls by 0.47 V to 0.73 V and the recovery
  no longer kicks the bottom mirror. The clamp current reaches the bottom mirror through xfn, which lowers the
  falling slew rate by 7 % to 14 % (9.38 V/us to 8.24 V/us at ff_hot). No row bounds the slew rate.

  ========  =============  =============  ============  ==============  ========================
  corner    undershoot_mv  fl_top_drop_v  ugf_flatness  model_settling  slew_v_us
  ========  =============  =============  ============  ==============  ========================
  tt        0              0.572          18.52 %       4.73 %          7.50
  ss_cold   0.0026         0.467          16.95 %       3.20 %          6.67
  ss_hot    0              0.589          18.56 %       5.35 %          6.39
  ff_hot    0.007          0.726          18.87 %       5.34 %          8.24
  ff_cold   0.1026         0.486          15.70 %       7.40 %          8.61
  ========  =============  =============  ============  ==============  ========================

  The figures come from ``signoff sim signoff/laurel_rail.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot,ff_cold
  --samples 0 -j 3`` with the benches step, ugf_range and model_step, on the extracted leaves. slew_v_us is the
  slower of the two edges, now the falling one. Before the clamp, ugf_flatness read 18.57 %, 16.99 %, 18.61 %,
  18.95 % and 15.76 %, model_settling at most 8.58 % (ff_hot) and slew_v_us 8.41, 7.44, 7.39, 9.38 and 9.29
  V/us.

  The follower_settling row holds with a wide margin, and the step bench prints fl_top_drop_v and undershoot_mv
  so that any change shows.

Attempts
  A fixed top current of 42 uA, tried on the schematic before the cause was known, brought the undershoot from
  12.8 mV to 2.5 mV, since it leaves the branch about 12 uA more during the slew. Through the class-AB loop it
  lowered Iq to about 250 uA, and a higher branch current also moves the core rows summing_branch_current and
  classab_quiescent_current, whose benches hold the branch at 30 uA.

  1. xfn removed from the floating source and xfp widened from 20 um to 40 um at 1 um, so xfp carries the whole
     branch at the control's voltage. The step bench gave an undershoot of 0 mV, 0.004 mV, 0.0001 mV, 0.021 mV
     and 0.07 mV (tt, ss_cold, ss_hot, ff_hot, ff_cold) with fl_top falling by 0.17 V to 0.24 V. With
     ``signoff run signoff/laurel_rail.toml -j 3`` and ``signoff run signoff/laurel_rail_core.toml -j 3`` every
     row was met except ugf_flatness, at 20.33 %, 20.30 % and 21.43 % at tt, ss_hot and ff_hot against 20 %.
     Without xfn the impedance at fl_top falls from 11.5 kOhm to 3.4 kOhm (ff_hot, vdd - 0.2 V), the left branch
     lags the right one by 6 degrees less at 12 MHz, and the UGF near vdd rises by up to 4.5 %. model_settling
     rose from 8.6 % to 13.2 % at ff_hot, because the falling edge now approaches its level without the kick and
     enters the band about 5 ns later. The cells were set back.
  2. Attempt 1 with a gate capacitor of about 0.8 pF on fl_top (NMOS 40 um at 4.5 um, source and drain on vss),
     to put back the lag of the left branch. The step bench gave 0 mV, 0.0003 mV, 0 mV, 0.011 mV and 0.042 mV, and
     ugf_flatness read 17.76 %, 16.68 %, 18.84 %, 18.03 % and 13.69 % (same corner order). model_settling was
     missed at 18.49 % (ff_hot) and 15.10 % (ff_cold), with 14.68 % at tt, because the transistors' falling edge
     at ff_hot settled in 0.162 us against 0.132 us for the fitted model. The phase margin near vdd fell by 4 to
     5 degrees (59.9 degrees at ff_cold) and loop_gain_margin to 6.16 dB (ff_cold, 0.2 V). In a sweep of an
     ideal capacitor with lr_classab as a schematic, which is not kept, ugf_flatness at ff_hot needed about
     0.5 pF to reach 20 %, which interpolates to about 16 % for model_settling, so no capacitor value meets both.
     The cells were set back.
  3. The clamp described under Fix, with xfn and the floating source as they were. Every row that the benches
     step, ugf_range, model_step, loop, track, quiescent and headroom and the core configuration (``signoff run
     signoff/laurel_rail_core.toml -j 3``) judge was met before and is still met. Kept.

  The rows below give the value nearest the limit over the corners and common modes, or the range where both
  bounds matter, before and after the clamp, from the
  same commands on the extracted leaves (loop, track, quiescent and headroom benches, and ``signoff run
  signoff/laurel_rail_core.toml -j 3`` for the last four rows).

  ==========================  ======================  ======================
  row                         before                  after
  ==========================  ======================  ======================
  follower_settling           0.2076 us               0.2227 us
  phase_margin                65.01 deg               64.88 deg
  loop_gain_margin            6.419 dB                6.424 dB
  open_loop_gain              87.33 dB                87.33 dB
  unity_gain_frequency        8.601 MHz               8.601 MHz
  quiescent_current (tt)      407.87 uA               407.87 uA
  quiescent_current_corners   362.34 to 443.05 uA     362.34 to 443.08 uA
  classab_current_flatness    8.244 %                 8.244 %
  follower_range              0.0337 mV               0.0337 mV
  summing_headroom            9.77 mV                 9.77 mV
  model_settling              8.58 %                  7.40 %
  summing_branch_current      30.46 to 31.13 uA       30.46 to 31.13 uA
  classab_quiescent_current   403.38 to 448.54 uA     403.38 to 448.54 uA
  core_phase_margin           64.86 deg               64.74 deg
  core_gain_margin            6.365 dB                6.370 dB
  ==========================  ======================  ======================

  At rest xcl carries at most 2.4 pA, with a threshold of 1.08 V at ff_hot against its 0.46 V to 0.55 V of
  gate-source voltage.
