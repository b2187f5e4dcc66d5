=====================================================
medband-ailna: 2.44 GHz inductorless LNA, datasheet
=====================================================

1. Description
==============

The LNA amplifies 2.44 GHz at the RFIN pad of a SKY130 die with no spiral
inductor. A current-reuse inverter with a 500 ohm feedback resistor and a
cascoded NMOS matches the 1 nH bondwire and the 1.061 pF pad. Its current is
set by a servo that holds the NMOS gm near the reciprocal of a resistor
drawn like the feedback resistor, so the match and the noise do not follow
the bias reference. A common-source
stage drives node X through a 2 pF MIM. X is loaded by a grounded gyrator
active inductor: a cross-coupled NMOS pair stacked on an equal sense pair,
whose gates are cross-coupled from the source nodes, with triode PMOS and
res_high_po loss resistors at the drains. A 5-bit DAC steers (24 + 2 code)
units of 4 uA, mirrored from their own bias leg (lna_trim_bias), into
the PMOS diode that makes VBPL. VBPL is the gate of the
loss PMOS, and a mirror from it sets the pairs' tail current, so gm and
loss follow one current and the resonance follows the code. An NMOS source
follower on its own rails VDDO and VSSO drives RFOUT through 10 pF. The
input stage has a ground of its own (VSSI) and its PMOS a filtered rail
inside the block. VDD and VDDO each carry a damped decoupling block,
lna_decap, that returns on a ground pin of its own (VSSD for VDD, VSSDO
for VDDO); the follower's drain has a damped bypass to VSSO. lna_esd puts kit
diodes on RFIN and RFOUT, a clamp across each rail pair and back-to-back
diodes between the grounds (section 6).

The trim code is chosen once for each die at final test, in the package,
at 1.8 V and 27 C, from the ratio of abs(S21) at 2.44 GHz times and over
1.1, and then held over supply and temperature (section 4).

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
   * - VSSI
     - ground
     - the input stage's own ground, to which RFIN is referred
   * - VSSD
     - ground
     - return of the decoupling on VDD, so that supply ripple current
       lifts neither VSSI nor VSS
   * - VSSDO
     - ground
     - return of the decoupling on VDDO, so that supply ripple current
       does not lift VSSO, to which the follower and RFOUT's pad are
       referred
   * - RFIN
     - input
     - from the pad, DC level set by the input stage, DC-blocked on the board
   * - RFOUT
     - output
     - 50 ohm drive, AC-coupled inside through 10 pF
   * - IBIAS
     - input
     - about 20 uA into the pin at tt, from a constant-gm reference
   * - EN
     - input
     - static 1.8 V CMOS, high for on; low stops every current of the IP,
       the current into IBIAS included (section 4.3)
   * - TRIM4 to TRIM0
     - input
     - static 1.8 V CMOS trim code, TRIM4 the most significant bit
   * - GAIN
     - input
     - static 1.8 V CMOS, high for full gain; low lowers S21 by about
       12 dB at tt (section 4.4)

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
     - ideal, with VDDO tied to VDD and every ground to VSS, for the rows
       of section 3; through the bondwires of section 6 for its rows
   * - Package (section 6)
     - each supply and ground pin and RFOUT through its own bondwire, the
       supplies and RFOUT at 1 nH and the grounds at 0.2 nH (and 0.5 nH
       for the stability rows), Q of 30. S21, S11, the noise figure and
       the trim are shown with each ground wire at 0.2 nH, so every ground
       pin must be bonded with 0.2 nH or less (several wires or a
       down-bond).
   * - Process corners
     - tt; ss with R and C high, -20 C; ff with R and C low, 85 C; sf, 85 C;
       fs, -20 C (locked in signoff/corners.toml). Crossings of the
       passives against the transistors are in doc/crossings.rst.

3. Performance
==============

