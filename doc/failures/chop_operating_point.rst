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

Two runs without an operating point at the cold corners
-------------------------------------------------------

Symptom
  After the fix above, two runs of the chopped benches still found no operating point. The run
  ``signoff sim signoff/laurel_rail.toml chop_follow --corner ss_cold --at vicm=0.2 --samples 0 -j 1`` failed
  source stepping, and its transient operating point stopped with a time step too small after 16 seconds. The
  run ``signoff sim signoff/laurel_rail.toml chop_loop --corner ff_cold --at vicm=vdd-0.2 --at phase=1
  --samples 0 -j 1`` failed the same way twice, once for the operating point and once for the ac analysis, and
  took four minutes to do so.

Cause
  ngspice's transient operating point starts with every node at 0 V and switches every source on at its full
  value in the first time step. In the chop_follow run the drive then stood in phase b although chop was low,
  with phase_b at 3.32 V and phase_bn at -0.39 V on a 3 V supply when the step collapsed. In the chop_loop run
  every node voltage apart from the sources read nan, and ngspice named ibias as the node in trouble.

  A supply ramp at the start of the chop_follow transient, as chop_start has, found the operating point at
  0 V at every corner but left the follower unsettled for the measurement. Where a current switch of the input
  stage is off, the boost tail that it feeds is held by leakage alone, and the ramp leaves that node far from
  its equilibrium. At tt and mid-supply the pmos boost tail stood at 1.97 V at the first chop edge and at
  1.07 V after 300 us, against 0.43 V at the operating point. Through the input gates its drift moved the
  input current by up to 1.5 nA within the microsecond before the first chop edge, and the offset at 0.2 V
  moved by 0.5 uV to 1.0 uV against the runs from an operating point.

Fix
  chop_follow sets every node of the drive to its phase-a level with .nodeset, since reset holds chop low at
  every corner, and sets the input and the output to vicm. Gmin stepping is enabled again, and the ss_cold run
  at 0.2 V now finds its operating point by dynamic gmin stepping and reads -10.61 uV of offset, -27.0 nA of
  bias current and 41.2 mV of fold-node excursion. The ss_cold runs at mid-supply and at
  vdd - 0.2 V still settle in time, as they did before, and give the same figures. The post takes its window
  only when the follower error has moved by less than 10 nV and the input current by less than 1 pA over the
  microsecond before the first rising chop edge. Runs from an operating point moved by at most 0.13 nV and
  0.015 pA there, and runs from the supply ramp by at least 44 nV and 440 pA.

  Gmin stepping now finds the operating point before source stepping at 0.2 V at every corner and at vdd - 0.2
  V at tt, ss_hot and ff_hot. Source stepping still finds it at mid-supply and at ff_cold and vdd - 0.2 V,
  whose figures stay the same (-9.3094 uV against -9.3095 uV at tt and mid-supply). Where gmin stepping took
  over, the offset moves by up to 0.40 uV and the bias current by up to 0.2 nA, which is the spread that
  reltol = 1e-4 leaves on the leakage-held tails. With reltol = 1e-5 both methods give -5.605 uV at tt and 0.2
  V, against -5.808 uV from source stepping and -6.092 uV from gmin stepping at 1e-4.

  chop_loop keeps its methods and ramps every source up from 0 V over the first 2 us of its transient
  operating point. It sets the ramp with the optran command, because .option optran ignores the ramp time. The
  ff_cold run in phase b at vdd - 0.2 V then finds its operating point in 38 seconds and reads 104.17 dB,
  17.50 MHz, 63.35 degrees of phase margin and 8.22 dB of gain margin. The ramp leaves the boost tails off
  their equilibrium here too. Forced on the same corner in phase a, it gave 63.29 degrees and 8.24 dB against
  63.02 degrees and 8.26 dB from the operating point, so this run reads about 0.3 degrees high and 0.03 dB low.
  The runs that found their operating point by source stepping are unchanged. The ss_cold runs in phase a,
  which settled in time before as well, moved by at most 0.06 degrees and 0.012 dB.

Cascoded pair drains
  With the pairs' drains cascoded and the fold chopper's own gate nets in the drive, source stepping no longer
  found the chopped follower's operating point. Through a transient operating point without a ramp, 30 of the
  78 chop_follow runs stopped on a time step too small at tt and ff_cold (the sign-off run of the working tree
  after commit 1bd3084), and with the sources ramped over 2 us, 4 of the 48 mismatch samples at tt still did
  (the clean-clone run of .ci/run on commit aa5cf1a). chop_follow now goes straight to the transient operating
  point from its nodesets, without gmin or source stepping and without a ramp (optran 0 0 0), which found the
  operating point of a failing sample at once. chop_noise and fold_conductance ramp their sources over 2 us and
  found it at every corner in that run. The gate-level follower (chop_follow_gates) found it with none of these
  methods at tt, so its row stays open in signoff/pending.

  Three more tries on the gate-level follower at tt, in development decks on 2026-12-26 that are not kept: the
  nodesets of chop_follow with a transient operating point without a ramp stopped on a time step too small at
  ibias; with the KLU solver and a 5 us ramp the matrix went singular inside a resistor of the drive; with the
  default solver and a 5 us ramp over 20 us the operating point was found, and with reset held to 2 us so that
  the follower could settle before the first chop edge, the transient then stopped at 9.99 us on a time step
  too small at a falling clock edge inside the logic, after 22 minutes. The committed deck keeps its source
  stepping and stops at the operating point; chop_follow_gates_error stays open in signoff/pending.

Transient operating point without a ramp
  Straight to the transient operating point without a ramp (optran 0 0 0), chop_follow stopped on a time step
  too small at ss_hot and 0.2 V, and at ff_hot at 0.2 V and mid-supply the follower's input current still moved
  by 7.5 pA and 30 pA over the microsecond before the first chop edge, so the post refused those runs (the
  clean-clone run of .ci/run on commit 264d33d). At trtol 1, to which ngspice lowers the time-step tolerance
  for XSPICE devices, the ff_hot run at 0.2 V found no operating point at all. At ff_hot the slow part is the
  floating source of the idle NMOS boost pair and the diode node of the PMOS current switch's mirror, which a
  transient operating point leaves off their leakage equilibrium, with a time constant of about 15 us.

  chop_follow now uses source stepping again with the ramped transient operating point as its fallback, at
  trtol 7. In development runs on 2026-12-26 of the decks of the run on 264d33d, this found the operating point
  at ss_hot and 0.2 V, left the follower settled at ff_hot, and found it in the two tt samples at vdd/2 and
  vdd - 0.2 V that had failed while trtol was 1. In the clean-clone run of .ci/run on commit 0101888 source
  stepping found a true operating point at tt, the hot corners and 39 of the 48 mismatch samples, the ramped
  transient one found the rest, and all 78 runs were settled.
