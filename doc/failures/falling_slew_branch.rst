Undershoot at the end of the falling slew
=========================================

Symptom
  The follower's falling edge ends its slew with an undershoot, where the rising edge has none (step bench,
  undershoot_mv and fl_top_drop_v). On the extracted core it is 5.8 mV at tt and 9.9 mV at ff_hot, with fl_top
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
  None in this cut. Removing xfn and doubling xfp removes the undershoot at every corner (attempt 1) but misses
  the stretch row ugf_flatness at three corners. Without xfn the impedance at fl_top falls from 11.5 kOhm to
  3.4 kOhm (ff_hot, vdd - 0.2 V), the left branch lags the right one by 6 degrees less at 12 MHz, and the loop
  gain near vdd rises by 4 % at 12 MHz. Only part of that rise is explained by the lag at fl_top. A floating
  source that keeps no current of its own will need the unity-gain frequency near vdd brought back by at least
  1.2 % at ff_hot, or the input stage's plateaus moved closer together.

  A fixed top current of 42 uA, tried on the schematic before this cause was known, brought the undershoot from
  12.8 mV to 2.5 mV, which fits the cause, since it leaves the branch about 12 uA more during the slew. Through
  the class-AB loop it lowered Iq to about 250 uA. Any higher branch current also moves the core rows
  summing_branch_current and classab_quiescent_current, whose benches hold the branch at 30 uA.

  The follower_settling row holds with a wide margin, and the step bench prints fl_top_drop_v and undershoot_mv
  so that any change shows.

Attempts
  1. xfn removed from the floating source and xfp widened from 20 um to 40 um at 1 um, so xfp carries the whole
     branch at the control's voltage. The step bench gave an undershoot of 0 mV, 0.004 mV, 0.0001 mV, 0.021 mV
     and 0.07 mV (tt, ss_cold, ss_hot, ff_hot, ff_cold) with fl_top falling by 0.17 V to 0.24 V. With
     ``signoff run signoff/laurel_rail.toml -j 3`` and ``signoff run signoff/laurel_rail_core.toml -j 3`` every
     row was met except ugf_flatness, at 20.33 %, 20.30 % and 21.43 % at tt, ss_hot and ff_hot against 20 %.
     model_settling rose from 8.6 % to 13.2 % at ff_hot, because the falling edge now approaches its level
     without the kick and enters the band about 5 ns later. The cells were set back.
