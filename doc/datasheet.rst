=====================================================
medband-ailna: 2.44 GHz inductorless LNA, datasheet
=====================================================

1. Description
==============

The LNA amplifies 2.44 GHz at the RFIN pad of a SKY130 die with no spiral
inductor. A current-reuse inverter with a 430 ohm feedback resistor and a
cascoded NMOS matches the 1 nH bondwire and the 1.061 pF pad. Its current is
set by a servo that holds the NMOS gm near the reciprocal of a resistor
drawn like the feedback resistor, so the match and the noise do not follow
the bias reference. A common-source
stage drives node X through a 2 pF MIM. X is loaded by a grounded gyrator
active inductor: a cross-coupled NMOS pair stacked on an equal sense pair,
whose gates are cross-coupled from the source nodes, with triode PMOS and
res_high_po loss resistors at the drains. A 5-bit DAC steers (24 + 2 code)
units of 3 uA into the PMOS diode that makes VBPL. VBPL is the gate of the
loss PMOS, and a mirror from it sets the pairs' tail current, so gm and
loss follow one current and the resonance follows the code. An NMOS source
follower on its own rails VDDO and VSSO drives RFOUT through 10 pF, and
each rail pair carries a damped decoupling block, lna_decap.

The trim code is the one whose S21 peak lies nearest 2.44 GHz at 1.8 V and
27 C, and of two equal codes the lower. It is chosen once for each die and
then held over supply and temperature (section 4).

The pins of lna_top are listed in this table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply, ground
     - 1.8 V (1.7 to 1.9 V) for the bias, input stage, gain stage, active
       inductor and DAC
   * - VDDO, VSSO
     - supply, ground
     - the follower's own rails, bonded apart from VDD and VSS and joined
       to them only on the board (section 6)
   * - RFIN
     - input
     - from the pad, DC level set by the input stage, DC-blocked on the board
   * - RFOUT
     - output
     - 50 ohm drive, AC-coupled inside through 10 pF
   * - IBIAS
     - input
     - about 20 uA into the pin at tt, from a constant-gm reference
   * - TRIM4 to TRIM0
     - input
     - static 1.8 V CMOS trim code, TRIM4 the most significant bit

2. Conditions
=============

The figures are for the conditions in this table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.7 to 1.9 V, 1.8 V typical, on VDD and VDDO
   * - Temperature
     - -20 to 85 C
   * - Source and load
     - 50 ohm, board DC block, 1 nH bondwire with Q of 30 at 2.44 GHz
   * - Pad
     - 1.06113 pF, the Liberty view of sky130_fd_io__top_analog_pad, pin pad
   * - IBIAS
     - the output of a beta-multiplier reference on res_high_po (its
       testbench part cgm_reference), 20 uA at tt and 27 C, 14.5 uA at ss,
       high R, 1.7 V, -20 C, and 28.6 uA at ff, low R, 1.9 V, 85 C (a
       supply ramp and .op of the reference with lna_bias at 30 points,
       schematic, design note 2.3)
   * - Supply and ground
     - ideal, with VDDO tied to VDD and VSSO to VSS, for the rows of
       section 3; through the bondwires of section 6 for its rows
   * - Package (section 6)
     - each of VDD, VSS, VDDO and VSSO through its own bondwire, the
       supplies at 1 nH and the grounds at 0.2 nH, Q of 30; K stays above
       1 up to 0.3 nH a ground wire at tt and 0.2 nH at ff_hot
   * - Process corners
     - tt; ss with R and C high, -20 C; ff with R and C low, 85 C; sf, 85 C;
       fs, -20 C (locked in signoff/corners.toml). Crossings of the
       passives against the transistors are in doc/crossings.rst.

3. Performance
==============