The rows below are the specification's, with the worst value over each
row's points. They come from ``signoff run signoff/lna.toml`` in CI
(``.ci/run``) on a clean clone of these circuits and layouts on
2026-12-25 (941 s of wall time beside the run of
signoff/lna_core.toml), which ended in SIGNOFF PASS with its planted
fault caught. The DAC's nsdm and psdm strips over its tap rails were
widened after that run (section 7); the extracted netlists of lna_ai and
lna_dac are byte for byte the same with either strip. lna_ai and lna_dac
are simulated from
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
     - 15.64 dB
     - ff_hot, 1.7 V, 85 C
   * - S21 peak offset at the trim point
     - 40 MHz max
     - 21.8 MHz
     - ff_hot
   * - Noise figure, 290 K source
     - 6.5 dB max
     - 5.97 dB
     - ss_cold, 1.7 V, 85 C
   * - Noise figure at tt (stretch)
     - 5 dB max
     - 4.97 dB
     - tt
   * - S11, held code
     - -7 dB max
     - -8.09 dB
     - ss_cold, 1.7 V, 85 C
   * - Rollett K, 0.1 to 10 GHz, every code
     - above 1
     - 185.9
     - ss_cold, 1.9 V, -20 C
   * - Ring ratio, every code
     - 0.1 max
     - 0.0026
     - ss_cold
   * - Ring ratio, held code
     - 0.1 max
     - 0.0025
     - ss_cold, 1.7 V, 85 C
   * - Settling after the supply ramp
     - 5 us max
     - 1.99 us
     - ss_cold
   * - Tone gain after power-up, tt
     - 11 dB min
     - 18.57 dB
     - tt
   * - Tone gain after power-up
     - 11 dB min
     - 16.68 dB
     - ff_hot
   * - Supply power, tt
     - 34 mW max
     - 20.68 mW
     - tt
   * - Input P1dB, tt
     - -30 dBm min
     - -25.13 dBm
     - tt
   * - S21 under mismatch, 12 samples
     - 11 dB min
     - 16.80 dB
     - tt, 85 C, sample 10
   * - Peak offset under mismatch, 12 samples
     - 40 MHz max
     - 17.1 MHz
     - tt, sample 5
   * - Model against transistors, peak S21
     - 1 dB max
     - 0.140 dB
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
     - 1.086
     - ff_hot, 1.9 V, -20 C
   * - Largest abs(S11 S22 - S12 S21), every code
     - 1 max
     - 0.528
     - fs_cold, 1.9 V, -20 C
   * - Ring ratio under mismatch, held code, 12 samples
     - 0.1 max
     - 0.0018
     - tt, 85 C, sample 2
   * - Gain drift over the last 50 ns of each compression step
     - 0.1 dB max
     - 0.014 dB
     - tt

The rows of the modes, from the same run, are below (sections 4.1, 4.3
and 4.4).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - Trim trials within 40 MHz, of 100, in the package
     - 95 min
     - 99
     - ff_hot
   * - Off current (VDD, VDDO and IBIAS), EN low, tt
     - 1 uA max
     - 0.075 uA
     - tt
   * - Off current, EN low
     - 10 uA max
     - 2.94 uA
     - ff_hot
   * - Wake-up after EN rises, S21 within 0.5 dB
     - 2 us max
     - 1.13 us
     - ss_cold
   * - Low-gain step of S21, tt
     - 9 to 15 dB
     - 11.6 dB
     - tt
   * - Input P1dB, GAIN low, tt
     - -18 dBm min
     - -14.8 dBm
     - tt
   * - Noise figure, GAIN low
     - 15 dB max
     - 12.5 dB
     - ff_hot
   * - S11, GAIN low
     - -7 dB max
     - -10.8 dB
     - ss_cold
   * - Rollett K, GAIN low, every code
     - 1 min
     - 371
     - ss_cold
   * - mu, GAIN low, every code
     - 1 min
     - 1.101
     - ff_hot
   * - Settling after a switch of GAIN, tt
     - 1 us max
     - 0.3 us
     - tt

The rows of the drawn core come from ``signoff run
signoff/lna_core.toml`` in the same CI run, on the extracted lna_ai and
lna_dac. DRC, LVS and extraction pass on both cells. The sign-off's DRC
does not test nsd.5a and psd.5a (nsdm and psdm round diffusion and tap,
0.125 um); the layout script checks both on each cell that it draws and
writes no cell that breaks them.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - Gain at X within 1 dB of small signal to 150 mV peak, held code
     - 1 dB max
     - 0.915 dB
     - fs_cold
   * - Ringing at X and RFOUT after a pulse, codes 0 to 31
     - 0.1 max
     - 0.00002
     - ss_cold
   * - Smallest DAC step over the mean step, 12 samples
     - 0.5 min
     - 0.746
     - tt, sample 1

The supply power includes the 0.1 mW of the bias reference of the
testbench. The compression point is read with the bias settled: a quick
20 ns sweep gives -26.02 dBm, and three steps of 180 ns about it give
-25.13 dBm.

4. Trim and curves
==================

4.1 Trim procedure
------------------

