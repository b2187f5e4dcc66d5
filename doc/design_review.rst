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
     - row ip1db, and the row ai_linearity of the drawn core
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
     - ``make -j2 crossings``: eight crossings at both supply ends,
       recorded in doc/crossings.rst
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

2. Review of the first landing
==============================

The first landing was run at its corners and at crossings of the passives
against the transistors, and then with its supply and ground through
bondwires. The table below gives each finding in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ff transistors with R and C high, 1.7 V and 85 C: S11 -6.64 dB and
       NF 6.56 dB at the held code. The input resistance and the noise both
       follow the reference's poly resistor, because RF is res_high_po and
       the constant-gm reference sets gm as 1/R.
     - blocks s11, nf
     - The current servo holds the stage's gm near 1/R of a resistor drawn
       like RF (two copies of the input device, one degenerated), so gm
       times RF stays put over the resistor corner, and the current-reuse
       PMOS is 0.18 um long so the input stays inductive at ff and 85 C.
     - ``make crossings`` (doc/crossings.rst), rows s11 and nf
   * - C2
     - The current servo of lna_input is a loop with poles at SG, PGB and
       PG, and its stability was not shown.
     - risks s21, startup
     - The servo was redesigned with C1. Its loop gain is shown by double
       injection at SG in a block bench.
     - block bench lna_input_servo (``make servo``) at the locked corners
       and every crossing
   * - C3
     - Rollett K above 1 is necessary, not sufficient.
     - risks rollett_k
     - The stability bench also prints the largest abs(Delta) and the
       smallest mu at every code.
     - rows stability_mu and stability_delta at 45 points
   * - C4
     - X expanded by up to 1.85 dB near 113 mV at fs and -20 C.
     - risks ip1db
     - The gain at X is read with the bias settled, the tone stepped up in
       one transient at the held code with X loaded as in lna_top. On the
       first cut it held within 0.65 dB to 150 mV at every corner, so no
       device was resized for it. On the drawn and re-centred core it holds
       within 0.97 dB (fs_cold).
     - row ai_linearity of signoff/lna_core.toml at every corner, on the
       extracted lna_ai and lna_dac
   * - C5
     - Extraction adds the MIM bottom plates and the wiring at X, XB, SA
       and SB, while code 31 at ss_cold reached only about 2.5 GHz.
     - blocks peak_offset at ss_cold
     - The load was estimated before drawing (25 fF at X and XB, 22 fF at
       SA and SB, mostly the 17 fF metal-3 plate of each coupling MIM). The
       port MIMs were cut from 7.5 to 6.6 um and the 18 fF MIMs at SA and
       SB left out. The drawn load came out larger (62 fF at X, 37 fF at
       SA), so the AI was re-centred on its extraction: tail ratio 6.8,
       370 ohm loss share, 3 um port MIMs (design notes 1.16 and 1.17).
     - row package_reserve (3 codes or more in the package), trim codes of
       sparam on the extracted core
   * - C6
     - The AI's loss margin under mismatch (G/gm of 1.2 or more at code 0
       at fs_cold) was judged nowhere.
     - risks ringdown
     - A row of the held-code ring ratio under the 12 samples of
       s21_mismatch.
     - row ringdown_mismatch
   * - C7
     - The compression point was read within 20 ns of the tone's start,
       while the PMOS gate feed and the rail filters settle over 100 ns or
       more (0.27 dB of gain moved between 80 and 300 ns at tt).
     - risks ip1db
     - The p1db bench estimates the point from a 20 ns sweep and then holds
       three steps about it for 180 ns each in one transient, reading each
       at its end. It prints the change over each step's last 50 ns.
     - rows ip1db and ip1db_settled (0.1 dB max)
   * - C8
     - With VDD through 1 nH the schematic at tt read K of 0.003, S11
       -5.3 dB and trim code 1 instead of 12. An ideal 100 pF across the
       rails with VSS through 0.5 nH still gave K of -0.09.
     - blocks rollett_k and s11 in a package
     - lna_buffer on its own rails VDDO and VSSO, lna_decap on each rail
       pair, the follower's sink bias filtered to VSSO, and a package bench
       that trims with the package in place (section 3).
     - package bench, rows package_* at every corner

3. Review of the supply and package change
==========================================

