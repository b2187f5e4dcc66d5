=====================================================
medband-ailna: behavioural model and its records
=====================================================

1. Model
========

model/lna_model.va is a Verilog-A two-port with the same signal path as
the chip. The source sees rin to ground at RFIN. A second-order low-pass
(fn, qn) stands for the board, bondwire, pad and input stage ahead of the
gain stage, whose current gm v(in), limited to isat by a tanh, flows into
node X. X holds C and R to ground and L with its series loss rl, which is
how the gyrator active inductor's admittance looks near its resonance. The
follower is a source av (1 + rout/rload) v(X) behind rout, so that av is
its gain from X into the 50 ohm load.

.. code-block:: text

   v(in) + v(in)'/(qn wn) + v(in)''/wn^2 = v(rfin),     wn = 2 pi fn
   i(X)  = isat tanh(gm v(in) / isat) + v(X)/r + c v(X)' + iL
   v(X)  = l iL' + rl iL
   v(rfout) = av (1 + rout/rload) v(X) - rout i(rfout)

Each of gm, r, l, rl, c and av drifts as value (1 + tc1 dT + tc2 dT^2)
(1 + vc1 dV) from the point (vnom, tnom) at which it was fitted, where dT
is the simulation's temperature less tnom and dV is the parameter vdd
less vnom. fn, qn, rin and isat do not drift. OpenVAF compiles the file
(``make model``, into build/model), and every configuration that uses it
loads the result through ``[spice] osdi``. The model has no event or
delay, because OpenVAF compiles only continuous-time Verilog-A.

2. Fits from the blocks
=======================

The parameters come from two block simulations at the corner of the run,
with the trim code that the production trim of the whole chain chose.
Both use the same netlists as the chain (lna_ai and lna_dac from their
extraction, the other blocks from their schematics) and the same bias
reference. The fits are in lna_measure/model.py.

.. list-table::
   :header-rows: 1

   * - Block simulation
     - Parts
     - Fitted
   * - admittance at X
     - lna_dac, lna_ai, lna_gain with its input on a 50 ohm port, lna_buffer
       into 50 ohm, the 20 fF wire load at X, a 1 A AC current into X
     - r, l, rl and c from the admittance within 15% of the impedance peak,
       av at the peak
   * - current into X
     - board, bondwire and pad, lna_input, lna_gain, the wire loads of RFIN
       and STAGE1, X held at 0.9 V
     - gm, fn and qn from the magnitude of the current per volt behind the
       port, in the same band
   * - compression of the gm stage (records only)
     - as above, with a 2.44 GHz tone of -45 to -16 dBm held 200 ns
     - isat, from the gain loss of each level through the describing
       function of tanh

The tank is fitted to the relative error of the complex admittance,
started from Levy's linearisation. The loss conductance of the active
inductor falls with frequency, so a fit over the whole trim band (1.2 to
3.8 GHz) misses the impedance peak by 5%, and the band is narrowed to 15%
on each side of the peak, where the rms error is under 1%.

The bench ``model`` of signoff/lna.toml trims the chain, reads its S21
peak at the corner with the held code, fits the card as above, simulates
the model between two 50 ohm ports and prints model.peak_error_db, the
difference of the two peaks in dB. The specification's row model_agreement
holds it to 1 dB at tt. ``signoff sim signoff/lna.toml model --corner tt``
on 2026-12-24 (lna_ai and lna_dac extracted) gave the card below, a chain
peak of 19.236 dB at 2.4516 GHz and a model peak of 19.223 dB at
2.4707 GHz, so 0.013 dB of error.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt, code 17, 1.8 V, 27 C
   * - rin
     - 50 ohm (not fitted)
   * - fn, qn
     - 3.66 GHz, 0.827
   * - gm
     - 148.3 mS (74.2 mS into X per volt behind the port)
   * - r, l, rl, c
     - 228.0 ohm, 6.69 nH, 50.3 ohm, 660 fF
   * - av
     - 0.516

The planted fault tests/faults/top_wire.patch swaps the two bias pins of
lna_gain in cells/lna_top.spice. No block simulation instantiates
lna_top, so the card does not change, while the chain's peak fell to
16.91 dB against the model's 19.33 dB (2.43 dB of error) at tt in
``signoff sim`` with the patch applied by hand. The faults check of
signoff/lna.toml applies it to a copy and expects model_agreement to fail.

