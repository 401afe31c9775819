Behavioural model
=================

model/lr_amp.va is a Verilog-A model of lr_amp for OpenVAF, with the same pins (vdd, vss, inp, inn, out,
ibias). ``make model`` compiles it to build/model/lr_amp.osdi, which the sign-off loads for every simulation.
Its parameters are never typed in: the command bench model_step characterises the blocks at each corner and
writes them (see Characterisation). The model stands in for the transistors in records too long for CI, such
as the distortion record.

Equations
---------

The input difference carries the offset and the input noise, vd = v(inp) - v(inn) + vos + en. Each pair's
transconductance follows the common mode vcm through the two hand-overs, with logistic steps
L(v) = 1 / (1 + exp(-v)):

.. math::

   g_n = g_{n,mid} L\left(\frac{v_{cm} - v_{low}}{w_{low}}\right)
         + (g_{n,high} - g_{n,mid}) L\left(\frac{v_{cm} - v_{high}}{w_{high}}\right)

   g_p = g_{p,low} - (g_{p,low} - g_{p,mid}) L\left(\frac{v_{cm} - v_{low}}{w_{low}}\right)
         - g_{p,mid} L\left(\frac{v_{cm} - v_{high}}{w_{high}}\right)

The pairs' current saturates at the slewing current of each direction, I = SR cc, with a knee of fitted
sharpness k (sharpness):

.. math::

   i = \frac{g_m v_d}{\left(1 + |g_m v_d / I|^k\right)^{1/k}}, \qquad g_m = g_n + g_p

Each pair's share of i (g_n / g_m and g_p / g_m) reaches the Miller integrator through a first-order lag of its
own (tau_n, tau_p), because the two pairs' currents take different paths through the summing circuit. The
integrator holds the output about mid-supply, and its leak grows as the output nears a rail, where the output
transistor leaves saturation:

.. math::

   c_c \frac{dv_x}{dt} + \frac{g_{m,mid}}{a_0 \, s(v_{out})} v_x = i_n + i_p, \qquad
   s = \frac{1}{\left(1 + (k_{high} / d_{high})^{n_{high}}\right)\left(1 + (k_{low} / d_{low})^{n_{low}}\right)}

where d_high and d_low are the output's distances from vdd and vss, k_high and k_low (knee_high, knee_low) the
distances at which the open-loop gain has halved, and n_high and n_low (slope_high, slope_low) the slopes of its
fall. Only the low-frequency gain falls near a rail, as on the transistors, where the Miller loop keeps the
integrator's gain at high frequency. This sets both the output swing and the distortion near the rails.

The output stage is a second-order pole pair (f_pair, q_pair) fitted with the specified load of 5 kOhm and
50 pF, so the model holds for that load. Its output is clipped within 5 mV of the supply, only so that it never
leaves it, and drives out through rout, 1 Ohm. The supply draws iq, and the ibias pin is a resistor that sits one
VGS above vss at 10 uA. The input noise density is en^2 = noise_white^2 (1 + noise_corner / f).

OpenVAF is continuous-time only, so the model uses no cross, timer, transition, idtmod or absdelay. Every
state is a node of the model, and currents that pass through a node are scaled by 10 kOhm so that the
simulator's voltage tolerance does not swamp them.

Characterisation
----------------

model_step (benches/model_step.py) lists the five leaves in its cell key and simulates them through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST at the corner it is given. It shares no result with other benches and
writes no cache. The fitting code is model/fit.py.