The rows below are the specification's, with the worst value over each
row's points. They come from ``signoff run signoff/lna.toml`` on these
circuits and layouts on 2026-12-24 (``make signoff``, 2256 s of wall time
beside the run of signoff/lna_core.toml), which ended in SIGNOFF PASS
with its planted fault caught. lna_ai and lna_dac are simulated from
their extracted layout (Magic, capacitance only, section 7), the other
blocks from their schematics. The model row compares the Verilog-A model
fitted from block simulations with the whole chain (doc/model.rst).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - S21 at 2.44 GHz, held code
     - 11 dB min
     - 16.24 dB
     - ff_hot, 1.7 V, 85 C
   * - S21 peak offset at the trim point
     - 40 MHz max
     - 12.7 MHz
     - sf_hot
   * - Noise figure, 290 K source
     - 6.5 dB max
     - 5.72 dB
     - ss_cold, 1.7 V, 85 C
   * - Noise figure at tt (stretch)
     - 5 dB max
     - 4.85 dB
     - tt
   * - S11, held code
     - -7 dB max
     - -11.48 dB
     - ss_cold, 1.7 V, 85 C
   * - Rollett K, 0.1 to 10 GHz, every code
     - above 1
     - 118.8
     - ss_cold, 1.9 V, -20 C
   * - Ring ratio, every code
     - 0.1 max
     - 0.0025
     - ss_cold
   * - Ring ratio, held code
     - 0.1 max
     - 0.0023
     - ss_cold, 1.7 V, 85 C
   * - Settling after the supply ramp
     - 5 us max
     - 2.36 us
     - ss_cold
   * - Tone gain after power-up, tt
     - 11 dB min
     - 19.22 dB
     - tt
   * - Tone gain after power-up
     - 11 dB min
     - 17.30 dB
     - ff_hot
   * - Supply power, tt
     - 34 mW max
     - 20.53 mW
     - tt
   * - Input P1dB, tt
     - -30 dBm min
     - -25.46 dBm
     - tt
   * - S21 under mismatch, 12 samples
     - 11 dB min
     - 17.15 dB
     - tt, 85 C, sample 9
   * - Peak offset under mismatch, 12 samples
     - 40 MHz max
     - 9.3 MHz
     - tt, sample 9
   * - Model against transistors, peak S21
     - 1 dB max
     - 0.013 dB
     - tt

The project's own rows, from the same run and with the same netlists, are
below. The package rows are in section 6.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - Edwards-Sinsky mu, 0.1 to 10 GHz, every code
     - 1 min
     - 1.063
     - ff_hot, 1.9 V, -20 C
   * - Largest abs(S11 S22 - S12 S21), every code
     - 1 max
     - 0.695
     - fs_cold, 1.9 V, -20 C
   * - Ring ratio under mismatch, held code, 12 samples
     - 0.1 max
     - 0.0014
     - tt, 85 C, sample 12
   * - Gain drift over the last 50 ns of each compression step
     - 0.1 dB max
     - 0.024 dB
     - tt

The rows of the drawn core come from ``signoff run
signoff/lna_core.toml`` in the same ``make signoff`` (1430 s of wall
time, SIGNOFF PASS), on the extracted lna_ai and lna_dac. DRC, LVS and
extraction pass on both cells, and both planted faults are caught.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - Gain at X within 1 dB of small signal to 150 mV peak, held code
     - 1 dB max
     - 0.969 dB
     - fs_cold
   * - Ringing at X and RFOUT after a pulse, codes 0 to 31
     - 0.1 max
     - 0.00002
     - ss_cold
   * - Smallest DAC step over the mean step, 12 samples
     - 0.5 min
     - 0.862
     - tt, sample 1

The supply power includes the 0.1 mW of the bias reference of the
testbench. The compression point is read with the bias settled: a quick
20 ns sweep gives -26.41 dBm, and three steps of 180 ns about it give
-25.46 dBm.

4. Trim and curves
==================

4.1 Trim procedure
------------------

The code is set once for each die, at 1.8 V and 27 C, with RFIN driven
from 50 ohm and RFOUT into 50 ohm.

