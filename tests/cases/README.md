# Test cases

The deck `rc_lowpass.cir` is an RC low-pass of 1 kOhm and 1 nF, driven by a 1 V step at 1 us with a 1 ns rise time. The reader tests compare the raw files it writes with the closed-form response of this circuit.

The raw files are waveforms, so none is committed. The `cases` fixture in `tests/conftest.py` runs ngspice 45 in batch mode on the deck once for each test session and reads the files it writes.

| File | Format | Plots |
|------|--------|-------|
| rc_ac.raw | binary | AC sweep, v(out) and i(v1) |
| rc_tran.raw | binary | transient, v(in) and v(out) |
| rc_ascii.raw | ascii | the AC plot, then the transient plot |
| rc_pair.raw | binary | AC sweep with 1 kOhm, then with 2 kOhm |

The deck `thd_tones.cir` sums three sine sources into 1.65 V + 1.45 V sin(1 kHz) + 1 mV sin(2 kHz, 30 degrees) + 0.3 mV sin(3 kHz, 70 degrees), with a pulse train into an RC beside it that makes ngspice's time points uneven, from 28 ps to 2 us. `tests/test_thd.py` runs it once for each test session into a temporary folder and measures thd_tones.raw, the transient of v(out) over 3 ms.

The script `kit_rules_cases.py` draws the GDS cases of the kit-rule measurement with klayout.db, each with a known count of LU.b and wide-line space violations, and three layouts that the measurement must refuse. GDS is never committed, so `tests/test_kit_rules.py` runs the script into a temporary folder for each test session, and the script refuses a folder inside the checkout.

The deck `chop_noise.cir` stands in for the chopped noise bench. Its resistors sit in subcircuits named and placed like the devices of lr_amp_chop, a gain of 4 with a pole at 1 MHz follows them, and the currents through xn1 and xpcl add flicker noise of kf (i r)² / f, so every figure of `benches/chop_noise_post.py` can be worked by hand. `tests/test_chop_noise.py` runs it once for each test session and reads chop_noise.raw and the line fchop_hz = 2.5e5 that it prints.

The netlist `chop_cells.spice` stands in for the cells.spice of a chopped noise run. Its lr_summing has the cascodes xpcl, xpcr, xncl and xncr with their gates on vbcp and vbcn.

The netlist `fold_sweep.cir` stands in for the forced sweeps of the fold-conductance measurement. Sources named vforce_NET hold the fold nodes, the cascode sources and the cascode drains. The fold nodes carry loads of 7 uS (top) and 10 uS (bottom), the conducting fold-chopper switches are 400 Ohm and 350 Ohm and the others 1 GOhm, the cascodes are 890 uS and 1030 uS seen from their sources, and a 2 uS tail couples the top pair, so every conductance that `tests/test_fold_conductance.py` reads is known.

The deck `chop_run.sp` stands in for the run.sp of a chopped noise run, with lr_chop_fold as the cells draw it, for the tests that find the fold chopper's switches and gate nets by port names.
