Quiescent current raised by the longer top sources and the bleeds
=================================================================

Symptom
  On commit 0471c67 the extracted leaves gave a quiescent current of 481.5 uA at tt and 511.8 uA at ff_hot,
  against 480 uA (`signoff sim signoff/laurel_rail.toml quiescent`). With the top sources at 4 um but without the
  bleeds it had been 440.8 uA and 470.3 uA.

Cause
  The top sources (xtl, xtr) mirror the 2 um diode that makes vbp. At 4 um and the same width-to-length ratio they
  gave about 29 uA instead of 31 uA, and the NMOS bleeds through the drain cascodes take another 2 uA from each
  summing branch. The class-AB control then runs on less current, and the output stack sets a larger quiescent
  current against it.

Fix
  The top sources went to 180/3.5, which gives about 33.7 uA at tt and puts the branch back near its 30 uA. On the
  schematic the quiescent current became 403.3 uA at tt and 433.0 uA at ff_hot. The summing block bench
  (benches/block_summing.sp) now draws the bleeds' currents at the fold nodes as well, so that its branch row
  sees the same rest current as the amplifier.
