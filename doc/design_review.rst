=============================
LNA design review: findings
=============================

1. Result
=========

The plan was reviewed before design work by working concrete cases through
it, at the worst corner and with real loads. Each row below gives the failing
case, its severity, the fix taken into the design (or the reason for none),
and the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A DC-coupled gain stage pushes its 1.2 mA through the triode loss
       PMOS at X, which either saturates and collapses X or is so wide that
       the stage has no gain.
     - blocks s21
     - lna_gain has its own resistor load and drives X through a MIM.
     - operating points in powerup, rows s21 and function
   * - R2
     - At code 0 the VBPL diode carries only leakage, the loss PMOS turn off
       and the cross-coupled pair is left undamped.
     - blocks stability
     - 24 always-on DAC units, G/gm of 1.2 or more at code 0 at fs_cold.
     - rows rollett_k and ringdown at every code
   * - R3
     - The loss PMOS gate alone moves only Q, not the inductance, so no code
       reaches the top of the trim range.
     - blocks trim
     - AI tails mirrored from the VBPL diode, so gm and G follow one DAC
       current and the resonance moves as its square root.
     - rows peak_offset and peak_mismatch, trim_code at every corner
   * - R4
     - The input stage's noise was budgeted from gamma/(gm Rs) alone, which
       misses 6.5 dB at 85 C once the full shunt-feedback expression is used.
     - risks nf
     - current-reuse input stage, RF of 400 to 600 ohm, gain near 7
     - rows nf and nf_typical
   * - R5
     - Miller capacitance of a 35 mS input device leaves S11 at -8.1 dB at
       best with the 1.061 pF pad.
     - risks s11
     - cascoded input NMOS, match judged from the complex input admittance
     - row s11 at 45 points
   * - R6
     - The thesis's AI compresses at 75 mV at X, which gives an input P1dB
       near -33 dBm.
     - blocks ip1db
     - AI sized for 1 dB compression at 150 mV peak or more at X
     - row ip1db, and the AI compression row of the drawn core (not built)
   * - R7
     - K stays far above 1 for this unilateral amplifier until it nearly
       oscillates, so a held code could oscillate unseen.
     - risks ringdown
     - pulse at the held code at all 45 points, read at X and RFOUT
     - rows ringdown_held, ringdown, startup
   * - R8
     - A coupling capacitor into only one pair's gate divides its gm and Cgs
       and spoils the cancellation.
     - risks peak_offset
     - identical coupling and bias networks on both pairs
     - rows peak_offset and peak_mismatch
   * - R9
     - Mismatch rows counted at all five corners would need 230 sparam runs.
     - none
     - No change, because a row with samples runs at the typical corner only.
     - CI wall time in each landing's log
   * - S1
     - IBIAS was defined at typical only. A fixed 20 uA lets gm fall about
       12% from 27 to 85 C, and an ideal constant-gm source hides the 1/(RC)
       law of a real reference.
     - risks peak_offset, s21
     - Every bench feeds IBIAS from one constant-gm reference of kit devices
       (beta multiplier on res_high_po with its start-up branch), so the
       AI's gm follows 1/R as it will on the chip. The datasheet gives IBIAS
       as that reference's output.
     - rows peak_offset, s21 and trim_code at ss_cold and ff_hot, where R
       and C move together
   * - S2
     - The corner table ties passives to process, so slow transistors with
       low resistors and fast transistors with high capacitors are never
       simulated.
     - risks s21, nf
     - make target ``crossings`` runs sparam at those crossings outside CI
       and records the result.
     - doc/crossings.rst, when recorded
   * - S3
     - With 24 base and 31 switched units the S21 peak covered 1.32:1 at
       tt. At ss_cold, with the reference's resistor and the MIMs at their
       high corner, code 31 fell 199 MHz short of 2.44 GHz (sparam at
       every corner).
     - blocks peak_offset
     - The DAC steps two units a code, (24 + 2 code) units from 62
       switched cells, and the AI tail ratio centres the range. The 24
       base units of R2 are kept.
     - row peak_offset at every corner, trim_code in the sparam log
   * - C1
     - With ff transistors, R and C high, 1.7 V and 85 C, S11 was -6.64 dB
       and NF 6.56 dB at the held code. The input stage's current was a
       multiple of IBIAS, which falls about as 1/R^2, while RF rises as R.
     - fails s11 and nf at a crossing
     - The current servo holds the stage's gm near 1/R of a resistor drawn
       like RF (two copies of the input device, one degenerated), and the
       current-reuse PMOS is 0.18 um long so the input stays inductive at
       ff and 85 C.
     - ``make crossings`` (doc/crossings.rst), rows s11 and nf at the
       locked corners
   * - C2
     - The current servo of the input stage is a feedback loop with poles
       at SG, PGB and PG, and its phase margin was not shown.
     - risks startup, function
     - The servo was redesigned with C1. Its loop gain is shown by double
       injection at SG.
     - block bench lna_input_servo at ss_cold, ff_hot and every crossing
