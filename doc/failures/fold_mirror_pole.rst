Longer bottom mirror against phase margin
=========================================

Symptom
  With the bottom mirror (xbl, xbr) at 180/4 instead of 90/2, the schematic's phase margin at ff_cold and
  vdd - 0.2 V fell from 67.9 deg to 55.5 deg and the unity-gain frequency from 17.1 MHz to 13.7 MHz
  (`signoff sim signoff/laurel_rail.toml loop --schematic --corner ff_cold,ff_hot,tt`). At 135/3 the extracted
  leaves on commit 2797245 gave 56.7 deg there, and the chopped variant's static phases 54.7 deg, which misses
  chop_phase_margin (`signoff sim signoff/laurel_rail.toml chop_loop`).

Cause
  The mirror's gates are on fl_bot, the diode node of the left branch. At unchanged overdrive the gate area grows
  with the square of the length, from 180 um2 to 720 um2 a device at 4 um, and the mirror's pole moves down
  towards the unity-gain frequency. It is lowest near vdd - 0.2 V, where the mirror carries only the fixed 30 uA.
  The rated-length summing cascodes pull the other way. With the old loads they alone left 5.5 dB of gain margin
  at ff_cold and 0.2 V on the schematic, against the project's 6 dB, and the slower mirror is what brought the
  margin back above 6 dB.

Fix
  The mirror stops at 123.75/2.75 and the NMOS summing cascodes (xncl, xncr) widen from 240 um to 320 um, which
  raises the gain margin at ff_cold and 0.2 V by about 0.3 dB. On the schematic at ff_cold the phase margin is then
  62.7 deg at vdd - 0.2 V and the gain margin 7.3 dB at 0.2 V. A mirror at 2.5 um gave 63.5 deg but only 6.5 dB
  of gain margin, and 400 um cascodes moved the falling step at tt onto a settling jump (232 ns against 161 ns).