The code is set once for each die at final test, in the package, at
1.8 V and 27 C, with RFIN driven from 50 ohm and RFOUT into 50 ohm. The
S21 peak is flat to about 0.01 dB over 40 MHz, so a tester's 0.05 dB of
repeatability or 0.1 dB/GHz of fixture tilt would move a peak reading by
about three codes. The trim therefore reads the ratio R of abs(S21) at
2.684 GHz to abs(S21) at 2.218 GHz (2.44 GHz times and over 1.1), which
rises with the code.

1. Measure R at code 0 and at code 31. If the target of -0.11 dB does
   not lie between them, also measure codes 1 and 30, keep the code of
   the four whose R is nearest the target, and go to step 4.
2. Bisect on the code for the two neighbours whose R brackets -0.11 dB.
3. Measure R at one more code on each side of the pair, fit a straight
   line through the four, and keep the code of the pair whose fitted R
   is nearer -0.11 dB, the lower of two equal ones. The fit averages the
   tester's error over four readings.
4. Blow the code into the fuses that drive TRIM4 to TRIM0. It is then
   held over supply and temperature.

lna_measure/trim.py and Testbench.trim run this search on the
transistors in every bench, on the specification's fixture for the locked
rows and in the package for the package rows. At the code that puts the
peak on 2.44 GHz, R reads -0.05 dB (ff_hot, fixture) to -0.11 dB
(ss_cold, package), and it moves 0.19 to 0.28 dB for 50 MHz of peak
(every code at each corner's trim point, schematic with the extracted
lna_ai and lna_dac, design note 7.1). The
row trim_trials reads all 32 codes once in the package at each corner
and repeats the search 100 times with seeded errors of 0.05 dB rms on
every reading and a fixture tilt drawn within 0.1 dB/GHz; it counts the
trials whose chosen code puts the peak within 40 MHz of 2.44 GHz (95 or
more, section 3).

4.3 Power-down
--------------

EN low stops every current of the IP while the chip's bias reference
stays on. lna_enable buffers the pin with two inverters, opens a switch
in series with IBIAS, pulls VBN and VBND low and VBP and VBPL to VDD, and
lna_input parks its servo with PGB at VDD and SG at VSS. When EN rises,
the servo's start-up device (XSU, released by EN through XSUP) pulls PGB
down until the stage carries current and SG returns near 0.8 V, and then
turns off. The off current, from VDD and VDDO and into IBIAS with both
rail clamps' leakage, is read 100 us into a transient with EN low, where
two 10 us windows agree within 10 nA; it is still falling slowly there
(design note 7.2), so the figure is an upper bound. The wake-up time is
the time after EN rises until the gain of a 2.44 GHz tone stays within
0.5 dB of its value 6 us later. Both are rows of section 3.

4.4 Low-gain mode
-----------------

GAIN low takes the whole step inside the input stage. A low-Vt switch
XMLG with two 101 ohm units in series puts about 210 ohm across the
feedback resistor XRF, which lowers the stage's gain, and a mirror leg
of the servo (XMZL through XMZS) lowers its gm, so the stage's current
falls from 3.1 to 1.4 mA at tt and the input resistance, which the lower
feedback resistance would pull down, stays near 50 ohm. The trim code is
held from the full-gain trim. A step anywhere before the follower raises
the follower-limited compression point by the size of the step, and the
nodes of the gain stage cannot carry a switch's capacitance without
moving the S21 peak, so no part of the step is taken later (design note
7.3). The rows of the mode are in section 3. The step is specified at
tt; at ss_cold it is about 8 dB (7.96 dB, the low_gain bench at ss_cold,
schematic with the extracted lna_ai and lna_dac, design note 7.3),
because the switch's resistance still spreads about two to one over the
corners.

4.2 Curves
----------

The curves in this section come from ``make curves`` on 2026-12-24
(benches/curves.toml, lna_ai and lna_dac extracted, the other blocks
schematic) unless they name the model. They are of the circuits before
the ESD leaf, the new pins, the input stage's rail filter, the
follower's gate stopper, lna_trim_bias and the feedback resistor of about
500 ohm, and were not run again for this edition: the trim codes, S11
and NF have moved since (sections 3 and 6 give the present figures). The plot below gives the S21 peak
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
later than the transistors, whose settled IP1dB (-25.16 dBm in section 3)
is the figure to use, because the model limits only the gm stage
(doc/model.rst, section 3).

.. image:: compression.png

5. Operating point and current budget
=====================================

