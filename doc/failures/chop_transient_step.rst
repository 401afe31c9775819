Transient stopped at a chop edge
================================

Symptom
  chop_follow at tt with the input at vdd - 0.2 V stopped at the chop edge at 8.4 us with a time step too
  small, and a run with the master clock generated inside the logic's simulation stopped at the first or
  second chop edge at every common mode.

Cause
  With a largest time step of 10 ns, the solver arrives at the chop edge from a long step, and the first time
  point inside the edge does not converge. A clock generated inside Icarus made it worse, because ngspice
  learns of the logic's output events only after it has passed them and must step back.

Fix
  The clock is an analog source bridged into the logic, so every clock edge is a break point of the analog
  solver, and the chopped transients limit the step to 5 ns. A run over four chop periods then took about
  2 minutes and 20 seconds of CPU time in a development run, twice the plan's estimate, so chop_follow averages
  over two whole periods, which gave the same offset within 0.01 uV at tt.
