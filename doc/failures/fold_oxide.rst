Floating pair drains and output gates beyond the oxide rating
=============================================================

Symptom
  On commit 2797245 the plain follower's device_voltage at ff_hot read a margin of -138.6 mV (`signoff sim
  signoff/laurel_rail.toml device_voltage --corner ff_hot`), against -1422.1 mV before the drain cascodes. Three
  cases were left. The PMOS pairs held 3.44 V gate to drain just before the input left vdd, with their drains
  (apl, apr) at 0.16 V. The NMOS drain cascodes' sources (anl, anr) rose 0.24 V above vdd while the output slewed
  up to vdd. The output pair held 3.44 V (xmn, gate to drain) and 3.38 V (xmp, gate to source) with the input at
  vdd, where gp had fallen to 0.22 V and gn to 0.16 V.

Cause
  A pair that is off leaves its drain cascode without current, so the node between them floats. The NMOS pair's
  gate-drain capacitance then charges anl and anr from the rising output, and apl and apr leak down towards vss.
  With the input at vdd the output cannot follow it, and the loop drives both output gates down until the summing
  cascodes leave saturation.

Fix
  Each drain cascode carries a bleed, 2 uA into vss on the NMOS side and 12 uA from vdd on the PMOS side. A clamp
  (xcg in lr_classab, gate on vabn) holds gp near vabn - vt, well below its lowest level in operation, and the
  class-AB control then holds gn at its own lowest level. The PMOS bleed needed three tries. At 2 uA the
  schematic still held apr at 0.27 V, 3.33 V below the gate. At 6 uA the schematic met the rating, but the
  extracted leaves on commit c42a041 gave -31.5 mV, with the PMOS pair on the output side at 3.33 V gate to drain
  10 ns after the input left vdd. At 12 uA the extracted leaves on commit ccf31a4 give +2.1 mV at ff_hot, where
  that pair holds 3.298 V. The extra current raises the bottom mirror's current by the same amount and costs about
  3 mV of summing_headroom at ff_hot and 0.2 V (3.3 mV left).