1. Measure the S21 peak frequency at code 0 and at code 31. 2.44 GHz must
   lie between them.
2. Bisect on the code for the two neighbours whose peaks bracket 2.44 GHz,
   since the peak rises with the code.
3. Measure one more code on each side of the pair and keep the code whose
   peak is nearest 2.44 GHz, the lower of two equal ones.
4. Blow the code into the fuses that drive TRIM4 to TRIM0. It is then
   held over supply and temperature.

lna_measure/testbench.py (Testbench.trim) runs this search on the
transistors in every bench. The codes chosen at the five corners on an
ideal supply are 17 (tt), 27 (ss_cold), 9 (ff_hot), 16 (sf_hot) and
18 (fs_cold), so every corner keeps four codes or more to spare at each
end. In the package of section 6 they are 14, 23, 8, 14 and 15.

4.2 Curves
----------

The curves in this section come from ``make curves`` on 2026-12-24
(benches/curves.toml, lna_ai and lna_dac extracted, the other blocks
schematic) unless they name the model. The plot below gives the S21 peak
frequency at every code at the trim point, with the process and RC of
each corner. The peak rises with the code at every corner, and 2.44 GHz
is crossed between codes 8 and 9 at ff_hot and between codes 26 and 27 at
ss_cold.

.. image:: trim_curves.png

The three plots below give S21, S11 and the noise figure against
frequency at the five locked corners, each at its own supply and
temperature with the code held from the trim. At 2.44 GHz S21 lies
between 17.3 dB (ff_hot) and 20.4 dB (fs_cold), S11 between -13.1 dB
(ss_cold) and -19.5 dB (fs_cold), and the noise figure between 4.2 dB
(fs_cold) and 5.6 dB (sf_hot) against a 290 K source.

.. image:: s21_corners.png

.. image:: s11_corners.png

.. image:: nf_corners.png

S21 at 2.44 GHz against temperature at the three supplies is given by
the model (``make records`` of 2026-12-24, doc/model.rst), with the
transistors' nine points of the same run as circles. The model reads
within 0.27 dB of those points at tt.

.. image:: s21_temperature.png

The compression curve below is the model's at tt. It compresses 2.0 dB
later than the transistors, whose settled IP1dB of -25.46 dBm (section 3)
is the figure to use, because the model limits only the gm stage
(doc/model.rst, section 3).

.. image:: compression.png

5. Operating point and current budget
=====================================

The currents below come from the block bench lna_currents (``make
currents``), which wires the blocks as in lna_top with a 0 V source in
each block's supply, on the same sources, with lna_ai and lna_dac
extracted. The table is at tt, 1.8 V and 27 C, at codes 0, 16 and 31 (the
held code at tt is 17), beside the typical budget of the specification's
plan.

.. list-table::
   :header-rows: 1

   * - Block
     - Budget
     - Code 0
     - Code 16
     - Code 31
   * - lna_bias
     - 0.04 mA
     - 0.020 mA
     - 0.020 mA
     - 0.020 mA
   * - lna_input
     - 3.5 mA
     - 3.44 mA
     - 3.44 mA
     - 3.44 mA
   * - lna_gain
     - 1.2 mA
     - 2.38 mA
     - 2.38 mA
     - 2.38 mA
   * - lna_ai (tails and mirror)
     - 1.5 mA
     - 1.02 mA
     - 2.20 mA
     - 3.22 mA
   * - lna_dac
     - 0.2 mA
     - 0.27 mA
     - 0.27 mA
     - 0.27 mA
   * - lna_buffer
     - 3.0 mA
     - 2.98 mA
     - 2.97 mA
     - 2.96 mA
   * - lna_decap
     - 0
     - 0
     - 0
     - 0
   * - Whole IP
     - 9.44 mA
     - 10.11 mA
     - 11.28 mA
     - 12.29 mA
   * - Testbench reference
     -
     - 0.060 mA
     - 0.060 mA
     - 0.060 mA
   * - X
     -
     - 1.723 V
     - 1.679 V
     - 1.653 V
   * - VBPL
     -
     - 0.745 V
     - 0.614 V
     - 0.523 V

