Chopped offset from the fold chopper's switching charge
=======================================================

Symptom
  With the fold chopper (CH2) sized to the plan's 150 Ohm (80 um PMOS, 28 um NMOS) the chopped follower read
  143 uV of offset at tt and mid-supply with no mismatch, against the 20 uV of chopped_follower, and its
  output jumped by 45 mV for about 100 ns at every chop edge. Figures in this note come from development runs,
  which are not kept, unless a run is named.

Cause
  CH2 makes before it breaks. When phase a falls, the phase-b switches turn on and draw their channel charge
  from every fold node at once, which moved dnl, dnr and the cascode sources by about 100 mV for the 11 ns of
  the dead time. The cascodes turn that common-mode step into a drop of both branch currents, so both output
  gates turn on harder, unevenly, and the output takes a glitch of the same sign at both edges. Its area did
  not cancel over a period. Half-size dummy switches on every fold node over-compensated (-110 uV at 40 um,
  -176 uV at 80 um), and a CH2 driven with a 0.5 ns overlap inside the dead time still gave -45 uV, because
  the input chopper's own charge then reached the output unchopped.

Fix
  CH2 is 16 um (PMOS) and 6 um (NMOS) wide, 330 Ohm to 650 Ohm in series with the cascode sources over
  the corners (chop_switch bench, the clean-clone run on commit 23bcc39),
  which gave 17 uV at tt before the drive's output edges were slowed. The plan's 150 Ohm was a budget for
  the loop in each static phase, and the chop_loop rows hold that loop in all 30 runs. The drive's output
  inverters were then narrowed to give edges of about 1 ns to 1.2 ns (10 % to 90 %), because 0.5 ns edges
  kicked the fold nodes by 77 mV through the switches' overlap capacitance against the 50 mV of D1; after
  that change the fold-node excursion read 39 mV to 49 mV at tt. chopped_follower is met at tt at 0.2 V and
  mid-supply and missed near vdd, where the input bias current through the 1 kOhm source dominates
  (signoff/pending).
