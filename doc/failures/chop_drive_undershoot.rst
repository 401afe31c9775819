Drive nodes below vss at the chop edges
=======================================

Symptom
  In the same run as the short pull-downs (device_voltage at ff_hot on commit f14d4a1) the level
  shifter's outputs went 0.355 V (shift_a) and 0.338 V (shift_b) below vss about 1 ns after a chop edge,
  and the delayed phases late_a and late_b went 0.244 V below vss. The gates they drive then saw up to
  3.96 V, and the nodes broke the 0.1 V beyond a rail that the ratings allow.

Cause
  When one shifter output falls, the other is held low only by its own pull-down, which is turning off at
  the same moment. The falling output drove the gate of the other side's 1 um by 2 um load pmos, whose
  gate area coupled the fall into the released node, and the input buffer's 30 ps edges switched the
  pull-down off before the coupled charge was gone. In the non-overlap gates, a falling gate_a or gate_b
  coupled through the stacked devices into the late signal of the other phase, which a 1 um nmos held low.

Fix
  The load pmos keep their strength at a quarter of the gate area (0.5 um by 1 um), the pull-down gates are
  fed through about 40 kOhm of rppd so that a releasing pull-down still conducts while the other output
  falls, and the late inverters are three times wider. A drive-only transient at ff_hot then left the
  shifter outputs 0.076 V and the late signals 0.07 V below vss, and device_voltage at ff_hot on commit
  1d3f0d0 finds no node of the drive at vdd beyond a rail by more than 0.1 V.
