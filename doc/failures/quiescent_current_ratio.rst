Output quiescent current high at tt
===================================

Symptom
  The first class-AB stacks gave 475 uA of output quiescent current at tt with the input at mid-supply, against
  the intended 400 uA.
  Figures in this note come from development runs of the schematic, which are not kept.

Cause
  The replicas were scaled from the output devices by the ratio of the currents alone (1/40 at 10 uA of stack
  current). The control transistors carry 15 to 17 uA rather than 15 uA, and the output devices and their
  replicas sit at different drain voltages, so the translinear loop settles above the ratio's value.

Fix
  The replicas were widened to 1/33 of the output devices (then xsp1 21 um and xsn1 10.5 um beside 700 um and
  350 um output devices), which gave 411 uA at tt. The ratio has stayed at 1/33 since.
  A project row holds the output quiescent current between 320 uA and 480 uA at tt, and a stretch row prints it at
  every corner.