.. list-table::
   :header-rows: 1

   * - Deck
     - Blocks
     - Parameters
   * - model/input_block.sp
     - lr_input with lr_bias, fold nodes held at their rest voltages
     - each pair's gm over the whole common-mode range (dc sweeps 2 mV apart), the knee's sharpness from the fold-node
       currents against the difference from -1 V to 1 V, each pair's own lag from its transadmittance at
       10 MHz, vos from the imbalance at zero difference
   * - model/second_stage.sp
     - lr_summing, lr_classab, lr_output and lr_bias, loaded by lr_input at rest, driven at the fold nodes
       with the input stage's own mid-supply gm and fully steered currents
     - a0, cc, the pole pair and both path lags (ac through each pair's fold nodes alone), the slew rates
       (10 % to 90 % of 1 V from the step's start levels), the knees and slopes toward each rail (open-loop
       gain at 10 Hz with the output held about 50 mV to 400 mV from each rail and each point taken at
       the output's own operating point, where ln(1/s - 1) is a line in the logarithm of the distance)
   * - benches/noise.sp, own control section
     - lr_amp as a follower
     - noise_white and noise_corner from the .noise spectrum from 10 Hz to 1 MHz, iq from its operating point

model_step then runs the follower step of benches/step.sp (1 V about mid-supply through 1 kOhm, 10 ns edges,
5 kOhm and 50 pF to mid-supply) on the transistors and on the fitted model, and prints settle_error_pct, the
larger of the two edges' differences of the 0.1 % settling time relative to the transistors. The step runs at
0.5 ns at most, because coarser steps cut the peaks of the ring after an edge that decide the 0.1 % settling
time (doc/failures/model_step_time_step.rst). The fitted
parameters of each corner are listed in doc/model_parameters.rst.

The model's parameters come from the extracted leaves wherever the sign-off simulates them, and its figures
are labelled as model figures in the datasheet.

Agreement with the transistors
------------------------------

The 0.1 % settling time jumps by half a ringing period wherever an overshoot crosses the 1 mV band, so the
model must land on the same side of each jump as the transistors. Three versions of the model were run with
``signoff sim signoff/laurel_rail.toml model_step`` at all five corners on 2026-12-25, on the work tree of
commit 9e52689 with the model added:

.. list-table::
   :header-rows: 1

   * - Version
     - Worst settle_error_pct
     - Where
     - What was missing
   * - one path, tanh saturation
     - 12.84 %
     - ss_hot, rising edge
     - The model's phase margin did not follow the common mode. The loop gain at ss_hot showed 81 deg at
       vcm = 1.0 V and 72 deg at 2.0 V on the transistors, against 82 deg and 81 deg on this model, so the
       rising edge, which ends on the nmos pair, settled 22 ns late.
   * - each pair's own path and lag
     - 12.41 %
     - ff_cold, rising edge
     - The transistors' 40 MHz ring after the slew peaks at 1.23 mV and crosses the band, the model's at
       0.14 mV does not. The input stage's own current against the difference is sharper than tanh (a fitted
       sharpness of 3.1 to 3.4, where tanh fits 2.8), which the next version carries.
   * - knee sharpness fitted from the input stage
     - 8.45 %
     - ff_hot, falling edge
     - The transistors' falling edge undershoots by 9.7 mV while the summing branch recovers
       (doc/failures/falling_slew_branch.rst). The model carries no such undershoot and settles 13 ns early.

The third version is the one in model/lr_amp.va. Its rail model was then changed from a soft clip of the
output to the integrator's leak above, for the distortion record below, which moved no settling figure by more
than 0.5 % of its time. The sign-off's figures are in README.md and the datasheet.

A planted fault, tests/faults/miller_half_area.patch, draws both Miller capacitors at half their area. Run
once at tt outside CI (``signoff sim`` in a patched copy on 2026-12-25), model_step fitted cc = 6.38 pF
against 12.5 pF without the fault and printed settle_error_pct = 43.4 %, because the transistors then ring
where the model does not. In CI the fault is caught by the phase_margin row (30.1 deg at ff_cold).

Distortion
----------

``make distortion-model`` runs the follower of model/thd.sp (a 1 kHz sine from 0.2 V to vdd - 0.2 V through
1 kOhm, 5 kOhm and 50 pF to mid-supply) on the model at every corner and writes doc/distortion_model.rst.
``make distortion-transistors`` runs the same deck on the extracted leaves at tt, outside CI, and writes
doc/distortion_transistors.rst. Both records state their runs. Both records are without mismatch. With mismatch,
the offset step at each pair hand-over sets the distortion of a signal that crosses a hand-over, which is then far
worse than these records, and the model, with one offset, does not show it.

The model and the transistors agree on the second and third harmonics at tt. The transistors show more of the
higher harmonics, -111.5 dBc for harmonics 4 to 10 together against the model's -116.4 dBc (the root sum of
squares of each record's figures at tt). A dc sweep of the follower's error at tt (input from 0.2 V to
3.1 V, 5 kOhm to mid-supply, run outside CI on 2026-12-25) shows why: the transistors' error steps by about 16 uV
in the lower hand-over near 1.0 V and by about 11 uV in the upper one near 2.1 V, because the systematic offset
moves from one pair to the other there. The model holds one offset for every common mode, so its error is
smooth, and such steps are what the higher harmonics are made of.

A first rail model clipped the output softly near each rail. Its clip cut the loop gain at every frequency, not
only at low frequency, and the model's third harmonic at tt came out 12 dB above the transistors' (-101.3 dBc
against -113.1 dBc, THD -98.5 dB against -103.6 dB, in development runs before commit 37ee0aa, which are not
kept). The integrator's leak replaced it.