The package plan (lna_buffer on its own rails, decoupling, a package
bench) was read against the built cells. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With ideal decoupling VDD through 1 nH and VSS through 0.5 nH act as
       0.33 nH shared by the RFOUT return and the input stage. K fell to
       -0.09 and S11 to -4.4 dB at tt.
     - blocks K and S11 in a package
     - lna_buffer on its own rails VDDO and VSSO, each pair with its own
       decoupling.
     - package bench, package_rollett_k at every code and corner
   * - P2
     - The pad's capacitance returned to the board's ground in the bench,
       while on the die it returns to the die's VSS.
     - risks K and S11
     - The package bench returns the pad to the die's VSS.
     - package bench
   * - P3
     - The package moves the S21 peak by about 150 MHz, so ff_hot trimmed
       to code 0 with nothing to spare.
     - risks peak_offset and the reserve
     - The package bench runs the production trim with the package in
       place.
     - rows package_peak_offset and package_reserve
   * - P4
     - The decoupling resonance was worked on the supply wire alone. The
       rail loop is both wires, 1.5 nH, which rings near 411 MHz with
       100 pF.
     - minor
     - lna_decap is sized on the 1.2 nH loop of each rail pair, an
       undamped 20 pF MIM in parallel with 200 pF of MOS capacitance behind
       3.2 ohm, and the package bench prints the rail impedance from 0.1 to
       10 GHz.
     - package bench, its ring ratio and the printed rail impedance
   * - P5
     - The follower's sink had its gate on VBN, bypassed to the input
       side's VSS, which returned part of the RFOUT current into the input
       side's ground (K 0.22 near 7.2 GHz at tt).
     - blocks rollett_k in a package
     - The sink's gate is fed from VBN through 10 kohm of res_high_po and
       bypassed by 1 pF of MIM to VSSO inside lna_buffer. 5 pF stretched
       the settling after power-up from 1.6 to 3.4 us at tt.
     - package bench, package_rollett_k from 0.1 to 10 GHz at every
       corner

4. Review of the landed design and of the plan's section 9
==========================================================

