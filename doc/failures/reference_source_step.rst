Supply ramp stopped at the reference pin
========================================

Symptom
  A supply-ramp transient stopped at 0.87 us with 'timestep too small' at the node ibias.
  Figures in this note come from development runs of the schematic, which are not kept.

Cause
  The bench's reference source was a behavioural current with a max() in its expression and no capacitance at
  the pin, so its derivative jumped while the reference diode was still off.

Fix
  The bench source got a smooth expression and a small capacitance at the pin, as a real reference source has.
  No change was needed in lr_bias.
