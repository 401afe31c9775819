Dead operating points in the common-mode sweep
==============================================

Symptom
  With 57 common modes, four operating points of the ugf_range bench at ss_cold (near 1.04 V and 1.55 V) came
  back with a loop gain of -157 dB, and the measure stopped the run.
  Figures in this note come from development runs of the schematic, which are not kept.

Cause
  Those points lie inside the pair hand-overs, where the switch mirrors and the ncopy diode carry almost no
  current. Starting from zero, gmin stepping and source stepping both failed there, and ngspice's fallback left
  a state with the loop open. The DC sweep of the track bench, which continues from one point to the next,
  found the right state at the same common modes.

Fix
  The bench sets rshunt to 100 GOhm, a conductance to ground at every node that is far below the devices'
  own leakage, and every point then converges. The measure still rejects a loop gain below unity at the
  lowest frequency, so a dead state cannot pass as a figure.
