==========================================
LNA passives crossed against transistors
==========================================

1. Result
=========

The locked corners tie high resistors and capacitors to ss and low ones to
ff. ``make crossings`` runs the sparam testbench at the two crossings that
the corner table never reaches, each trimmed at 1.8 V and 27 C like the
other corners. The figures below are from the schematic, run with
``signoff sim benches/crossings.toml sparam`` on the sources of this
landing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Peak offset (MHz)
     - S21 (dB)
     - S11 (dB)
     - NF (dB)
   * - ss, res and cap low, 1.7 V, -20 C
     - 7
     - 18.3
     - 17.67
     - -16.49
     - 4.24
   * - ff, res and cap high, 1.9 V, 85 C
     - 16
     - 1.4
     - 16.41
     - -6.85 (misses -7)
     - 6.41

2. Open case
============

At ff with high resistors the 430 ohm feedback resistor of the input stage
rises by 14 %, and the input turns capacitive at 85 C, so S11 misses the
specification's -7 dB by 0.15 dB. The case is kept as the row s11 of
benches/crossings.toml and listed in signoff/pending. Lowering RF trades
noise figure, which is 6.41 dB at the same point against 6.5 dB.
