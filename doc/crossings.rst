==========================================
LNA passives crossed against transistors
==========================================

1. What was run
===============

The locked corners tie high resistors and capacitors to ss and low ones to
ff. benches/crossings.toml adds eight crossings that the corner table
never reaches: slow and cold, fast and hot, and each process corner with
the resistors and capacitors both high or both low, each at its own end of
the temperature range. Every crossing is trimmed at 1.8 V and 27 C like the
locked corners, and its rows are read at 1.7 V and at 1.9 V.

``make -j2 crossings`` ran on these circuits and layouts on 2026-12-24. For each
crossing it runs sparam at both supply ends, then powerup and the block
benches lna_input, lna_input_servo and lna_ai at the crossing's own
supply (1.7 V). The target now also runs the block bench lna_currents,
which was added after this run and has run at the locked corners only
(``make currents``, in the datasheet). lna_ai and lna_dac are simulated from
their extracted layout (Magic, capacitance only, after ``make layout``),
the other blocks from their schematics. The block benches of lna_ai and
lna_input_servo were run again at every crossing and locked corner with
``signoff sim benches/crossings.toml lna_input_servo lna_ai --corner ...``
after the Q reading of the lna_ai bench was changed (section 4). No
mismatch samples were run at the crossings.

2. Rows of the specification
============================

Every crossing meets s21, nf, s11 and peak_offset at both supply ends, and
keeps the design target of 0.5 dB of margin on S11 and NF. The smallest
margins are at ff with high R and C: S11 -9.57 dB (2.57 dB inside -7 dB)
and NF 5.75 dB (0.75 dB inside 6.5 dB), both at 1.7 V. The table gives the
worse of the two supply ends for each figure.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, R and C, temperature
     - Code
     - Peak offset (MHz)
     - S21 (dB)
     - S11 (dB)
     - NF (dB)
     - Ring ratio
   * - slow_cold
     - ss, typical, -20 C
     - 19
     - 6.6
     - 18.91
     - -19.23
     - 4.42
     - 0.0009
   * - fast_hot
     - ff, typical, 85 C
     - 15
     - 11.6
     - 17.08
     - -11.82
     - 5.59
     - 0.0013
   * - ss_low_rc
     - ss, low, -20 C
     - 11
     - 1.8
     - 18.07
     - -18.32
     - 4.31
     - 0.0005
   * - ff_high_rc
     - ff, high, 85 C
     - 20
     - 1.0
     - 17.48
     - -9.57
     - 5.75
     - 0.0020
   * - sf_high_rc
     - sf, high, 85 C
     - 22
     - 7.9
     - 17.89
     - -10.99
     - 5.73
     - 0.0024
   * - sf_low_rc
     - sf, low, 85 C
     - 9
     - 4.9
     - 16.78
     - -17.33
     - 5.44
     - 0.0005
   * - fs_high_rc
     - fs, high, -20 C
     - 25
     - 0.0
     - 19.93
     - -13.49
     - 4.34
     - 0.0019
   * - fs_low_rc
     - fs, low, -20 C
     - 10
     - 14.9
     - 18.57
     - -16.80
     - 4.12
     - 0.0004

The trim codes run from 9 (sf_low_rc) to 25 (fs_high_rc), so every
crossing keeps six codes or more to spare at each end of the range.

3. Start-up, power and the input stage
======================================

From powerup and the block benches at 1.7 V. The servo's loop is broken at
SG by double injection (benches/blocks/lna_input_servo.sp); the stage
current is the input stage alone, without its servo copies.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Settling (us)
     - Power (mW)
     - Tone gain (dB)
     - Stage current (mA)
     - Servo loop gain (dB)
     - Unity gain (MHz)
     - Phase margin
     - Gain margin (dB)
   * - slow_cold
     - 2.10
     - 17.34
     - 18.92
     - 2.88
     - 30.3
     - 36.5
     - 83.8
     - 15.7
   * - fast_hot
     - 2.19
     - 21.09
     - 17.05
     - 4.02
     - 22.8
     - 23.4
     - 102.4
     - 18.3
   * - ss_low_rc
     - 1.85
     - 20.28
     - 18.07
     - 3.53
     - 29.1
     - 40.2
     - 83.9
     - 15.6
   * - ff_high_rc
     - 2.46
     - 18.34
     - 17.43
     - 3.39
     - 23.8
     - 21.1
     - 103.9
     - 18.4
   * - sf_high_rc
     - 2.46
     - 17.57
     - 17.84
     - 2.87
     - 28.5
     - 30.2
     - 87.9
     - 16.2
   * - sf_low_rc
     - 1.92
     - 23.83
     - 16.75
     - 4.14
     - 26.3
     - 37.4
     - 86.6
     - 15.5
   * - fs_high_rc
     - 2.40
     - 15.74
     - 19.96
     - 2.66
     - 29.2
     - 32.8
     - 85.8
     - 16.2
   * - fs_low_rc
     - 1.85
     - 20.71
     - 18.58
     - 3.81
     - 27.7
     - 40.9
     - 83.7
     - 16.0

At the locked corners the same bench (``make servo``) gives a phase
margin of 84.1 degrees at tt, 85.1 at ss_cold, 97.0 at ff_hot, 86.2 at
sf_hot and 82.1 at fs_cold, with 23.2 to 31.0 dB of loop gain and 15.9 dB
or more of gain margin. The smallest phase margin of all thirteen cases
is 82.1 degrees (fs_cold).

4. Active inductor at X
=======================

The lna_ai bench drives X with a current and reads the impedance at codes
0, 8, 15, 16, 24 and 31, with lna_gain and lna_buffer loading X. Its Q is
read from the slope of the phase of Z at the peak, -2 Q / f0 for a
parallel RLC. The half-power points used before found no lower edge at
code 0 of sf_low_rc, where the response is too broad to fall by 3 dB
within 0.2 GHz, and on several corners read the upper edge on the
low-frequency shelf. The peak here is that of X alone, which sits above
the chain's, because the input stage's roll-off pulls the chain's peak
down.

.. list-table::
   :header-rows: 1

   * - Case
     - Peak, code 0 to 31 (GHz)
     - Q, code 0 to 31
   * - tt
     - 1.88 to 2.94
     - 0.73 to 0.91
   * - ss_cold
     - 1.96 to 3.13
     - 0.97 to 1.24
   * - ff_hot
     - 1.78 to 2.73
     - 0.54 to 0.65
   * - sf_hot
     - 1.69 to 2.60
     - 0.59 to 0.70
   * - fs_cold
     - 2.09 to 3.28
     - 0.95 to 1.23
   * - slow_cold
     - 1.98 to 3.16
     - 0.78 to 1.02
   * - fast_hot
     - 1.73 to 2.65
     - 0.61 to 0.70
   * - ss_low_rc
     - 1.98 to 3.18
     - 0.61 to 0.83
   * - ff_high_rc
     - 1.72 to 2.63
     - 0.74 to 0.84
   * - sf_high_rc
     - 1.68 to 2.58
     - 0.73 to 0.83
   * - sf_low_rc
     - 1.68 to 2.62
     - 0.47 to 0.57
   * - fs_high_rc
     - 2.00 to 3.17
     - 1.00 to 1.24
   * - fs_low_rc
     - 2.01 to 3.23
     - 0.62 to 0.83

5. Earlier result
=================

Before the input stage's servo held gm to a resistor drawn like RF, ff
with high R and C at 1.7 V and 85 C read S11 -6.64 dB and NF 6.56 dB at
the held code (schematic), and both missed. The fix is design note 1.18;
the same crossing now reads -9.57 dB and 5.75 dB.