The differences from the budget and their reasons:

- lna_gain runs twice its share, because with 1.2 mA the active
  inductor's noise reached the output and NF was 6.15 dB at tt (design
  note 1.11).
- lna_ai runs 1.02 to 3.22 mA over the codes against about 0.9 to 2.1 mA
  planned. The DAC steps two units a code so that the trim covers R and C
  moving together (design review S3), and the tail mirror gives 6.8
  times the DAC current so that the range is centred on the extracted
  load at X (design note 1.17).
- lna_dac draws its 86 units (24 base and 62 switched, two a code) at
  every code, because a unit that is off dumps its current to VDD.
- lna_input holds its gm, not its current, near the reciprocal of a
  resistor drawn like RF (design note 1.18). Its current is 3.44 mA at tt
  and runs from 2.63 mA at ss_cold to 5.11 mA at ff_hot.
- lna_bias draws half its share; the reference that makes IBIAS is off
  the die.

Over the locked corners the whole supply current is 7.62 to 9.30 mA at
ss_cold (1.7 V) and 14.59 to 17.44 mA at ff_hot (1.9 V), codes 0 to 31,
the reference included. The power row of section 3 is judged at tt only.

6. Supply, ground and package
=============================

The follower of lna_buffer has its own supply VDDO and ground VSSO, while
VDD and VSS feed the bias, the input and gain stages, the active inductor
and the DAC. The two pairs must be bonded apart and are joined only on the
board, so the return current of the 50 ohm load never crosses the input
side's wires. The follower's current sink takes VBN through 10 kohm and is
bypassed by 1 pF to VSSO, so its gate-source capacitance returns to VSSO.

Each rail pair carries one lna_decap. Its undamped part is a 20 pF MIM.
Its damped part is 200 pF of NMOS capacitance in inversion behind 3.2 ohm
of res_high_po, about the characteristic impedance of the 1.2 nH loop
formed by a supply and a ground wire. lna_decap and lna_buffer are not
drawn yet.

The package testbench places the wires in this table, each with Q of 30
at 2.44 GHz. The supply source and both 50 ohm ports are on the board's
ground. The pad's capacitance, the bias reference and the trim pins are on
the die's rails, and the trim is run again with the package in place.

.. list-table::
   :header-rows: 1

   * - Wire
     - Inductance
     - Series resistance
   * - VDD, VDDO, each
     - 1 nH
     - 0.511 ohm
   * - VSS, VSSO, each
     - 0.2 nH
     - 0.102 ohm
   * - RFIN
     - 1 nH
     - 0.511 ohm

The figures of the package testbench at the five corners are listed
below, each at the corner's own supply and temperature, from the same run
of signoff/lna.toml (bench package, lna_ai and lna_dac extracted). The
rail impedance is the largest magnitude seen between the die's rails from
0.1 to 10 GHz, at the held code.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - Rollett K, every code
     - above 1
     - 3.00
     - 3.96
     - 2.35
     - 3.29
     - 2.61
   * - S21 at 2.44 GHz
     - 11 dB min
     - 19.42
     - 19.82
     - 17.19
     - 17.65
     - 20.75
   * - S11 at 2.44 GHz
     - -7 dB max
     - -16.16
     - -13.18
     - -13.14
     - -14.51
     - -18.37
   * - Noise figure
     - 6.5 dB max
     - 4.83
     - 4.52
     - 5.43
     - 5.56
     - 4.18
   * - Peak offset at the trim point
     - 40 MHz max
     - 12.0
     - 5.4
     - 10.1
     - 10.0
     - 10.0
   * - Trim code
     -
     - 14
     - 23
     - 8
     - 14
     - 15
   * - Codes to spare
     - 3 min
     - 14
     - 8
     - 8
     - 14
     - 15
   * - Ring ratio, held code
     - 0.1 max
     - 0.0011
     - 0.0021
     - 0.0006
     - 0.0013
     - 0.0008
   * - Rail impedance, VDD to VSS
     -
     - 2.99 ohm
     - 3.21 ohm
     - 2.83 ohm
     - 3.03 ohm
     - 2.96 ohm
   * - Rail impedance, VDDO to VSSO
     -
     - 3.32 ohm
     - 3.58 ohm
     - 3.14 ohm
     - 3.35 ohm
     - 3.30 ohm

