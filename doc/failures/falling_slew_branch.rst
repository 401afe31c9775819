Undershoot at the end of the falling slew
=========================================

Symptom
  The follower's falling edge ended its slew with an undershoot, where the rising edge had none (step bench,
  undershoot_mv and fl_top_drop_v). On the extracted core it was 5.8 mV at tt and 9.9 mV at ff_hot, with fl_top
  falling by 2.0 V and 2.6 V. The schematic without wire loads gave about 13 mV at tt in development runs, which
  are not kept.

Cause
  While the output falls, the NMOS pair steers its whole current into dnl, 51 uA to 54 uA once its source node
  has discharged. The left top sources give about 8 uA more than that, so the left cascode xpcl keeps conducting
  and the left branch carries about 8 uA, against 32 uA at rest. The floating source was a copy of the control,
  a PMOS and an NMOS between fl_top and fl_bot on the gate voltages vabp and vabn. Its NMOS (xfn) alone demanded
  more than those 8 uA, because its gate stays at vabn while fl_bot, the bottom mirror's gate, falls by about
  0.1 V with the mirror current. xfn therefore went into triode and fl_top collapsed onto fl_bot (0.64 V against
  2.62 V at rest, tt). When slewing ends, xpcl recharges fl_top by about 2 V, the bottom mirror's gate is short of
  that charge for about 20 ns, and the output shows it as the undershoot. The slow corners hide it, because their
  step ends on the PMOS pair and the output settles without overshoot.

  These currents were taken in a copy of the step bench with 0 V sources at the pins of lr_input and lr_classab,
  on the extracted leaves, which is not kept.

Fix
  The floating source is now xfp alone, 40 um wide at 1 um, twice the control's PMOS. It carries the whole branch
  at the control's voltage, so fl_top sits where it did at rest, and without an NMOS half it demands no current
  of its own. At 8 uA fl_top only falls by the change of VGS of xfp, about 0.2 V. The branch current, the
  class-AB stacks and Iq are unchanged, and so is every row on the branch current.

  The extracted core before and after, from
  ``signoff sim signoff/laurel_rail.toml step --corner tt,ss_cold,ss_hot,ff_hot,ff_cold -j 3``:

  ========  ====================  ====================  ===================  ===================
  corner    undershoot_mv before  undershoot_mv after   fl_top_drop_v before fl_top_drop_v after
  ========  ====================  ====================  ===================  ===================
  tt        5.836                 0                     1.979                0.189
  ss_cold   0.011                 0.004                 1.456                0.184
  ss_hot    0.0001                0.0001                1.752                0.235
  ff_hot    9.927                 0.021                 2.622                0.185
  ff_cold   2.647                 0.07                  1.677                0.174
  ========  ====================  ====================  ===================  ===================

  The falling edge now approaches its level from above without a kick, so it enters the 0.1 % band 5 ns to
  11 ns later at tt and the fast corners (settle_fall_us 0.166 us against 0.155 us at tt, 0.160 us against
  0.155 us at ff_hot), and the model's settling agreement at ff_hot moves from 8.6 % to 13.2 %
  (``signoff sim signoff/laurel_rail.toml model_step -j 3``), inside the specification's 15 %.

  A fixed top current of 42 uA, tried on the schematic before this cause was known, brought the undershoot from
  12.8 mV to 2.5 mV, which fits the cause, since it leaves the branch about 12 uA more during the slew. Through
  the class-AB loop it lowered Iq to about 250 uA, and it was not taken.

  Without xfn the left branch also loses less signal at fl_top near the unity-gain frequency, so the loop
  gain near vdd rises by 4 % at 12 MHz (ff_hot, vdd - 0.2 V), and the stretch row ugf_flatness reads
  20.33 %, 20.30 % and 21.43 % at tt, ss_hot and ff_hot against its 20 %
  (``signoff run signoff/laurel_rail.toml -j 3``). Every other row of both configurations is met.

Attempts
  1. xfn removed from the floating source and xfp widened from 20 um to 40 um. The undershoot is met at every
     corner, as in the table above, and ugf_flatness is missed at three corners.
