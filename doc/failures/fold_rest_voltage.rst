Fold nodes moved by the rated-length cascodes
=============================================

Symptom
  With the summing cascodes at the kit's rated lengths (xpcl, xpcr from 0.4 um to 0.5 um, xncl, xncr from 0.45 um
  to 0.6 um) on the old cascode biases, the follower's operating point at tt put dnl and dnr 22 mV to 24 mV
  higher (3.068 V to 3.072 V against 3.045 V to 3.048 V) and dpl and dpr 26 mV to 28 mV lower (0.274 V to 0.276 V
  against 0.301 V to 0.303 V). The figures come from the fold-node operating points of development runs of the
  schematic, which are not kept.

Cause
  At equal width the longer gates need more gate voltage for the same 30 uA, and the fold nodes sit one cascode
  gate-source voltage from vbcp and vbcn. A lower dpl takes the bottom mirror, already within about 0.1 V of its
  vdsat near vss, closer to the triode region, and a higher dnl does the same to the top sources and copies.

Fix
  The cascodes keep their width, because a wider gate would add to the fold nodes' capacitance, and the bias
  diodes moved instead: xdcp from 16.5 um to 13 um and xdcn from 3.4 um to 2.8 um. dnl then sat at 3.040 V to
  3.043 V and dpl at 0.303 V to 0.305 V at tt, and at 3.295 V to 3.300 V and 0.357 V to 0.358 V at ff_hot, within
  a few millivolts of the old rest voltages. When the NMOS cascodes later widened to 320 um for gain margin
  (fold_mirror_pole.rst), dpl rose by about 12 mV and xdcn went to 3.0 um.
