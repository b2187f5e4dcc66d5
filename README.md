# medband-ailna: 2.44 GHz inductorless receive LNA on SKY130

medband-ailna is a single-ended receive LNA for 2.44 GHz on SKY130 (sky130A, 1.8 V devices) with no spiral inductor. A resistive-feedback current-reuse input stage matches the pad and bondwire, a common-source stage drives node X, and X is tuned by a grounded gyrator active inductor whose two NMOS pairs are of equal width, so that their gate-source capacitances cancel. Triode PMOS devices are its loss resistors. A 5-bit current-steering DAC sets their gate rail VBPL and, through a mirror, the inductor's tail current, so the code moves gm and loss together. A source follower drives 50 ohm. The code is chosen once in production at 1.8 V and 27 C and then held.

```
 50 ohm -- DC block -- 1 nH bondwire --+-- RFIN -[lna_input]--[lna_gain]-||-- X --[lna_buffer]-||-- RFOUT -- 50 ohm
 source    (board)    Q 30            |                                       |
                                    pad 1.061 pF                   [lna_ai] --+ <-- VBPL --[lna_dac] <-- TRIM[4:0]
 IBIAS from a constant-gm reference --[lna_bias]-- VBN, VBP to every block
```

## 1. Results

The table gives every row of the specification with its worst value over the five corners and their supply and temperature points, shortened from `doc/datasheet.rst`. The figures come from `signoff run signoff/lna.toml` in CI (`.ci/run`) on a clean clone of these circuits and layouts on 2026-12-25. The DAC's nsdm and psdm strips over its tap rails were widened after that run; the extracted netlists of lna_ai and lna_dac are byte for byte the same with either strip. Every row is judged with lna_ai and lna_dac simulated from their extracted layout (Magic, capacitance only) and the other blocks from their schematics.

| Row | Condition | Limit | Worst | At |
|---|---|---|---|---|
| S21 at 2.44 GHz | held code, 45 points | 11 dB min | 15.64 dB | ff_hot, 1.7 V, 85 C |
| Peak offset | trim point, each corner | 40 MHz max | 21.8 MHz | ff_hot |
| Noise figure | 290 K source, 45 points | 6.5 dB max | 5.97 dB | ss_cold, 1.7 V, 85 C |
| Noise figure, stretch | tt | 5 dB max | 4.97 dB | tt |
| S11 | held code, 45 points | -7 dB max | -8.09 dB | ss_cold, 1.7 V, 85 C |
| Rollett K | 0.1 to 10 GHz, 32 codes, 45 points | above 1 | 185.9 | ss_cold, 1.9 V, -20 C |
| Ring ratio | pulse, 32 codes | 0.1 max | 0.0026 | ss_cold |
| Ring ratio | pulse, held code, 45 points | 0.1 max | 0.0025 | ss_cold, 1.7 V, 85 C |
| Settling | supply ramp of 1 us | 5 us max | 1.99 us | ss_cold |
| Tone gain after power-up | every corner | 11 dB min | 16.68 dB | ff_hot |
| Power | tt | 34 mW max | 20.68 mW | tt |
| Input P1dB | tt, bias settled | -30 dBm min | -25.13 dBm | tt |
| S21 under mismatch | 12 samples, -20 and 85 C | 11 dB min | 16.80 dB | tt, 85 C |
| Peak offset under mismatch | 12 samples | 40 MHz max | 17.1 MHz | tt |
| Model against transistors, peak S21 | tt | 1 dB max | 0.140 dB | tt |

