Fold-node kicks from the fold chopper's edges
=============================================

Symptom
  On commit f14d4a1 the chopped follower at mid-supply (``signoff sim signoff/laurel_rail.toml chop_follow
  --corner tt,ff_hot,ff_cold --at vicm=vdd/2 --samples 0``) moved its fold nodes by 49.2 mV (tt), 56.6 mV
  (ff_hot) and 50.7 mV (ff_cold) at the chop edges, against the 50 mV of chop_fold_excursion, and its
  output left its static level by 5.1 mV, 9.6 mV and 5.3 mV within 300 ns of every edge.

Cause
  The fold chopper (CH2) was driven by the input chopper's phase nets, whose edges of about 1 ns drove a
  current through the switches' overlap capacitance into the fold nodes. Its overlap was the input
  chopper's whole dead time.

Fix
  CH2 has gate nets of its own (fold_a, fold_b, fold_an, fold_bn), driven through about 20 kOhm (pmos
  gates) and 36 kOhm (nmos gates) of rppd, with edges of 3.0 ns to 5.3 ns at every corner.

  Where CH2 swaps within the dead time matters. Gate nets taken straight from the level shifter's stop
  signals swapped CH2 as the input chopper broke, which held the excursion to 23 mV to 30 mV but moved the
  chopped offset without mismatch from -9.3 uV, -20.5 uV and -13.3 uV to -29.9 uV, -50.8 uV and -24.4 uV,
  because the input chopper's charge at its make edge then reached the output after CH2 had swapped.
  All four nets from one stop signal shortened the overlap to 1.6 ns to 2.8 ns but raised the excursion
  to 35 mV (tt) and 44 mV (ff_hot). A nor latch set by gate_b and reset by gate_a swapped CH2 as the input
  chopper made, but the follower's operating point was then found neither by source stepping nor in time
  at tt and ff_cold.

  Nets that make as the input chopper breaks and break just before it makes, with an overlap of 0.87
  to 0.96 of the dead time, left the excursion at 32 mV and the output departure at 4.3 mV to 5.2 mV at
  ff_hot, with a 20 pF trial capacitor from inp to vss, where the next path's turn-on and the last
  path's turn-off lay about 7 ns apart.

  CH2 now swaps from gate and late signals without a latch, so both its paths conduct from about 1 ns
  before the input chopper makes until after that edge, for 2.1 ns to 3.0 ns, inside dead times of
  6.4 ns to 11.1 ns (chop_drive on commit 1d3f0d0). At mid-supply the excursion is 7.9 mV (tt), 13.0 mV
  (ff_hot) and 8.8 mV (ff_cold), the chopped offset without mismatch -9.4 uV, -1.3 uV and -17.0 uV, and the
  output departs from its static level by 1.8 mV, 3.9 mV and 1.3 mV. At ff_hot near the rails, without an
  input capacitor, the input chopper's edge charge through the 1 kOhm source gives -201 uV and 167 uV of
  offset and 45 mV and 75 mV of excursion. With the 20 pF trial capacitor the excursion at ff_hot is
  20.1 mV, 16.4 mV and 16.8 mV (0.2 V, mid-supply, vdd - 0.2 V), the offset -18.0 uV, -25.7 uV and
  -38.7 uV, and the departure 2.5 mV, 0.83 mV and 3.8 mV.
