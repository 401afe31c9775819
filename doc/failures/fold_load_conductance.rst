Fold-node conductance above its budget
======================================

Symptom
  The static output conductance of each fold node without its summing cascode stays above the 1.2 uS that the
  2.5 uS budget leaves beside the fold chopper's overlap. The figures below come from the plain follower's
  operating point on the extracted leaves of commit ccf31a4, each fold node then held by a source at its
  operating voltage with the cascode's source held apart, and a 10 mV sweep. They are from a development deck
  that is not kept. The larger of the left and right node is given, in uS.

  ========  ===========  ===========  ===========  ===========  ===========  ===========
  corner    dnl, 0.2 V   dnl, mid     dnl, vdd-0.2 dpl, 0.2 V   dpl, mid     dpl, vdd-0.2
  ========  ===========  ===========  ===========  ===========  ===========  ===========
  tt        1.51         2.49         6.14         14.1         9.01         4.95
  ss_cold   1.52         2.55         6.18         15.7         10.4         5.96
  ss_hot    2.21         3.38         7.84         12.0         7.09         3.73
  ff_hot    1.66         2.61         6.42         13.0         7.32         3.81
  ff_cold   1.15         2.05         4.85         15.0         10.2         5.95
  ========  ===========  ===========  ===========  ===========  ===========  ===========

  Before the change the same deck gave 2.6, 5.7 and 13.1 uS at dnl and 16.5, 9.8 and 4.3 uS at dpl at tt.

Cause
  The drain cascodes remove the pairs' share, so what is left is the loads. Where they carry their largest current
  (the bottom mirror up to about 95 uA near 0.2 V, the copies 56 uA near vdd - 0.2 V) the fixed rest voltages
  leave them only 0.08 V to 0.12 V above their vdsat, and there the output conductance comes from the end of the
  triode region and hardly falls with length. A single sg13_hv_nmos at 86 uA, 0.3 V and unchanged overdrive gave
  13.6 uS at 2 um, 8.1 uS at 4 um, 5.9 uS at 6 um and 4.8 uS at 8 um at tt, while a PMOS at 18 uA fell from
  0.83 uS to 0.23 uS. Length also costs elsewhere. The mirror's gates load fl_bot (fold_mirror_pole.rst), the
  copies' gates load ncopy (fold_copy_pole.rst), and the 12 uA PMOS bleeds (fold_oxide.rst) add to the mirror's
  current, so dpl near vdd - 0.2 V ends slightly above its old value.

Fix
  None within loads lengthened at unchanged overdrive. The budget needs more drain voltage for the loads at their
  rail currents, less overdrive, or a bottom mirror that does not carry the PMOS pair's current, and each of these
  touches the summing headroom, the noise or the Miller loop. The fold chopper's overlap alone is
  2 t_ov / (T (R_on + 2/gm_c)), 0.6 uS to 2.2 uS at dnl and 0.7 uS to 2.9 uS at dpl over t_ov of 5 ns to 15 ns and
  R_on of 330 Ohm to 650 Ohm with the cascodes' gm at tt, so at 15 ns of dead time dpl misses 2.5 uS even with no
  static share.