The currents below come from the block bench lna_currents (``make
currents`` of 2026-12-25), which wires the blocks as in lna_top with a
0 V source in each block's supply, on the same sources, with lna_ai and
lna_dac extracted; lna_trim_bias shares lna_bias's source, and lna_esd,
which carries only leakage, is left out. The table is at tt, 1.8 V and
27 C, at codes 0, 16 and 31 (the held code at tt is 12), beside the
typical budget of the specification's plan.

.. list-table::
   :header-rows: 1

   * - Block
     - Budget
     - Code 0
     - Code 16
     - Code 31
   * - lna_bias and lna_trim_bias
     - 0.04 mA
     - 0.097 mA
     - 0.097 mA
     - 0.097 mA
   * - lna_input
     - 3.5 mA
     - 3.39 mA
     - 3.39 mA
     - 3.39 mA
   * - lna_gain
     - 1.2 mA
     - 2.38 mA
     - 2.38 mA
     - 2.38 mA
   * - lna_ai (tails and mirror)
     - 1.5 mA
     - 1.24 mA
     - 2.66 mA
     - 3.85 mA
   * - lna_dac
     - 0.2 mA
     - 0.33 mA
     - 0.33 mA
     - 0.33 mA
   * - lna_buffer
     - 3.0 mA
     - 2.96 mA
     - 2.95 mA
     - 2.94 mA
   * - lna_decap
     - 0
     - 0
     - 0
     - 0
   * - Whole IP
     - 9.44 mA
     - 10.39 mA
     - 11.79 mA
     - 12.98 mA
   * - Testbench reference
     -
     - 0.060 mA
     - 0.060 mA
     - 0.060 mA
   * - X
     -
     - 1.713 V
     - 1.667 V
     - 1.639 V
   * - VBPL
     -
     - 0.717 V
     - 0.572 V
     - 0.470 V

The differences from the budget and their reasons:

- lna_gain runs twice its share, because with 1.2 mA the active
  inductor's noise reached the output and NF was 6.15 dB at tt (design
  note 1.11).
- lna_ai runs 1.24 to 3.85 mA over the codes against about 0.9 to 2.1 mA
  planned. The DAC steps two units a code so that the trim covers R and C
  moving together (design review S3), and the tail mirror gives 6.8
  times the DAC current so that the range is centred on the extracted
  load at X (design note 1.17).
- lna_dac draws its 86 units (24 base and 62 switched, two a code) at
  every code, because a unit that is off dumps its current to VDD. Its
  units are 4 uA, mirrored from lna_trim_bias (design note 1.22).
- lna_input holds its gm, not its current, near the reciprocal of a
  resistor drawn like RF (design note 1.18). Its current is 3.39 mA at tt
  and runs from 2.59 mA at ss_cold to 4.96 mA at ff_hot.
- lna_bias with lna_trim_bias draws 0.097 mA against 0.04 mA: the
  trim bias leg carries 80 uA so that the DAC's units run at 4/3 of VBN's
  current density. The reference that makes IBIAS is off the die.

Over the locked corners the whole supply current is 7.80 to 9.75 mA at
ss_cold (1.7 V) and 14.96 to 18.33 mA at ff_hot (1.9 V), codes 0 to 31,
the reference included. The power row of section 3 is judged at tt only.

6. Supply, ground and package
=============================

The LNA has five ground pins and two supplies. VDD and VSS feed the bias,
the gain stage, the active inductor and the DAC. The input stage has its
own ground VSSI, to which RFIN is referred, and its PMOS sits on a rail
VDDI behind 20 ohm with 20 pF to VSSI. The follower has its own rails
VDDO and VSSO, with a 20 pF bypass behind 2 ohm between them. Each supply
carries one lna_decap, whose return has a pin of its own: VSSD for VDD
and VSSDO for VDDO. A supply ripple's current then crosses neither the
input side's ground nor VSSO, and the two sides share no return. Every
ground must be bonded apart and joined only on the board. lna_esd joins
them on the die through back-to-back diodes (section 6.1).

Each lna_decap has an undamped 20 pF MIM and 200 pF of NMOS capacitance
in inversion behind 3.2 ohm of res_high_po, about the characteristic
impedance of the loop of a supply wire and a ground wire. Only lna_ai
and lna_dac are drawn so far (section 7).

The package testbench places the wires in this table, each with Q of 30
at 2.44 GHz. The supply source and both 50 ohm ports are on the board's
ground. Each pad's capacitance returns to its die ground (RFIN's to VSSI,
RFOUT's to VSSO). The bias reference and the trim pins are on the die's
rails, and the trim is run again with the package in place. Resistors
between the ground taps stand for the shared p-substrate, estimated
beside each element from a floorplan sketch and the p-well's sheet
resistance (733 to 1467 ohm).

