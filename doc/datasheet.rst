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
follower drives RFOUT through 10 pF.

The trim code is the one whose S21 peak lies nearest 2.44 GHz at 1.8 V and
27 C, and of two equal codes the lower. It is chosen once for each die and
then held over supply and temperature.

2. Conditions
=============

The figures are for the conditions in this table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.7 to 1.9 V, 1.8 V typical
   * - Temperature
     - -20 to 85 C
   * - Source and load
     - 50 ohm, board DC block, 1 nH bondwire with Q of 30 at 2.44 GHz
   * - Pad
     - 1.06113 pF, the Liberty view of sky130_fd_io__top_analog_pad, pin pad
   * - IBIAS
     - the output of a beta-multiplier reference on res_high_po (its
       testbench part cgm_reference), 20 uA at tt and 27 C, 14.5 uA at ss,
       high R, 1.7 V, -20 C, and 28.6 uA at ff, low R, 1.9 V, 85 C
   * - Process corners
     - tt; ss with R and C high, -20 C; ff with R and C low, 85 C; sf, 85 C;
       fs, -20 C (locked in signoff/corners.toml)

3. Performance
==============

The rows below are the specification's, with the worst value over each row's
points. They come from ``signoff run signoff/lna.toml`` on these sources,
simulated from the schematic with estimated wire loads, on 2026-12-24.
lna_ai and lna_dac are drawn (section 6), but these rows do not simulate
their extraction yet, and the Verilog-A model is not built.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - S21 at 2.44 GHz, held code
     - 11 dB min
     - 16.50 dB
     - ff_hot, 1.7 V, 85 C
   * - S21 peak offset at the trim point
     - 40 MHz max
     - 14.4 MHz
     - tt
   * - Noise figure, 290 K source
     - 6.5 dB max
     - 5.75 dB
     - ss_cold, 1.7 V, 85 C
   * - Noise figure at tt (stretch)
     - 5 dB max
     - 4.85 dB
     - tt
   * - S11, held code
     - -7 dB max
     - -11.50 dB
     - ss_cold, 1.7 V, 85 C
   * - Rollett K, 0.1 to 10 GHz, every code
     - above 1
     - 143.6
     - ss_cold, 1.9 V, -20 C
   * - Ring ratio, every code
     - 0.1 max
     - 0.0027
     - ss_cold
   * - Ring ratio, held code
     - 0.1 max
     - 0.0024
     - ss_cold, 1.7 V, 85 C
   * - Settling after the supply ramp
     - 5 us max
     - 1.76 us
     - ss_cold
   * - Tone gain after power-up
     - 11 dB min
     - 17.43 dB
     - ff_hot
   * - Supply power, tt
     - 34 mW max
     - 19.54 mW
     - tt
   * - Input P1dB, tt
     - -30 dBm min
     - -25.85 dBm
     - tt
   * - S21 under mismatch, 12 samples
     - 11 dB min
     - 17.31 dB
     - tt, 85 C
   * - Peak offset under mismatch, 12 samples
     - 40 MHz max
     - 12.5 MHz
     - tt
   * - Model against transistors
     - 1 dB max
     - not built
     -

The supply power includes the 0.1 mW of the bias reference of the
testbench. The trim codes chosen at the five corners are 13 (tt), 28
(ss_cold), 3 (ff_hot), 9 (sf_hot) and 17 (fs_cold).

4. Trim range and response
==========================

The plot below shows the S21 peak against the code at the trim point. It was
drawn by scripts/plot_results.py from the trim search of the same run.

.. image:: trim_range.png

The S-parameters at tt with the held code are shown below, from the same run.

.. image:: s_parameters_tt.png

5. Operating point
==================

The currents at tt, 1.8 V and 27 C are listed in this table. They come from
an .op of the sparam testbench on the same sources (schematic).

.. list-table::
   :header-rows: 1

   * - Block
     - Code 0
     - Code 13
     - Code 31
   * - lna_input
     - 3.44 mA
     - 3.44 mA
     - 3.44 mA
   * - lna_gain
     - 2.28 mA
     - 2.28 mA
     - 2.28 mA
   * - lna_ai (tails and mirror)
     - 0.87 mA
     - 1.65 mA
     - 2.79 mA
   * - lna_buffer
     - 2.99 mA
     - 2.98 mA
     - 2.97 mA
   * - Whole supply, with bias, DAC and reference
     - 10.03 mA
     - 10.85 mA
     - 11.93 mA
   * - X
     - 1.734 V
     - 1.703 V
     - 1.675 V
   * - VBPL
     - 0.743 V
     - 0.632 V
     - 0.519 V

6. Layout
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
``make layout`` and then
``signoff run signoff/lna_core.toml --only drc,lvs,pex,faults -j 2``:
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
     - 677 fF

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
     - 35.4 fF
     - 26.5 fF
     - 79.7 fF to GXB
     - 163.9 fF
   * - XB
     - 32.7 fF
     - 24.7 fF
     - 80.1 fF to GXA
     - 158.7 fF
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
     - 9.5 fF
     - 0.2 fF
     - 80.1 fF to XB
     - 99.9 fF
   * - GXB
     - 8.7 fF
     - 0.1 fF
     - 79.7 fF to X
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
of the MIM itself, equal on the four of them. X carries 62 fF to the rails,
where the schematic allows 25 fF for its bottom plate and wiring, so the
resonance will sit lower than on the schematic until the port MIMs are cut
again.

.. image:: layout_lna_dac.png

.. image:: layout_lna_ai.png

7. Known limitations
====================

The loaded Q of the active inductor is about 1, not the 3 planned, so the S21
peak is broad. The loss PMOS keep 0.09 to 0.15 V of Vov - VSD at code 0, short
of the 0.2 V planned, and the gain at X expands by up to 1.85 dB near 113 mV
peak at fs and -20 C. Because the input stage holds its gm rather than its
current, its current ranges from 2.6 mA at ss_cold to 5.1 mA at ff_hot.
lna_gain runs 2.4 mA instead of the 1.2 mA planned, which the noise figure
needs (doc/design_notes.rst).
