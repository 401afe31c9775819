# Post-script test cases

The decks in this directory are built from ideal R, C, L, E and G elements and PWL sources, so every figure that the bench post scripts print from their output has a closed-form value. Each deck writes its files with the vector names and plot layout of the bench it stands in for.

The files the decks write are simulation output, so none is committed. The `posts` fixture in `tests/test_posts.py` runs ngspice 45 in batch mode on every deck once for each test session, in a temporary folder, and the tests fail when a deck does not write all of its files.

| Deck | Files | Content |
|------|-------|---------|
| step.cir | step_rise_slow.raw | rising edge through 300 ns, falling edge through 120 ns |
| step.cir | step_fall_slow.raw | rising edge through 100 ns, falling edge through 150 ns |
| step.cir | step_reversed.raw | the input falls first and rises later |
| step.cir | step_double.raw | the input rises, falls at 3 us and rises again at 5 us |
| step.cir | step_flat.raw | the input never steps |
| loop.cir | loop.raw | two-pole loop gain, 80 dB with poles near 995 Hz and 19.9 MHz |
| loop.cir | loop_inverted.raw | the same loop gain with the wrong sign |
| loop_three.cir | loop_three.raw | the two-pole loop gain with a third pole near 40 MHz, for the gain margin |
| ugf_range.cir | ugf_range.raw | 57 loop gains with the first stage scaled from 0.5 mS to 2.5 mS |
| track.cir | track_rising.raw | error peak of -4 mV at 1.3 V, control current rising over the sweep |
| track.cir | track_falling.raw | error peak of +2 mV at 1.3 V, control current falling over the sweep |
| track.cir | track_no_ctrl_n.raw | the rising case without i(ctrl_n) |
| noise.cir | noise_sources.txt | thermal noise of resistors placed like the amplifier devices |

The noise cases of the PSP devices are written by the tests themselves, in the line format of the bench runs, because their sources cannot be simulated without the PDK.
