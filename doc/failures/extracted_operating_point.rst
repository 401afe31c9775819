Operating points of the extracted leaves at the cold corners
============================================================

Symptom
  The first sign-off run on the extracted leaves fell back to a transient operating point in the loop bench at
  ss_cold and mid-supply, the noise bench at ss_cold and the track bench at ss_cold and ff_cold. The swing bench
  at ss_cold came back with nan on every node and then spent over ten minutes in repeated fallbacks. The same
  decks converged on the schematic.
  Figures in this note come from development runs, which are not kept.

Cause
  The extraction has one device a finger and puts the whole diffusion of a net on one finger, so the leaves
  hold about 550 devices and many nodes that only capacitors and off dummies touch. Starting from zero, gmin
  stepping and source stepping both failed there. The fallback found the right state in some runs and a dead
  one in others (gm_in of 0.45 uS in one trial with more iterations).

Fix
  Both configurations set rshunt to 100 GOhm in their spice options, as the ugf_range bench already did for
  the schematic. Every run then converges without a fallback. Since the loop gain of a dead state could still
  pass for a figure, every deck bench now fails a run whose log shows a transient fallback (benches/op_check.py
  and the posts), and the command benches do the same.
