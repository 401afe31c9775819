Undershoot at the end of the falling slew
=========================================

Symptom
  The follower's falling edge ends its slew with an undershoot, where the rising edge has none, and its settling
  time is the worse of the two (step bench, settle_fall_us and undershoot_mv). On the extracted core it is
  5.8 mV at tt, with fl_top falling by 2.0 V, in the sign-off run that README.md names. The schematic without
  wire loads gave about 13 mV in development runs, which are not kept.

Cause
  While the output falls, the NMOS pair steers its whole tail, 50 uA to 57 uA with the discharge of its source
  node, into dnl. The left top sources give about 55 uA (30 uA fixed and half the NMOS pair current), so the
  left cascode xpcl cuts off and the left branch loses its current. fl_top falls by about 2 V, to fl_bot
  (step bench, fl_top_drop_v). When slewing ends, fl_top is recharged through xpcl and the floating copy, and
  the gate of the bottom mirror (fl_bot) steps by about 60 mV, which the output shows as the undershoot. On the
  rising edge the pair steers its tail into dnr instead, whose branch drives the output and slews in any case,
  and the left branch keeps its current.

Fix
  None in this cut. A fixed top current above the pair's slewing current keeps the branch alive: at 42 uA the
  schematic's undershoot fell from 12.8 mV to 2.5 mV, but the branch current sets the class-AB control's current, and Iq fell to about
  250 uA, below the 320 uA of the quiescent_current row. The cure needs the class-AB replicas resized with the
  branch current and the summing noise share rechecked. The follower_settling row holds with a wide margin, and
  the step bench prints fl_top_drop_v and undershoot_mv so that any change shows.
  The trial figures come from development runs of the schematic, which are not kept.