The rail impedance peaks between 0.46 and 0.69 GHz. The package trims one
to four codes lower than the ideal supply (section 4), because the
inductive rails tilt the broad response of the active inductor (design
note 4.3). K is smallest at code 31 at every corner.

The ground wires set the stability margin in the package. ``make
package-sweep`` (benches/package_sweep.toml, lna_ai and lna_dac
extracted, run on these circuits and layouts on 2026-12-24) steps VSS
and VSSO together in 0.1 nH
steps and bisects for the largest at which K stays above 1 at every code
from 0.1 to 10 GHz. That is 0.3 nH at tt (K 1.44, and 0.64 at 0.4 nH) and
0.2 nH at ff_hot (K 2.35, and 0.83 at 0.3 nH), each ground wire. So each
ground must be bonded with 0.2 nH or less, which takes several wires or
down-bonds in parallel. K is smallest at code 31 and at 10 GHz, the top
of the specification's band, and was not simulated above it. The VSS
wire matters most: at ff_hot with one wire at 0.3 nH and the other at
0.2 nH, K is 1.16 with VSS at 0.3 nH and 1.92 with VSSO at 0.3 nH (a
scratch run of the package testbench at code 31, not part of the
sweep).

7. Layout
=========

lna_ai and lna_dac are drawn by a klayout.db script (``make layout``)
around transistors, MIMs and res_high_po resistors from Magic's own device
generator. The DAC unit cell, 10.1 x 5.6 um, is drawn once and stepped
into 13 rows of 10, each row mirrored on the one below so that neighbours
share their VDD or VSS rail. In the unit cell the current source XMCS
(1.5/2.37 um) and its cascode XMCC (0.72/0.5 um) differ in width, so they
are two devices side by side in the NMOS row, joined by NS in metal 1.
The edge ring and two inner corners hold the 44 dummies. The other sites
are paired through the array centre and dealt out from the centre
outwards, so the base units and each bit have their centroid on the centre
and a share of every radius. A unit reaches its code line, VBN,
VCAS and VBPL through vias to metal-3 tracks that run along each row.

In lna_ai the 40 loss fingers and the 2 fingers of the tail mirror share one
PMOS diffusion, with the drains of X and XB in ABBA order about the mirror.
The four NMOS of the pairs are 12 segments of two fingers, each a sense
finger with the cross finger stacked on it, in ABBA order and with a dummy
segment at each end. Each side's coupling MIMs and gate bias resistors are
the mirror image of the other side's.

The drawn cells are summarised in this table. The figures come from the
extracted layout (Magic, capacitance only) of these sources, by
``make layout`` and then ``signoff run signoff/lna_core.toml`` (the run of
section 3):
the size is the cell's bounding box (lna_dac.area_um2 = 14264 um2), the
wiring capacitance is the pex figure CELL.wiring_fF, and the devices are
counted in build/signoff/lna_core/netlists/CELL.spice, each finger of
XMPD and XMNB as one device (LVS merges those and compares 1046 in
lna_dac).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Devices
     - DRC and LVS
     - Wiring capacitance
   * - lna_dac
     - 116.4 x 122.5 um
     - 1047 MOS, 1 MIM
     - clean, match
     - 3287 fF
   * - lna_ai
     - 79.4 x 117.6 um
     - 71 MOS, 6 MIM, 6 resistors
     - clean, match
     - 669 fF