.. list-table::
   :header-rows: 1

   * - Wire
     - Inductance
   * - VDD, VDDO, each
     - 1 nH
   * - VSS, VSSI, VSSD, VSSO, VSSDO, each
     - 0.2 nH, and 0.5 nH in a second run of the stability rows
   * - RFIN, RFOUT, each, with the kit's pad (1.061 pF)
     - 1 nH

The figures of the package testbench at the five corners are listed
below, each at the corner's own supply and temperature. They come from
the package bench of ``signoff run signoff/lna.toml`` in CI on a clean
clone on 2026-12-25 (section 3), with lna_ai and lna_dac extracted and
the other blocks from their schematics. The rail impedance is the largest magnitude
between the die's rails from 0.1 to 10 GHz, at the held code.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - Rollett K, 0.1 to 20 GHz, every code, 0.2 nH
     - 1 min
     - 3.44
     - 3.73
     - 3.16
     - 2.79
     - 4.36
   * - mu, same span, 0.2 nH
     - 1 min
     - 1.014
     - 1.015
     - 1.013
     - 1.015
     - 1.013
   * - Largest abs(S22), same span, 0.2 nH
     - 1 max
     - 0.986
     - 0.985
     - 0.986
     - 0.985
     - 0.987
   * - Rollett K, every code, 0.5 nH
     - 1 min
     - 1.49
     - 1.50
     - 1.47
     - 1.39
     - 1.61
   * - mu, every code, 0.5 nH
     - 1 min
     - 1.027
     - 1.031
     - 1.022
     - 1.028
     - 1.024
   * - Largest abs(S22), 0.5 nH
     - 1 max
     - 0.971
     - 0.968
     - 0.974
     - 0.968
     - 0.974
   * - S21 at 2.44 GHz, held code (dB)
     - 11 dB min
     - 17.14
     - 16.13
     - 15.52
     - 15.79
     - 17.57
   * - S11, held code (dB)
     - -7 dB max
     - -14.78
     - -11.13
     - -13.57
     - -13.04
     - -16.88
   * - Noise figure (dB)
     - 6.5 dB max
     - 4.94
     - 4.70
     - 5.49
     - 5.67
     - 4.30
   * - Peak offset at the trim point (MHz)
     - 40 max
     - 4.7
     - 1.7
     - 15.1
     - 1.6
     - 5.1
   * - Trim code
     - 
     - 15
     - 28
     - 7
     - 13
     - 18
   * - Codes to spare
     - 3 min
     - 15
     - 3
     - 7
     - 13
     - 13
   * - Ring ratio, held code
     - 0.1 max
     - 0.0016
     - 0.0022
     - 0.0008
     - 0.0018
     - 0.0015
   * - 1 V on the board's VDD, at RFOUT (dB down)
     - 20 min
     - 28.3
     - 32.4
     - 28.4
     - 30.9
     - 26.7
   * - 1 V on the board's VDDO, at RFOUT (dB down)
     - 20 min
     - 25.2
     - 25.6
     - 25.1
     - 25.4
     - 25.2
   * - Rail impedance, VDD to VSSD (ohm)
     - 
     - 3.01
     - 3.21
     - 2.88
     - 3.04
     - 2.98
   * - Rail impedance, VDDO to VSSO (ohm)
     - 
     - 4.83
     - 4.25
     - 5.68
     - 4.79
     - 4.85

K is worst at code 0 at every corner, and so are mu and abs(S22) but
at ff_hot with 0.5 nH, where mu is worst at code 31 and abs(S22) at code
3. mu stays within
a few percent of 1 at the low end of the sweep, where the output's DC
blocks make abs(S22) approach 1. The rail impedance of VDD peaks between
0.44 and 0.63 GHz and that of VDDO near 2.1 GHz.

Ground inductance and substrate (``make package-sweep`` of 2026-12-25,
lna_ai and lna_dac extracted, the other blocks from their schematics).
Every ground wire is set to the same value, the supply wires stay at
1 nH, and K and mu are read over 0.1 to 20 GHz at all 32 codes. K and mu
stay above 1 up to 1.5 nH at tt and 1.1 nH at ff_hot, above 1 nH, the
target for stability alone (the gain and the trim need 0.2 nH, section
2); at ff_hot, 1.2 nH gives K 0.879 and mu 0.995 at code 31.
The package testbench at 0.2 nH with the substrate resistances between
the ground taps at a tenth and ten times their floorplan estimate
(benches/parts/package.spice) gives:

