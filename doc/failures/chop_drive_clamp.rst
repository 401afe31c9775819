Clamped gate levels of the chopper drive
========================================

Symptom
  At 3.6 V (ff_hot) every inverter of the chopper drive holds the whole supply across its oxide, 3.69 V of
  VGS, and the input chopper's gates reach 3.72 V and the fold chopper's 3.45 V, against the 3.3 V that the
  kit's process specification rates (device_voltage, variant 1, on the drive of commit bf0f557). At tt the
  drive reads 3.41 V. Figures in this note come from development runs with signoff sim on 2026-12-26, which
  are not kept, unless a run is named.

Cause
  The drive and both choppers' gates swing from vss to vdd. A gate level clamped to min(vdd, vss + 3.3 V) has
  to stay idle at 3.0 V at every corner, where the input chopper's on resistance binds, and to hold 3.3 V at
  3.6 V, so its clamp point must lie between 3.0 V and 3.3 V over process and temperature.

Attempts
  A diode stack of sg13_hv devices from the clamped rail to vss, fed from vdd, clamped at 3.43 V at ff_hot
  and 3.6 V of supply, above the rating. A threshold-referenced clamp (a stack of four PMOS diodes with a
  mirror, a current sink and a pass PMOS) clamped between 2.74 V (ss_hot) and 3.43 V (ss_cold), which
  starves the input chopper at 3.0 V and still misses the rating at the cold corners. Neither was kept.

  The plan's levels are also short of the rating on their own: an NMOS gate between vss and min(vdd,
  vss + 3.3 V) still holds 3.6 V from gate to drain while it is off and the input sits at vdd, so both switch
  types need gates between max(vss, vdd - 3.3 V) and min(vdd, vss + 3.3 V), with about 0.1 V to spare, since
  the pair-side nodes overshoot a rail by up to 0.12 V at an edge.

Open
  The clamp needs a voltage reference that holds within about 5 % over the corners, which the variant does
  not have. device_voltage_margin stays open for the chopped variant in signoff/pending with its figure.
