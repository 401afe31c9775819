Long load fingers beyond the well tie
=====================================

Symptom
  The first drawing of the longer loads put the top sources (xtl, xtr) in fingers of 18 um and the pair-current
  copies (xkd, xkl, xkr) in fingers of 37.5 um, so that each crossed row stayed inside the channel at 4 um.
  `signoff run signoff/laurel_rail_core.toml` then failed DRC on lr_summing and lr_core with 52 LU.a faults
  (P+ active more than 20 um from an N-well tie), one for each finger of those four rows.

Cause
  Each row has its well tie only below it, under its metal2 tracks, and the active starts 3.3 um above the tie.
  A finger longer than about 16.7 um then reaches beyond 20 um from it.

Fix
  The top sources were drawn in fingers of 15 um (ng=12) and the copies in fingers of 12.5 um (ng=24), in three
  crossed row pairs of twelve fingers each, every pair with its own centroid. The same configuration then passed
  DRC, LVS and extraction. The copies later went back to 2 um and their old rows (fold_copy_pole.rst).