.. list-table::
   :header-rows: 1

   * - Substrate
     - tt, 0.1x
     - tt, 10x
     - ff_hot, 0.1x
     - ff_hot, 10x
   * - Smallest K, 0.1 to 20 GHz
     - 5.97
     - 2.99
     - 5.72
     - 2.74
   * - Smallest mu
     - 1.025
     - 1.012
     - 1.024
     - 1.011
   * - Largest abs(S22)
     - 0.974
     - 0.987
     - 0.974
     - 0.988
   * - S21 (dB)
     - 17.11
     - 17.17
     - 15.21
     - 15.27
   * - 1 V on the board's VDD, at RFOUT (dB down)
     - 26.4
     - 28.0
     - 27.3
     - 28.5

6.1 ESD
-------

lna_esd places one 1 by 50 um strip of the kit's 05v5 diodes from RFIN
to VDD and to VSSI, and one from RFOUT to VDDO and to VSSO. RFOUT's
diode to VSSO is a P+ strip in an n-well on RFOUT (diode_pd2nw_05v5), as
the ground links are, and not an N+ strip, because the 50 ohm port
forward-biases it by the output swing (design notes, 6.3). A
gate-grounded clamp of the kit's ESD NMOS (32 fingers of 40.31 um)
spans each rail pair, VDD to VSS and VDDO to VSSO. Back-to-back diodes
join VSSI, VSSD and VSSO to VSS and VSSDO to VSSO. A 23 kohm resistor
holds RFOUT's pad at VSSO between the board's DC block and the on-chip
coupling. The sizes follow the kit's own analog and ground pads. Nothing
here simulates ESD, so the 2 kV HBM target is not shown. The scheme's
capacitance is in every testbench, since the leaf sits in lna_top.

RFIN's clamps under the transmitter of the modes (``signoff sim
benches/esd.toml esd_transmit`` of 2026-12-25 at the five corners,
schematic of lna_esd alone). The pad is driven by an ideal source of
1.05 V peak at 2.44 GHz about the two ends of the off state's window,
0.65 and 0.93 V, so the largest forward bias is set by the swing: 0.40 V
on the diode to VSSI, and 1.98 V less VDD on the diode to VDD (0.08 to
0.28 V). The DC rows give each diode's current at that bias. Nothing here
judges the off LNA behind the pad; that bench comes with the modes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - RFIN's capacitance at 2.44 GHz (fF)
     - 90.2
     - 99.0
     - 79.7
     - 82.4
     - 96.5
   * - RFOUT's capacitance at 2.44 GHz (fF)
     - 78.1
     - 80.3
     - 75.2
     - 89.2
     - 67.4
   * - Capacitance of the ground links, VSSD to the others (fF)
     - 159.5
     - 160.8
     - 157.8
     - 185.1
     - 136.4
   * - Diode to VSSI at 0.4 V forward, DC (uA)
     - 0.022
     - 0.0003
     - 1.40
     - 1.40
     - 0.0003
   * - Diode to VDD at 1.98 V on RFIN, DC (uA)
     - 9e-6
     - 4e-7
     - 5e-4
     - 0.073
     - 8e-8
   * - Tone current into the pad, 0.65 V level (mA)
     - 1.49
     - 1.63
     - 1.32
     - 1.38
     - 1.59
   * - Its second harmonic (mA)
     - 0.125
     - 0.133
     - 0.114
     - 0.078
     - 0.162
   * - Tone current into the pad, 0.93 V level (mA)
     - 1.46
     - 1.60
     - 1.29
     - 1.37
     - 1.54
   * - Its second harmonic (mA)
     - 0.053
     - 0.060
     - 0.044
     - 0.013
     - 0.091

7. Layout
=========

