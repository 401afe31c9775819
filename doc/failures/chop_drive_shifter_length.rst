Short level-shifter pull-downs across the whole supply
======================================================

Symptom
  The device-voltage bench of the chopped variant (``signoff sim signoff/laurel_rail.toml device_voltage
  --corner ff_hot`` on commit f14d4a1) read a margin of -1962 mV. Its worst device was the level shifter's
  pull-down xlnb, 4 um by 0.45 um, with 3.61 V from drain to source while its output was high, against the
  1.65 V allowed to an sg13_hv device below its rated length.

Cause
  The pull-downs were drawn short so that a gate at vdd_dig (1.08 V at the slow corners) could still
  overcome the cross-coupled pmos. Their drains swing over the whole supply, so they need the rated
  0.6 um like every other device of the drive.

Fix
  The pull-downs are 8 um by 0.6 um. At ss_cold and 1.08 V each carries 3.4 times the current of the
  pmos it fights (276 uA against 46 uA at tt), and the drive keeps its dead times at every corner
  (chop_drive on commit 1d3f0d0, 6.4 ns to 11.1 ns).