The landed design was read with the package testbench taken to 20 GHz,
and the plan's section 9 and its work items by hand estimate. The
findings are listed below with their state in this design. Rows marked
open belong to the modes (power-down, the shared pad, the low-gain step
and the tester's trim) or to the drawing of every leaf, and are not built
yet. They come from the plan's section 9, beyond the specification, so
signoff/pending, which holds the specification's open items, does not
list them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Every current-carrying via of the drawn lna_ai was single, 2 to 5
       times over the kit's current density at 90 C, with about 11 ohm of
       via stack in series with each loss resistor.
     - electromigration, eats the loss margin
     - Via arrays sized from each branch's current in the layout script,
       count and current beside each via; the loss path's resistance
       counted by hand and G/gm at code 0, fs_cold shown with it (design
       notes, 3.7 to 3.9). G/gm is 1.158 on the drawn cell against the
       plan's 1.2; that shortfall stays open.
     - tests/test_layout_vias.py, DRC and LVS of signoff/lna_core.toml,
       the datasheet's current-density table, ai_ringdown
   * - L2
     - In the package K fell below 1 above 15 GHz (0.041 at ff_hot, 0.2 nH
       grounds) and to -0.41 with 0.5 nH grounds, abs(S22) up to 1.31.
     - may oscillate
     - lna_input on its own ground VSSI and the decoupling on VSSD (design
       notes, 4.6); RFOUT behind its own pad and bondwire in the package
       testbench; a gate stopper on the follower (4.7).
     - package rows K, mu and abs(S22) from 0.1 to 20 GHz at every code
       and corner, at 0.2 nH and 0.5 nH; make package-sweep
   * - L3
     - RFIN reached XMN's thin-oxide gate with no clamp; nothing joined
       VSS, VSSO and the IO ground.
     - fails ESD qualification
     - lna_esd in lna_top: kit diodes from RFIN and RFOUT to their rails,
       a clamp across each rail pair, back-to-back ground links. Nothing
       here simulates ESD.
     - every row (the leaf is in lna_top); benches/esd.toml, esd_transmit
   * - L4
     - A tester's 0.05 dB repeatability or 0.1 dB/GHz of fixture tilt moves
       the apparent flat S21 peak by about 80 MHz.
     - untestable trim
     - Closed: the trim reads the ratio of abs(S21) at 2.44 GHz times and
       over 1.1, with a line fitted through four codes (design notes,
       7.1), in the package at final test.
     - trim_trials at every corner (100 seeded trials, 95 or more within
       40 MHz)
   * - L5
     - The DAC's tap rails sat 0.12 um inside their nsdm and psdm, against
       the 0.125 um of nsd.5a and psd.5a, which the sign-off's DRC does
       not test.
     - breaks the kit's rules
     - Implant strips 0.125 um round each tap; the layout script writes no
       cell that breaks either rule (design notes, 3.11).
     - tests/test_layout_implants.py, make layout in CI
   * - N1
     - A deep n-well does not separate VSSO from VSS at 7 to 20 GHz.
     - risks K in the package
     - No deep n-well. The package testbench carries the substrate
       resistance between the ground taps, from a floorplan estimate
       beside each element.
     - make package-substrate (0.1 and 10 times the estimate)
   * - N2
     - The constant-gm servo parked with EN low can't restart within 2 us.
     - blocks wake-up
     - Closed: the servo's start-up path on PGB is shut while EN is low and
       released when EN rises (design notes, 7.2); the planted fault
       wakeup_startup leaves that path out.
     - wakeup at every corner (2 us max), and at the crossings outside CI
   * - N3
     - With EN low, XCC and XRF still tie the stage to the pad.
     - blocks the shared pad
     - Open, with the modes.
     - not built (off-state rows)
   * - N4
     - A low-gain step cut only after the input stage can't reach -18 dBm.
     - blocks the low-gain P1dB
     - Closed: the stage's bias point is higher than the finding took
       (OUT near 0.79 V, compression at -14.5 dBm referred to the input),
       and the whole step is taken inside the input stage, with the match
       held by a lower servo gm (design notes, 7.3).
     - low_gain_step, low_gain_p1db, low_gain_nf, low_gain_s11,
       low_gain_k, low_gain_mu, low_gain_settle
   * - N5
     - CI took 273 CPU-minutes on a clean clone.
     - blocks CI on a 2-core machine
     - .ci/run prints its own CPU time; the package testbench reuses one
       trim sweep and reads K, mu and abs(S22) from one sp a code;
       dac_step resets once a corner (2.15); the operating point is seeded
       at the servo's loop (2.16); the DAC's dummies hold two devices each
       (3.10). CI on a clean clone took 72.5 CPU-minutes.
     - .ci/run's CPU line
   * - N6
     - The shared-pad bench put the transmitter on the board's side of the
       bondwire.
     - no design could meet it
     - Open, with the modes: the transmitter drives the die's pad.
     - not built (off-state rows)
   * - N7
     - No trim step for an unbracketed target; no stated ground inductance
       for the tuned response.
     - misleads users
     - Datasheet 4.1 step 1 follows the code; grounds 0.2 nH or less
       (datasheet, README).
     - documents only
   * - W1
     - A tone on the board's VDD reached RFOUT 0.68 dB down, mainly through
       the ground.
     - blocks the supply-rejection row
     - VSSI and VSSD pins (4.6), the input stage's PMOS on a filtered rail
       VDDI (4.8), the output's decoupling on a return pin of its own,
       VSSDO, with a damped bypass from VDDO to VSSO in lna_buffer (4.9).
     - package_vdd_rejection and package_vddo_rejection at every corner
   * - W2
     - lna_gain's block row was set from an old budget.
     - blocks the row, or NF
     - Open, with the drawing of every leaf: a one-sided row.
     - not built
   * - W3
     - XMN's gate is a varactor on the shared pad.
     - blocks the off-state harmonic row
     - Open, with the modes.
     - not built (off-state rows)
   * - W4
     - VDDO had no clamp.
     - fails ESD qualification
     - XCLO across VDDO and VSSO, RFOUT's diodes to VDDO and VSSO.
     - lna_esd in every bench; the off-current row with the modes
   * - W5
     - 200 CPU-minutes after the package work leaves nothing for the modes
       and the drawing.
     - blocks CI's 30 minutes
     - The target is 120 CPU-minutes; see N5 for the measured figure.
     - .ci/run's CPU line