The extraction adds the capacitances in this table to the nodes of lna_ai
and to VBPL. Each is the sum of the extracted wiring capacitors (Cw) on the
node in build/signoff/lna_core/netlists/CELL.spice from the same run; the
device capacitances, the bypass MIM's included, are not in them. X, XB,
SA and SB each carry the metal-3 bottom plate of a coupling MIM.

.. list-table::
   :header-rows: 1

   * - Node
     - To VSS
     - To VDD
     - Largest to another node
     - Total
   * - X
     - 31.8 fF
     - 26.5 fF
     - 79.6 fF to GXB
     - 160.3 fF
   * - XB
     - 29.1 fF
     - 24.7 fF
     - 80.0 fF to GXA
     - 155.0 fF
   * - SA
     - 28.1 fF
     - 0 fF
     - 79.3 fF to GSB
     - 123.3 fF
   * - SB
     - 30.3 fF
     - 0 fF
     - 79.3 fF to GSA
     - 125.6 fF
   * - GXA
     - 9.6 fF
     - 0.2 fF
     - 80.0 fF to XB
     - 99.9 fF
   * - GXB
     - 8.8 fF
     - 0.1 fF
     - 79.6 fF to X
     - 99.8 fF
   * - GSA
     - 9.6 fF
     - 0 fF
     - 79.3 fF to SB
     - 99.4 fF
   * - GSB
     - 9.4 fF
     - 0 fF
     - 79.3 fF to SA
     - 97.8 fF
   * - VBPL in lna_ai
     - 2.7 fF
     - 11.9 fF
     - 2.9 fF to XB
     - 20.8 fF
   * - VBPL in lna_dac
     - 37.9 fF
     - 127.9 fF
     - 188.2 fF to VCAS
     - 597.9 fF

About 80 fF is extracted between the two plates of each coupling MIM on top
of the MIM itself, equal on the four of them. X carries 58 fF to the rails,
where the first estimate allowed 25 fF for its bottom plate and wiring.
The active inductor was re-centred on this load (design note 1.17), and
every row of section 3 is simulated with it.

Every DC path of the drawn cells is held within the kit's average current
density at 90 C (the technology LEF, sky130_fd_sc_hd__nom.tlef), as this
table shows. The currents are the schematic's operating point at ff_hot
(1.9 V, 85 C) and code 31, the corner and code that draw the most, by
``signoff sim layout/branch_currents.toml branches --corner ff_hot -j 1``
(``make layout-currents``). At code 0 the DAC dumps the current of its
switched-off units to VDD, which leaves its supply current at 0.36 mA.
The LEF gives no figure for licon and li. Each licon of a device column
carries 0.02 mA or less.

