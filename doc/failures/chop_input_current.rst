Input bias current of the chopped variant
=========================================

Symptom
  The first transistor cut of the chopped variant drew -29.0 nA to 65.7 nA through the 1 kOhm source over the
  corners, largest near the rails, against the 5 nA of chop_input_bias_current (the clean-clone run of .ci/run
  on commit 5640f55). Its static part was about 0.1 nA. Figures in this note come from development runs of
  chop_follow with signoff sim on 2026-12-26, which are not kept, unless a run is named.

Cause
  At each edge an input chopper gate's channel charge leaves partly to its source side and partly to the pair
  side, and the next gate to close on that pair node draws the charge back from its own source. Over a period
  the charge taken from inp is the channel charge times the difference between the shares that return to inp's
  side and to inn's. inn is the output, about 100 Ohm on the edge's time scale, and inp was the 1 kOhm source.
  The half-size dummies on the pair side cannot change those shares.

Fix
  A MIM capacitor from inp to vss in lr_core_chop makes inp as stiff as the output on the edge's time scale.
  At 20 pF the current read -1.0 nA, 1.2 nA and 5.7 nA at tt and 0.2 V, mid-supply and vdd - 0.2 V, and 0.7 nA
  to 4.5 nA through a 100 Ohm source. At 40 pF it read 1.2 nA and 3.5 nA at tt and 3.9 nA at ff_hot at
  mid-supply and vdd - 0.2 V, and the follower error near vdd fell from -41.8 uV to 10.4 uV at tt. The
  capacitor is 40 pF, four squares of 81.6 um, and the datasheet states it as the variant's input capacitance.

  The capacitor also low-passes the 1 kOhm source of the noise bench at 4 MHz, and the chopped estimate, which
  folds the input-referred density down from the chop harmonics up to 100 MHz, rose from 11.2 nV/rtHz to
  18.4 nV/rtHz of folded noise at 10 Hz at ss_hot. chop_noise now drives inp through 1 Ohm, so its density is
  referred to the amplifier's own input, and the folded share read 11.2 nV/rtHz again.

Static leakage at ff_hot
  At ff_hot and 0.2 V the current still reads about -7 nA (the clean-clone run of .ci/run on commit aa5cf1a),
  and nearly all of it is static. An operating point of lr_chop_in alone at ff, 125 C and 3.6 V, both inputs at
  0.2 V and phase a held (a development deck that is not kept), draws 6.96 nA from each input, all of it
  returning through vdd: the leakage of the PMOS switches and dummies into their wells, which sit at vdd, 3.4 V
  above their diffusions. Two changes were tried on that deck. Gates clamped to 3.3 V in place of 3.6 V
  gave 6.00 nA, so clamped levels alone do not meet 5 nA. Without the pair-side dummies it read 4.64 nA,
  which leaves too little for the edges' share, and the dummies hold the pair gates' spikes. What is left is
  less PMOS diffusion at the inputs, or wells that follow the input, which needs the wells' own junction to the
  substrate in the model; the schematic's devices do not carry it.

Follower error near vdd
  chopped_follower misses at vdd - 0.2 V: -24.8 uV at tt, -20.7 uV at ss_cold, -24.2 uV at ss_hot and -30.6 uV
  at ff_hot against +-20 uV (the clean-clone run of .ci/run on commit 0101888). The mean of the two static
  phases there is -4.6 uV to -7.1 uV and the input current, 1.9 nA to 2.9 nA, would move the output by +2 uV to
  +3 uV through the 1 kOhm source, so about -15 uV to -23 uV comes from what the edges leave in the period
  average: the output departs from its static level by 2.2 mV to 4.6 mV after an edge there, against 0.5 mV to
  0.9 mV at mid-supply. The first cut read -25 uV to -60 uV there (the clean-clone run of .ci/run on commit
  5640f55). Three changes bore on it: the 20 pF input capacitor; the 40 pF one, which took it from -41.8 uV to
  10.4 uV at tt in the development runs above; and then CH2's own sloped gate nets with the fold nodes' new loads
  and cascodes (chop_drive_fold_edges.rst), after which it reads as above. Which edge and which switch leave the
  remainder near vdd is not yet separated.