lna_ai and lna_dac are drawn by a klayout.db script (``make layout``)
around transistors, MIMs and res_high_po resistors from Magic's own device
generator. The DAC unit cell, 10.1 x 5.6 um, is drawn once and stepped
into 13 rows of 10, each row mirrored on the one below so that neighbours
share their VDD or VSS rail. In the unit cell the current source XMCS
(1.5/2.37 um) and its cascode XMCC (0.72/0.5 um) differ in width, so they
are two devices side by side in the NMOS row, joined by NS in metal 1.
The edge ring and two inner corners hold the 44 dummies, each of them a
cell of the same outline (lna_dac_dummy) that holds only XMCS and XMCC,
every terminal on VSS. The other sites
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
``make layout`` and then ``signoff run signoff/lna_core.toml --only
drc,lvs,pex`` on the sources of 2026-12-25 with lna_dac_dummy, and
again with the wider implant strips of 2026-12-26, which gave the same
figures and netlists:
the size is the cell's bounding box (lna_dac.area_um2 = 14264 um2), the
wiring capacitance is the pex figure CELL.wiring_fF, and the devices are
counted in build/signoff/lna_core/netlists/CELL.spice, each finger of
XMPD and XMNB as one device (LVS merges those, drops the dummies'
devices, whose terminals are all on VSS, and compares 703 in lna_dac).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Devices
     - DRC and LVS
     - Wiring capacitance
   * - lna_dac
     - 116.4 x 122.5 um
     - 783 MOS, 1 MIM
     - clean, match
     - 2926 fF
   * - lna_ai
     - 79.4 x 117.6 um
     - 71 MOS, 6 MIM, 6 resistors
     - clean, match
     - 679 fF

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
     - 32.2 fF
     - 26.7 fF
     - 79.6 fF to GXB
     - 160.9 fF
   * - XB
     - 29.5 fF
     - 24.8 fF
     - 80.0 fF to GXA
     - 155.6 fF
   * - SA
     - 28.3 fF
     - 0.0 fF
     - 79.3 fF to GSB
     - 123.4 fF
   * - SB
     - 30.4 fF
     - 0.0 fF
     - 79.3 fF to GSA
     - 125.7 fF
   * - GXA
     - 9.7 fF
     - 0.2 fF
     - 80.0 fF to XB
     - 100.0 fF
   * - GXB
     - 8.9 fF
     - 0.1 fF
     - 79.6 fF to X
     - 99.9 fF
   * - GSA
     - 9.7 fF
     - 0.0 fF
     - 79.3 fF to SB
     - 99.5 fF
   * - GSB
     - 9.6 fF
     - 0.0 fF
     - 79.3 fF to SA
     - 98.0 fF
   * - VBPL in lna_ai
     - 2.8 fF
     - 12.0 fF
     - 2.9 fF to XB
     - 20.9 fF
   * - VBPL in lna_dac
     - 41.9 fF
     - 123.6 fF
     - 185.7 fF to VCAS
     - 587.4 fF

About 80 fF is extracted between the two plates of each coupling MIM on top
of the MIM itself, equal on the four of them. X carries 59 fF to the rails,
where the first estimate allowed 25 fF for its bottom plate and wiring.
The active inductor was re-centred on this load (design note 1.17), and
every row of section 3 is simulated with it.

Every DC path of the drawn cells is held within the kit's average current
density at 90 C (the technology LEF, sky130_fd_sc_hd__nom.tlef), as this
table shows. The currents are the schematic's operating point at ff_hot
(1.9 V, 85 C) and code 31, the corner and code that draw the most, with
the DAC on lna_trim_bias as in lna_top, by ``signoff sim
layout/branch_currents.toml branches --corner ff_hot -j 1`` (``make
layout-currents``) run on 2026-12-25. The DAC draws 0.46 mA from VDD at
every code, because it dumps the current of its switched-off units to
VDD. The LEF gives no figure for licon and li. Each licon of a device
column carries 0.03 mA or less.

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
     - 4.06 mA
     - 12 via3
     - 5.76 mA
     - 70 %
   * - lna_ai
     - VDD riser, 1.6 um of metal 4
     - 4.06 mA
     - -
     - 10.9 mA
     - 37 %
   * - lna_ai
     - VDD rail, 1.4 um of metal 3
     - 5.17 mA
     - -
     - 9.52 mA
     - 54 %
   * - lna_ai
     - PMOS source or drain column, two fingers
     - 0.19 mA
     - 1 via2
     - 0.48 mA
     - 39 %
   * - lna_ai
     - PMOS row's X or XB bus to its riser
     - 1.84 mA
     - 4 via3
     - 1.92 mA
     - 96 %
   * - lna_ai
     - X or XB riser to the NMOS row
     - 2.40 mA
     - 6 via3
     - 2.88 mA
     - 83 %
   * - lna_ai
     - NMOS drain or source column, one finger
     - 0.40 mA
     - 1 via2
     - 0.48 mA
     - 83 %
   * - lna_ai
     - NMOS VSS bus to a VSS vertical, vertical to the VSS rail
     - 2.77 mA
     - 6 via3
     - 2.88 mA
     - 96 %
   * - lna_ai
     - VSS rail, 1.0 um of metal 3
     - 5.17 mA
     - -
     - 6.8 mA
     - 76 %
   * - lna_ai
     - loss resistor head, each level of via1 to via3
     - 0.55 mA
     - 9 a level
     - 2.61 mA (via1)
     - 21 %
   * - lna_ai
     - loss resistor to the VDD rail
     - 0.55 mA
     - 4 via3
     - 1.92 mA
     - 29 %
   * - lna_ai
     - tail mirror, XMPM to XMNT and XMNT to the VSS vertical
     - 0.38 mA
     - 1 via2 or via3, 2 via1
     - 0.48 mA, 0.58 mA
     - 78 %, 65 %
   * - lna_dac
     - VBPL diode XMPD, each finger's column
     - 0.22 mA
     - 1 via1, 1 via2
     - 0.29 mA, 0.48 mA
     - 75 %, 45 %
   * - lna_dac
     - VBPL bus to its trunk
     - 0.43 mA
     - 1 via3
     - 0.48 mA
     - 90 %
   * - lna_dac
     - VDD strap to the bias row
     - 0.46 mA
     - 1 via2
     - 0.48 mA
     - 96 %
   * - lna_dac
     - unit rail to its strap, two rows of 10 units
     - 0.10 mA
     - 1 via1
     - 0.29 mA
     - 35 %
   * - lna_dac
     - VDD and VSS straps, 0.8 um of metal 2
     - 0.46 mA
     - -
     - 2.24 mA
     - 21 %