.. list-table::
   :header-rows: 1

   * - Cell
     - Path
     - Current
     - Vias
     - Limit at 90 C
     - Use
   * - lna_ai
     - VDD rail to the PMOS row, each end of the riser
     - 3.28 mA
     - 8 via3
     - 3.84 mA
     - 85 %
   * - lna_ai
     - VDD riser, 1.6 um of metal 4
     - 3.28 mA
     - -
     - 10.9 mA
     - 30 %
   * - lna_ai
     - VDD rail, 1.0 um of metal 3
     - 4.30 mA
     - -
     - 6.8 mA
     - 63 %
   * - lna_ai
     - PMOS source or drain column, two fingers
     - 0.15 mA
     - 1 via2
     - 0.48 mA
     - 31 %
   * - lna_ai
     - PMOS row's X or XB bus to its riser
     - 1.49 mA
     - 4 via3
     - 1.92 mA
     - 77 %
   * - lna_ai
     - X or XB riser to the NMOS row
     - 2.00 mA
     - 6 via3
     - 2.88 mA
     - 69 %
   * - lna_ai
     - NMOS drain or source column, one finger
     - 0.33 mA
     - 1 via2
     - 0.48 mA
     - 69 %
   * - lna_ai
     - NMOS VSS bus to a VSS vertical, vertical to the VSS rail
     - 2.30 mA
     - 6 via3
     - 2.88 mA
     - 80 %
   * - lna_ai
     - VSS rail, 1.0 um of metal 3
     - 4.30 mA
     - -
     - 6.8 mA
     - 63 %
   * - lna_ai
     - loss resistor head, each level of via1 to via3
     - 0.51 mA
     - 9 a level
     - 2.61 mA (via1)
     - 20 %
   * - lna_ai
     - loss resistor to the VDD rail
     - 0.51 mA
     - 4 via3
     - 1.92 mA
     - 27 %
   * - lna_ai
     - tail mirror, XMPM to XMNT and XMNT to the VSS vertical
     - 0.31 mA
     - 1 via2 or via3, 2 via1
     - 0.48 mA, 0.58 mA
     - 64 %, 53 %
   * - lna_dac
     - VBPL diode XMPD, each finger's column
     - 0.17 mA
     - 1 via1, 1 via2
     - 0.29 mA, 0.48 mA
     - 59 %, 36 %
   * - lna_dac
     - VBPL bus to its trunk
     - 0.34 mA
     - 1 via3
     - 0.48 mA
     - 71 %
   * - lna_dac
     - VDD strap to the bias row
     - 0.36 mA
     - 1 via2
     - 0.48 mA
     - 75 %
   * - lna_dac
     - unit rail to its strap, two rows of 10 units
     - 0.08 mA
     - 1 via1
     - 0.29 mA
     - 27 %
   * - lna_dac
     - VDD and VSS straps, 0.8 um of metal 2
     - 0.36 mA
     - -
     - 2.24 mA
     - 16 %

The series resistance of the active inductor's loss path and its effect
on G/gm are estimated in design note 3.8.

.. image:: layout_lna_dac.png

.. image:: layout_lna_ai.png

8. Known limitations
====================

- The gain at X expands by up to 0.97 dB to 150 mV peak at fs_cold,
  inside the 1 dB row of the drawn core but with little margin (section 3).
  In a scratch run of that bench at fs_cold with a 10 ps largest step
  instead of its 20 ps, the figure read 0.978 dB against the 0.969 dB
  that signoff/lna_core.toml gives on the extracted lna_ai and lna_dac,
  so about 0.01 dB of the 0.03 dB margin is the bench's time step
  (design note 2.12).
- The active inductor's loaded Q at X is 0.5 to 1.2 over the corners and
  codes (the lna_ai block bench, doc/crossings.rst), not the 3 planned,
  because G/gm must stay at 1.2 or more at fs and -20 C. The S21 peak is
  therefore broad.
- The loss PMOS kept 0.09 to 0.15 V of Vov - VSD at code 0, short of the
  0.2 V planned, on the schematic of the first landing (design note
  1.13). That margin has not been measured again since the active
  inductor was re-centred.
- lna_gain runs 2.4 mA instead of the 1.2 mA planned, and the input
  stage's current follows the process and temperature from 2.63 to
  5.11 mA (section 5).
- lna_buffer and lna_decap are not drawn. On the die VSS and VSSO share
  the p-substrate, and 5 ohm between them in the package testbench
  brought K at ff_hot down to 1.03 on the schematic (design note 4.4).
- RFOUT reaches its port with no bondwire in the package testbench.
- Each ground wire must stay at 0.2 nH or less for K above 1 at ff_hot
  (section 6).
- The behavioural model compresses 2.0 dB later than the transistors at
  tt, and its S21 peak lies up to 30 MHz above theirs, so a trim on the
  model picks one code lower at four corners (doc/model.rst, section 3).