3. Records
==========

``make records`` runs benches/model_records.py through benches/records.toml
at the five locked corners and writes its tables into build/records. At
each corner it trims the chain, fits the tank at every code and gm at the
trim point (1.8 V, 27 C), and compares the model's S21 peak with the
chain's at every code. At the held code it fits the card at five points
(1.8 V at -20, 27 and 85 C, and 1.7 and 1.9 V at 27 C) for the drift
coefficients, evaluates S21 at 2.44 GHz on the model over 1.70 to 1.90 V
in 10 mV steps and -20 to 85 C in 5 C steps, and compares it with the
chain at the nine points of the specification's grid. Last, it fits isat
at the corner's supply and temperature and steps a settled tone from -45
to -5 dBm through the model. The run of 2026-12-24 took about 2 minutes
a corner, and its results are summarised in this table. Every figure of
the chain comes from lna_ai and lna_dac extracted and the other blocks
schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Held code (chain)
     - Code nearest 2.44 GHz on the model
     - Peak frequency error, codes 0 to 31
     - Peak S21 error, codes 0 to 31
     - Least S21 on the fine grid (model)
     - S21 error at the nine grid points
     - IP1dB (model)
   * - tt
     - 17
     - 16
     - 28.7 MHz
     - 0.052 dB
     - 17.59 dB at 1.70 V, 85 C
     - 0.27 dB
     - -23.5 dBm
   * - ss_cold
     - 27
     - 26
     - 30.1 MHz
     - 0.069 dB
     - 17.26 dB at 1.70 V, 70 C
     - 0.46 dB
     - -24.9 dBm
   * - ff_hot
     - 9
     - 9
     - 18.2 MHz
     - 0.062 dB
     - 16.28 dB at 1.70 V, 85 C
     - 0.22 dB
     - -20.7 dBm
   * - sf_hot
     - 16
     - 15
     - 24.0 MHz
     - 0.053 dB
     - 17.55 dB at 1.70 V, 80 C
     - 0.37 dB
     - -23.1 dBm
   * - fs_cold
     - 18
     - 17
     - 30.2 MHz
     - 0.055 dB
     - 17.45 dB at 1.70 V, 85 C
     - 0.30 dB
     - -24.0 dBm

The model's peak magnitude follows the chain within 0.07 dB at every code
and corner. Its peak frequency lies up to 30 MHz above the chain's at the
low codes and within 18 MHz at code 31, where it falls below the chain's
at ff_hot. So a trim on the model would choose one code lower than the
chain at four corners. A scratch calculation that multiplied the
measured block responses at tt without any fit put the peak at 2.48 GHz
against the chain's 2.46 GHz, so the offset comes from the blocks' loads
rather than from the fit. lna_gain's input sees a 50 ohm port in the
tank's simulation and lna_input's output in the chain.

The drift law is exact at the five points it was fitted at, and the four
grid corners outside them test it. The largest error is 0.46 dB, at
ss_cold, 1.9 V, 85 C, where the model reads 19.03 dB and the chain
18.57 dB. On the fine grid the model's S21 at 2.44 GHz stays at 16.28 dB
or more at every corner, against the specification's 11 dB, and is least
at 1.70 V and the hot end of the range.

The plot below gives the model's S21 at 2.44 GHz against temperature at
the three supplies at tt, with the chain's nine points as circles.

.. image:: s21_temperature.png

The compression curve at tt is below. The model reaches its 1 dB point at
-23.5 dBm, 2.0 dB higher than the p1db bench on the transistors
(-25.46 dBm, settled, ``make signoff`` of 2026-12-24). This record fails
to predict the chain's compression. The model limits only the current of
the gm stage, fitted with X held, while in the chain X swings about
0.26 V peak at that input (S21 near 18 dB and av of 0.52), and nothing in
the model limits that swing. This is the likely cause, and it was not
shown by a separate simulation. The model's compression figures must not
be used in place of the p1db bench.

.. image:: compression.png

The full trim tables (code, model and chain peak frequency and dB) are in
build/records/CORNER/spec/records/CORNER/trim_table.csv after a run, and
the fitted cards with their drift coefficients in model_card.json beside
them. They are not committed.