Every row is met, and both configurations end in SIGNOFF PASS. The same run meets the project's own rows. In the package, with each supply, ground and RF pin through its own bondwire, K, mu and abs(S22) hold to 20 GHz at every code with every ground wire at 0.2 nH and at 0.5 nH (worst K 1.39 at sf_hot, 0.5 nH), and, with every ground pin bonded with 0.2 nH or less, since the tuned response fails with 0.5 nH, S21, S11, NF, peak offset, codes to spare (three at ss_cold, the row's limit), the ring ratio and the rejection of a 1 V tone on the board's VDD and VDDO (at least 26.7 and 25.1 dB down against 20) are met at every corner; mu and abs(Delta) hold at every code, the ring ratio under mismatch and a settled compression reading too. `make package-sweep` keeps K and mu above 1 up to 1.5 nH of ground wire at tt and 1.1 nH at ff_hot. `signoff run signoff/lna_core.toml` passes DRC, LVS and extraction of lna_ai and lna_dac, the AI's gain at X within 1 dB to 150 mV peak (0.92 dB at fs_cold), the DAC's smallest step under mismatch (0.75 of a step) and the AI's ringing, and catches both planted faults. Its DRC does not test nsd.5a and psd.5a (nsdm and psdm round diffusion and tap); `make layout` checks both and writes no cell that breaks them. The planted slip in lna_top is caught by the model row. The model and its records are in `doc/model.rst`, the crossings of passives against transistors in `doc/crossings.rst`. `signoff/pending` holds no open item. The modes' rows of the project are met in the same run: with EN low the IP draws 0.075 uA at tt and 2.94 uA at ff_hot, and wakes within 1.13 us; GAIN low lowers S21 by 11.6 dB at tt with an input P1dB of -14.8 dBm, NF 12.5 dB or less, S11 -10.8 dB or better and K and mu above 1 at every code and corner; the trim that a tester reads puts the peak within 40 MHz in 99 or more of 100 seeded trials at every corner. The shared pad (the off LNA under a transmitter on RFIN) and the model's modes are not built yet. CI took 103.4 CPU-minutes and 949 s of wall time on a clean clone (`doc/design_notes.rst`, 2.15, 2.16 and 3.10).

## 2. Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.8 V, 1.7 to 1.9 V |
| VSS | ground | |
| VDDO | supply | lna_buffer's own supply, bonded apart from VDD and tied to it on the board |
| VSSO | ground | lna_buffer's own ground, bonded apart from VSS and tied to it on the board |
| VSSI | ground | lna_input's own ground, to which RFIN is referred |
| VSSD | ground | return of the decoupling on VDD |
| VSSDO | ground | return of the decoupling on VDDO |
| RFIN | input | from the pad, DC level set by the input stage (about 0.8 V at tt) |
| RFOUT | output | 50 ohm, AC-coupled inside by 10 pF |
| IBIAS | input | current into the pin from a constant-gm reference, 20 uA at tt |
| EN | input | static 1.8 V CMOS, high for on; low stops every current of the IP, the current into IBIAS included |
| TRIM4 to TRIM0 | input | static 1.8 V CMOS trim code, TRIM4 is the MSB |
| GAIN | input | static 1.8 V CMOS, high for full gain; low lowers S21 by about 12 dB at tt |

## 3. Use

The sign-off command `signoff` is a tool that this project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. ngspice 45 with libngspice and Python 3 with the packages in `requirements.txt` are needed too.

| Command | What it does |
|---|---|
| `make` | runs the sparam testbench at the typical corner and prints its figures |
| `make test` | runs what CI runs: the unit tests, `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make package-sweep` | bisects the ground wires of the package bench at tt and ff_hot for the largest at which K stays above 1 |
| `make -j2 crossings` | runs sparam at both supply ends, powerup, wakeup and every block bench at each crossing of process, passives and temperature outside the locked corners (doc/crossings.rst) |
| `make stages` | reads the 1-dB compression point of each stage on its block bench at tt (design notes, 7.3) |
| `make servo` | prints the loop gain and phase margin of the input stage's current servo at every corner and crossing |
| `make currents` | prints each block's supply current at codes 0, 16 and 31 at the locked corners |
| `make curves` | runs the curves bench at the five locked corners, two at a time, and draws S21, S11, NF and the trim curve of every corner into doc/ |
| `make curve-plots` | redraws those curves from the last `make curves` |
| `make model` | compiles model/lna_model.va with OpenVAF into build/model (CI does it first) |
| `make records` | fits the model at the five locked corners, two at a time, and records its trim table, S21 over a fine supply and temperature grid, and its compression curve (doc/model.rst) |
| `make record-plots` | redraws the records' plots and prints their summary table from the last `make records` |
| `make layout` | draws lna_dac and lna_ai into build/layout, with Magic's device generator for the devices |
| `make layout-plots` | redraws the datasheet pictures of the drawn cells |

## 4. Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block (lna_dac.spice is generated by scripts/gen_lna_dac.py) |
| benches/ | testbenches named by the limits file, their parts, block benches and the crossings, curves and records configurations |
| layout/ | the klayout.db script that draws lna_dac and lna_ai, and the one that pictures them |
| model/ | the Verilog-A model of the LNA |
| lna_measure/ | measurement code: ngspice session, trim search, peak, NF, K, ring ratio, settling, P1dB, the model's fits |
| tests/ | unit tests of lna_measure, with their inputs in tests/cases/ |
| signoff/ | the locked corners and limits, the configuration lna.toml and the pending list |
| doc/ | datasheet, design review, design notes, crossings, plots |
