Operating point of the chopped variant
======================================

Symptom
  With lr_chop_drive in the circuit, the static-phase loop bench failed to find an operating point at several
  corners. Dynamic and true gmin stepping and source stepping all failed, and the transient operating point
  that ngspice tries last stopped with a time step too small or ended with the output at a rail. The same
  amplifier with its phase lines on ideal sources converged within seconds at every corner, and so did the
  drive alone with the choppers as its load. Figures in this note come from development runs, which are not
  kept.

Cause
  Two things added up. The drive is a chain of about twelve inverting stages with a level shifter, and gmin
  stepping of the kit's compact models found no path through it, while source stepping failed wherever the
  thick-oxide inverters of the drive's input side, at vdd_dig scaled down, stopped conducting. The loop
  bench then broke its loop with a 1 TH inductor, which holds the inverting input for the whole 10 us of a
  transient operating point, so that method settled the output at a rail.

Fix
  The input side of the drive uses the kit's 1.2 V devices, as the standard cells at vdd_dig do, which let
  source stepping find the operating point at most corners. The chopped loop bench opens the follower loop
  with a series source at the inverting input instead of the inductor, which gives the same loop gain
  within 0.2 dB of gain margin at tt and leaves the loop closed for every operating-point method. The
  chopped benches skip gmin stepping and accept ngspice's transient operating point where source stepping
  fails, but each run must then show a follower error below 5 mV at its operating point
  (require_follower_operating_point in measure/runlog.py), which a latched or half-settled state does not.
  The plain amplifier's benches keep the stricter rule of no transient operating point at all.