The series resistance of the active inductor's loss path and its effect
on G/gm are estimated in design note 3.8.

.. image:: layout_lna_dac.png

.. image:: layout_lna_ai.png

8. Known limitations
====================

- The gain at X expands by up to 0.92 dB to 150 mV peak at fs_cold,
  inside the 1 dB row of the drawn core but with little margin (section 3).
  In a scratch run of that bench at fs_cold with a 10 ps largest step
  instead of its 20 ps, on an earlier circuit, the figure read 0.978 dB
  against 0.969 dB with 20 ps, so about 0.01 dB of the margin is the
  bench's time step (design note 2.12).
- With every ground wire at 0.5 nH the S21 peak near 2.44 GHz is lost
  and the trim finds no code that brings it back. This case fails.
- The package testbench at ss_cold trims to code 28, with exactly the
  three codes in reserve that its row asks for (section 6): the longer
  feedback resistor of design note 1.23 moved the trim codes up by about
  four at ss_cold in the package.
- The active inductor's loaded Q at X is 0.5 to 1.2 over the corners and
  codes (the lna_ai block bench, doc/crossings.rst), not the 3 planned,
  because G/gm must stay above 1 at fs and -20 C (design note 3.9). The S21 peak is
  therefore broad.
- The loss PMOS kept 0.09 to 0.15 V of Vov - VSD at code 0, short of the
  0.2 V planned, on the schematic of the first landing (design note
  1.13). That margin has not been measured again since the active
  inductor was re-centred.
- lna_gain runs 2.4 mA instead of the 1.2 mA planned, and the input
  stage's current follows the process and temperature from 2.59 to
  4.96 mA (section 5).
- Only lna_ai and lna_dac are drawn. The substrate between the ground
  taps is a floorplan estimate in the package testbench (section 6), not
  an extraction.
- mu in the package stays within a few percent of 1 at the low end of the
  sweep, where the output's DC blocks make abs(S22) approach 1.
- Nothing here simulates ESD (section 6.1).
- With EN low RFIN is held at VSS through the feedback and sense
  resistors (about 36.5 kohm), XRF and XCC still join the pad to the
  stage, and XMN's channel is not kept from inverting, so the off LNA is
  not yet fit to share its pad with a transmitter. The Verilog-A model
  has no EN or GAIN.
- The low-gain step is 11.6 dB at tt but about 8 dB at ss_cold (section
  4.4).
- The off current is an upper bound: lna_ai's tail-mirror node discharges
  only through its own diode-connected device (design note 7.2).
- Under tester errors the held code at ss_cold in the package spreads
  over codes 25 to 31 (trim_trials at ss_cold, schematic with the
  extracted lna_ai and lna_dac), so one part's codes to spare can fall to
  none, while the reserve row judges the trim without errors (design note
  7.1).
- The behavioural model compresses 2.0 dB later than the transistors at
  tt, and its S21 peak lies up to 30 MHz above theirs, so a trim on the
  model picks one code lower at four corners (doc/model.rst, section 3).
