Floating middle nodes of the drive's PMOS stacks
================================================

Symptom
  In the non-overlap gates and the fold chopper's gates of lr_chop_drive, the node between two stacked PMOS
  floats while both are off, and a gate edge took it about 0.3 V beyond a rail (device_voltage, variant 1,
  development runs with signoff sim on 2026-12-26, which are not kept).

Attempt
  About 40 fF of MIM capacitor on each of the six middle nodes held them to about 0.1 V. With those
  capacitors the sign-off run of the working tree after commit 1bd3084 found no operating point for 30 of the
  78 chop_follow runs (timestep too small in the transient operating point, at tt and ff_cold), the fold
  conductance and noise benches failed at tt, and chop_switch fell back to a transient operating point at
  ff_hot in phase b.

Fix
  The capacitors were taken out again, and the overshoot of the middle nodes stays in device_voltage_margin
  for the chopped variant in signoff/pending, beside the clamped gate levels (Clamped gate levels of the
  chopper drive, in these notes).
