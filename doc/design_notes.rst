==================================
LNA design notes: faults and fixes
==================================

Each note gives a design fault met while the circuits and benches were
built, its cause and the fix. Figures come from schematic simulations,
except where a note names a run of signoff/lna.toml, signoff/lna_core.toml
or benches/crossings.toml after the drawing of lna_ai and lna_dac, which
simulate those two blocks from their extracted layout.

1. Circuits
===========

1.1 Input stage noise above its share
-------------------------------------
The input stage alone reads 4.16 dB at tt against the 3.5 dB planned for it
(block bench, 50 ohm at 290 K). The NMOS drain-noise factor is near 1.6 at
L = 0.15 um in the kit's models, and the pad makes the source look
capacitive to the stage. A wider NMOS, a larger PMOS coupling capacitor and
a longer PMOS all stayed between 3.9 and 4.1 dB at 3.5 mA. The fault is
open: it leaves the stretch row nf_typical at risk and little margin on nf
at ff_hot.

1.2 PMOS replica bias of the input stage drifted over corners
-------------------------------------------------------------
A diode-connected PMOS replica gave the current-reuse PMOS 2.83 to 4.66 mA
across corners, because its VSD differs from the amplifier's by up to
0.4 V. The gate is now driven by a servo that compares a 1/30 copy of the
NMOS stack, whose gate sits on OUT, with nine VBN units.

1.3 Input match missed at ff, 85 C
----------------------------------
With RF at 485 ohm S11 reached -6.9 dB at ff and 85 C, where the input turns
capacitive. RF was lowered to 430 ohm, which cost about 0.15 dB of noise
figure at tt.

1.4 Servo cascode short of headroom when cold
---------------------------------------------
The servo copy's cascode kept only 30 to 40 mV above VDSAT at 1.7 V and
-20 C. Its PMOS load was run at lower density and VCAS lowered by
shortening its resistor from 18 to 14 um.

1.5 Current sinks of one wide finger ran high
---------------------------------------------
A sink drawn as one wide finger at the bias length drew 206 uA instead of
170 uA. Every current source is now built from the bias cell's unit fingers
(2u/0.5u NMOS, 4u/0.5u PMOS).

1.6 Narrow replica diode of the gain stage
------------------------------------------
The gain stage's first replica diode, 0.42 um wide, sat at a Vgs of 0.95 V
because of the narrow-width threshold shift, so the amplifier drew 1.46 mA
instead of 1.2 mA. The replica is now one 2u/0.15u finger of the
amplifier's own geometry at a 1:12 ratio.

1.7 Active inductor with side-by-side pairs had no Q
----------------------------------------------------
With the sense and cross pairs side by side and a triode PMOS on each inner
node, Q stayed at 0.5 or less, because a triode load near 0.1 V of VSD has a
conductance close to gm. The cross pair now sits over the sense pair, whose
gates are cross-coupled from the source nodes. Those nodes carry no DC load
and hold the gyrator capacitance.

1.8 Loss conductance rose faster than gm with the code
------------------------------------------------------
The triode loss grew about as I^0.7 and the pairs' gm as I^0.42, so G/gm
went from 1.15 to 1.42 over the codes. The loss PMOS use L = 0.2 um, like
the VBPL diode (at L = 0.15 um the two differ by about 0.12 V of threshold),
and a fixed res_high_po share of 430 ohm in parallel holds G/gm near flat.

1.9 VBPL too low for the DAC cascode when cold
----------------------------------------------
A 4 um VBPL diode left VBPL at 0.25 V at ss, -20 C and code 31, which cut
off the DAC cascode. The diode is 8 um wide.

1.10 DAC unit current and cascode margin
----------------------------------------
A 0.6 um unit source gave 2.44 uA instead of 3 uA (narrow-width effect), so
it is 0.72 um wide. The cascode bias first left the unit source 4 mV above
VDSAT. The bias diode is 1.6 um long, which sets VCAS near 1.01 V and
leaves about 80 mV. Both sizes were changed later (notes 1.14 and 1.15).

1.11 Noise figure 6.15 dB with the planned gain split
-----------------------------------------------------
With 1.2 mA in lna_gain the chain read 6.15 dB at tt and up to 6.8 dB at
85 C (sparam). The active inductor gave 37 % of the output noise, because
X is only about 120 ohm and the gain stage added 2 dB ahead of it. lna_gain
now runs 2.4 mA with a 390 ohm load, which gives 4.97 dB at tt and leaves
the stage's own share at 7 %.

1.12 Trim range too narrow for the res and cap corners
------------------------------------------------------
With (24 + code) units the S21 peak moved from 1.95 to 2.58 GHz at tt, a
ratio of 1.32, because it follows about the 0.34 power of the current and
the loaded Q is near 1. At ss_cold, where the reference's res_high_po is
14 % high and the MIMs 11.5 % high, code 31 reached only 2.24 GHz and the
peak missed 2.44 GHz by 199 MHz. The DAC now steps two units a code,
(24 + 2 code) units, and the AI tail mirror was trimmed from 6 to 5.7
times the DAC current to centre the range. Every corner then trims with
three codes or more to spare.

1.13 Loaded Q, triode margin and expansion
------------------------------------------
The active inductor's loaded Q is about 1, not 3, because G/gm must stay
at 1.2 or more at fs and -20 C and is then near 1.4 at tt. The loss PMOS
keep 0.09 to 0.15 V of Vov - VSD at code 0 against the 0.2 V planned. The
first cut read an expansion of up to 1.85 dB at X near 113 mV at fs,
-20 C. Read with the bias settled (each level held 80 ns in one stepped
transient, the row ai_linearity of signoff/lna_core.toml), the schematic
expanded by 0.13 to 0.65 dB up to 150 mV over the five corners, so no
device was resized for it. The loaded Q and the triode margin stay as
they are.

1.14 DAC steps under mismatch
-----------------------------
With unit sources of 0.72/0.5 um the smallest step of the DAC current
fell to 0.17 of the mean step in one of 12 mismatch samples at tt (the
dac row of signoff/lna_core.toml, schematic), at the code where bit 4
replaces bits 3 to 0. The unit source is now 1.5/2.37 um, ten times the
area, which gave 0.87 or more. The longer device also holds its current
closer over the process corners (2.92 to 3.05 uA against 2.74 to
3.58 uA), so the trim codes moved toward the middle of the range.

1.15 DAC unit source out of saturation when cold
------------------------------------------------
The longer unit source has a VDSAT of 0.15 V, and with the old cascode
bias it sat at 0.144 V of VDS at ss, 1.7 V, -20 C and code 31. The
cascode bias diode is now 2.3 um long instead of 1.6 um, which leaves
52 mV on the unit source and 55 mV on its cascode at that point.

1.16 Resonance moved by the drawn coupling MIMs
-----------------------------------------------
Each coupling MIM of the active inductor puts its metal-3 bottom plate,
about 17 fF, on X, XB, SA or SB, and the wiring adds more. With an
estimated 25 fF at X and XB and 22 fF at SA and SB added to the schematic,
ss_cold trimmed to code 31 and still missed 2.44 GHz by 69 MHz. The port
MIMs were cut from 7.5 to 6.6 um and the 18 fF MIMs at SA and SB were left
out, which brought the estimate back to codes 26 (ss_cold) and 4
(ff_hot), and to 23 and 7 with the new DAC units of 1.14.

1.17 Active inductor re-centred on its extracted load
-----------------------------------------------------
Simulated from its extraction, lna_ai carried 62 fF of plates and wiring
on X and 37 fF on SA against the 25 fF and 22 fF estimated in 1.16, and
the trim codes rose by about 13. ss_cold trimmed to code 31 and missed
2.44 GHz by 216 MHz (sparam at the trim point). Leaving the port MIMs out
was not enough (16 MHz short at code 31). The tail mirror now gives 6.8
times the DAC current instead of 5.7, the fixed loss share is 370 ohm
instead of 428 ohm (2.1 um long) to hold G/gm, and the port MIMs are 3 um,
the smallest that the layout draws clean. With the extracted lna_ai the
codes at the trim point are 25 (ss_cold), 16 (tt), 16 (sf_hot),
17 (fs_cold) and 9 (ff_hot). With the input stage of note 1.18 they are
27, 17, 16, 18 and 9 (signoff run signoff/lna.toml, sparam), four codes or
more from either end.

1.18 Input stage bias followed the reference's resistor
-------------------------------------------------------
The servo set the stage current to a multiple of IBIAS. The constant-gm
reference makes that current fall about as 1/R^2 with the res_high_po
corner, while RF rises as R, so at ff with R and C high, 1.7 V and 85 C
S11 reached -6.64 dB and NF 6.56 dB together (sparam). The servo now
compares two copies of the input device, one at 1/30 of XMN and one four
times wider over XRS, a res_high_po of RF's width. Equal currents hold the
copy's gm near 1/XRS, so gm times RF no longer moves with the resistor
corner, the mobility or the reference. At the same 3.44 mA at tt, the block
bench at that crossing went from -6.91 dB and 5.44 dB to -7.53 dB and
5.06 dB. The stage current now ranges from 2.6 mA (ss_cold) to 5.1 mA
(ff_hot), because holding gm at 85 C takes more current.

1.19 Input turned capacitive at ff
----------------------------------
With the current-reuse PMOS at L = 0.15 um its output conductance rose from
2.7 mS at tt to 3.6 to 4.2 mS at ff and 85 C. The output pole then lagged
less at 2.44 GHz, and the stage's input, which must look inductive to
offset the 1.061 pF pad, moved from -120 fF to +200 fF of equivalent
capacitance (block bench). At L = 0.18 um the conductance is 1.0 to
1.5 mS over the corners, and the equivalent capacitance stays between
-580 fF and 0 fF. The crossing above then reads S11 -9.61 dB and NF 5.79 dB
in the whole chain at 1.7 V, and NF at tt fell from 4.97 to 4.85 dB.

1.20 Stability of the current servo
-----------------------------------
The servo loop runs from OUT through XRT to the sense copies, through the
PMOS mirror to PGB, through XRPG to PG and the PMOS back to OUT. The output
resistance at PGB charging XCC through XRPG gives the dominant pole near
0.3 MHz, and XRPG with XCC a zero near 1.8 MHz, so the loop gain is nearly
flat until the poles at PGB and SG near 100 MHz. The block bench
lna_input_servo opens the loop at SG by double injection, which keeps the
DC point and the loading on both sides. Over the five locked corners and
the eight crossings the loop gain at DC is 22.8 to 31.0 dB, the unity-gain
frequency 21 to 41 MHz, the phase margin 82 to 104 degrees and the gain
margin 15.5 dB or more, so no change to the loop was needed.

1.21 Servo found its zero-current state
---------------------------------------
With the ESD leaf in lna_top, sparam at tt and -20 C (1.8 V) found the
servo's second operating point: no current in the stage, RFIN at
-0.045 V and PGB at 1.28 V, so S21 read -10.78 dB, S11 -0.99 dB and NF
26.1 dB, and the ring transient stopped with "timestep too small" on the
RFIN diode. The constant-gm servo has that state whenever both its
mirrors start dry, and the diodes' leakage was enough to choose it.
lna_input_servo now has a start-up path: while SG sits below threshold a
weak PMOS pull-up (XSUP) lifts SU and XSU pulls PGB down; once the stage
carries current SG is near 0.8 V, XSUN holds SU at VSS and XSU is off.
The same run then trims to code 18 with the peak 1.574 MHz off, S21 19.138 dB, S11
-15.975 dB, NF 4.546 dB and a ring ratio of 0.00070 (sparam, tt, -20 C,
schematic with the extracted core).

1.22 Trim range short at ss in the package
-------------------------------------------
With RFOUT's pad and bondwire in the package testbench, the follower's
gate stopper, the input stage's rail filter and the ESD leaf, the S21
peak at the trim point fell by 70 to 130 MHz at a given code. The
package testbench at ss_cold then trimmed to code 31, 44.1 MHz off, with
no code in reserve (peak 2.396 GHz at code 31), tt to code 22 and ff_hot
to 12. On the specification's fixture ss_cold trimmed to 30, one code
from the end (``signoff sim signoff/lna.toml package`` and ``sparam``,
lna_ai and lna_dac extracted). On a hand deck of the package testbench
at ss (peak on a 5 MHz grid) each of these raised the peak at code 31 by
30 to 40 MHz on its own: RFOUT without its bondwire, no gate stopper, no
ESD leaf, a follower of 60 um instead of 100 um (S21 1 dB lower), and
the DAC's unit current raised by 7/6 or 8/7. The follower is now 60 um
wide, and the DAC's unit sources mirror a leg of their own,
lna_trim_bias, instead of VBN. At 7/6 of VBN's current density ss_cold
trimmed to code 28 with exactly three codes in reserve, and at 4/3 (4 uA
a unit) to 24 with seven, with tt at 14 and ff_hot at 7 (package
testbench, with the output decoupling of note 4.9). The drawn lna_ai and
lna_dac keep their schematics. The active inductor's block bench drives
the DAC from lna_trim_bias, as lna_top does, and the DAC's own block
bench (dac_step) still from VBN. At ff_hot and code 31
the larger DAC current raises the active inductor's branch currents by
about a quarter (loss PMOS 1.84 mA, each side 2.40 mA, 5.17 mA from VDD,
``signoff sim layout/branch_currents.toml branches --corner ff_hot``), so
the layout script's currents were raised to match. The VDD riser's ends
then needed 9 via3 each against 8: they are now 12, three rows of four,
the lower array raised 0.15 um off the bus onto the riser and the VDD rail
widened to 1.4 um, after a row of five and an array on the bus's centre
broke the metal-3 and metal-4 spacing rules. DRC and LVS of lna_ai and
lna_dac are clean.

1.23 Noise figure over its stretch limit at tt
----------------------------------------------
With the ESD leaf, the input stage's rail filter and the follower's gate
stopper in place, ``signoff sim signoff/lna.toml sparam --corner tt``
read NF 5.161 dB at tt against nf_typical's 5 dB, where the landed design
read 4.85 dB. One change at a time on a copy of that run's netlist (trim
at tt, S21, S11 and NF at 2.44 GHz) gave, in dB of NF: as built 5.161;
without RFIN's two diodes 5.024 (S11 -16.39 against -14.61); with the
rail filter's resistors shorted 5.085; with the stopper shorted 5.083;
the stopper at 100 ohm 5.122; the rail filter's MIM at 40 pF 5.140 and
with both of these 5.101, at 60 pF 5.095. The diodes cost NF through
their 90 fF on the pad, the kit's smallest analog ESD strip, so they
stayed. The feedback resistor is the lever of the match: at l of 2.8,
3.1 and 3.5 um (430 ohm at 2.5 um) NF read 5.055, 4.967 and 4.867 dB and
S11 -13.34, -12.19 and -10.85 dB. With the stopper at 100 ohm, RF at 2.9
and 3.0 um read 4.983 and 4.951 dB with S11 -12.92 and -12.53 dB, and
with the 40 pF MIM as well 4.963 dB at 2.9 um. The rail filter's MIM
stays at 20 pF, since 40 pF took back only 0.02 dB for twice the area.
XRS in the servo keeps its 5 um, so the stage's gm stays where it was and
gm times RF rises with RF.

With RF at 3.0 um and the stopper at 100 ohm ``signoff sim
signoff/lna.toml sparam`` read NF 4.951 dB at tt (nf_typical) and S11 no
worse than -8.404 dB, at ss_cold, 1.7 V and 85 C, against -10.02 dB
before, and the package testbench's smallest K at 0.5 nH went from 1.48
to 1.41 at ff_hot and from 1.38 to 1.36 at sf_hot. But the package sweep
then kept K above 1 only to 0.8 nH of ground wire at ff_hot, against
1.3 nH with 200 ohm and the design target of 1 nH (note 4.5). On the
copy of the netlist a stopper of 150 ohm read 4.969 dB with RF at 3.0 um
and 4.938 dB with RF at 3.1 um (S11 -12.15 dB), and 200 ohm with 3.1 um
4.967 dB. RF is now 3.1 um long, about 500 ohm, and the stopper 150 ohm,
which keeps K and mu above 1 to 1.1 nH at ff_hot and 1.5 nH at tt.
``signoff sim signoff/lna.toml sparam`` then read NF 4.938 dB at tt
(nf_typical, 0.06 dB of margin) and S11 no worse than -8.146 dB, at
ss_cold, 1.7 V and 85 C, against -10.02 dB before; the worst NF of the
nine points at ss_cold is 5.94 dB.

2. Benches
==========

2.1 Tone stepped over after power-up
------------------------------------
The powerup transient needs a coarse step limit for microseconds of
settling, and ngspice's error control then left a single point in the
window of the 2.44 GHz tone. The tone is now a PWL burst with 24 corners a
period, each a breakpoint, and the gain is referred to its fundamental,
which is the sine's amplitude times sinc(1/24) squared.

2.2 Trim point temperature lost on reset
----------------------------------------
ngspice's reset restores the deck's .temp, so an option temp set before it
is dropped. The testbench sets the temperature after every reset.

2.3 Bias reference stuck at 1 uA when cold
------------------------------------------
At ss, 1.7 V and -20 C the constant-gm reference settled at 1 uA. Its
start-up device tied B to A, and with both near 0.6 V it held the loop in
that state while staying on. The start-up device now pulls B to ground and
its sense NMOS is twice as wide. The reference then starts from a supply
ramp and from .op at every corner, supply and temperature, giving 14.5 to
28.6 uA (a ramp and .op of the reference with lna_bias, 30 points).

2.4 Trim search held every plot
-------------------------------
Each sp analysis of the whole LNA leaves a plot of about 45 MB, so a run
of sparam grew to 1.6 GB and several runs side by side were stopped by
the kernel for want of memory. The trim search now drops each plot once
its peak is read, and the stability deck drops each after writing its
Touchstone file.

2.5 Bisected trim search
------------------------
Every run of sparam, powerup and p1db searched all 32 codes at the trim
point, though the peak rises with the code at every corner (the trim
tables of the first landing). The search now bisects for the two codes
that bracket 2.44 GHz, measures one more on each side, and stops with an
error if any measured peak is out of order. It takes 9 or 10 sp analyses
instead of 32.

2.6 Compression read before the bias settled
--------------------------------------------
The compression point was read 12 to 20 ns after the tone started, while
the input stage's PMOS gate feed and the bias filters take over 100 ns to
follow a large tone. The p1db bench now holds five steps about its quick
estimate for 200 ns each in one transient and reads each at its end.

2.7 Block trim of the active inductor bench
-------------------------------------------
A bench of the active inductor driven from the gain stage's input chose
its own code from its own S21 peak, which sat 6 to 8 codes below the
code that the whole LNA holds, because the input stage's roll-off moves
the chain's peak. The linearity row now runs the whole chain with the
production trim and reads the gain from STAGE1 to X.

2.8 Block benches ran at 1.8 V at every corner
----------------------------------------------
The block benches lna_input and lna_ai set .param vdd=1.8 themselves. That
line comes after the corner's supply in the deck that signoff writes, and
ngspice keeps the last definition, so both benches ran at 1.8 V whatever
the corner. The supply is now left to the corner.

2.9 Loaded Q of the active inductor bench
-----------------------------------------
The lna_ai block bench read Q from the two half-power points of abs(Z)
at X. The loaded Q is near 1, so at code 0 of sf with low R and C the
response never fell 3 dB below its peak on the low side within the
sweep, the measure failed and make crossings stopped. At other corners
the first falling crossing lay on the low-frequency shelf, below the
peak, and gave a negative Q. Q is now read from the slope of the phase
at the peak, which needs no band edge.

2.10 Ground inductance sweep walked the grid
--------------------------------------------
The package sweep stepped the ground wires from 0.2 nH up by 0.1 nH,
each step an sp at all 32 codes, about 7 minutes a step with the
extracted core. It now tries both ends of the grid and halves the
interval between the last pass and the first failure
(lna_measure.search), about 7 steps instead of up to 19.

2.11 Reset at every code
------------------------
With lna_ai and lna_dac extracted, a whole run of both configurations
took 1934 s of wall time in CI, over its 30 minutes. A reset parses the
whole deck again, and the trim search, the K at every code and the
stability deck reset at every code: an sp deck over 8 codes took 45 to
73 s with a reset at each and 20 to 25 s without (ngspice alone on the
extracted tt deck). Where the only elements that read the code are the
five steady trim sources, the code is now changed by altering them, and
each operating point starts from the last one. Stability at ff_hot,
1.9 V, -20 C, and sparam and package at ff_hot gave the same figures to
the last digit both ways, and a test trims a switched tank both ways in
ngspice. The kick deck keeps its reset, which cost nothing measurable
there.

2.12 CI over its 30 minutes
---------------------------
With the resets gone CI still took 1831 s. signoff starts the runs in the
order of the rows, so the single p1db run (663 s) started only at 1163 s,
once every sparam, stability, kick and powerup run had started, and it
ended last. Giving signoff/lna_core.toml 4 of the 8 jobs, so that
signoff/lna.toml would reach its compression run sooner, started it at
1115 s and the whole run took 1867 s, so that change was taken out. The
runs of signoff/lna.toml alone fill the 8 cores for about 1780 s (the sum
of their times over 8), so the time must come from the benches
themselves: the ring transients of kick and sparam and the stability
sweep cost 2.5 times as much per step or point with the extracted lna_dac
as with its schematic. CI runs on the same day took 1934, 1831, 1867 and
1941 s; note 2.13 brought CI under its 30 minutes.

Two more attempts followed. The benches of signoff/lna.toml were
listed longest first (p1db, kick, package, powerup, model, stability,
sparam), so that the many short sparam runs would fill the cores at the
end. That changed nothing: the times of the run folders of a later
``signoff run --release`` show that signoff starts the runs in the order
of the rows that read them (sparam, stability, kick, powerup, then p1db
at 1396 s of 2068 s), whatever the order of the benches. In a scratch
study the hold of each level of ai_linearity was cut from 195 to 180
periods with every level's gain within 0.01 dB at the five corners,
which saves about 8% of that one bench. It was not taken, because it
would change the figures of signoff/lna_core.toml for a small gain. The
same study found that ai_linearity's 20 ps largest step carries about
0.01 dB of its figure: 0.978 dB with 10 ps at fs_cold against the
0.969 dB that signoff/lna_core.toml gives there on the extracted core,
which leaves 0.03 dB of margin to the row's 1 dB. The step was kept
and the limitation is stated in the datasheet.

2.13 KLU for every analysis but noise
-------------------------------------
The whole LNA with the extracted lna_dac has 6486 circuit equations. A
25 ns kick transient at tt spent 9.2 s of its 13.8 s in the device loads
and 3.3 s in factoring and solving on the Sparse solver, and 9.7 s of
13.3 s and 1.8 s on KLU (ngspice's rusage, one run each). ngspice's KLU
solver, chosen by ``.options klu`` in the deck, was timed on one run of
each bench at tt (``signoff sim ... -j 1``, up to 18 such runs sharing
the 8 cores, CPU seconds on Sparse, then on KLU): sparam at one point
48.5 and 28.4, stability at one point 57.8 and 33.6, package 149 and 61,
powerup 95 and 67, model 31 and 25, kick 536 and 502, p1db 657 and 526,
and of signoff/lna_core.toml ai 329 and 264, ai_kick 100 and 83, dac
(two samples) 75.5 and 67.3. Every figure that these runs printed was
the same to the last digit both ways, and the kick traces of all 32
codes had the same time points and differed by at most 1e-10 V, the last
digit that wrdata writes.

Known traps of the tools on this machine (section ngspice) says that KLU
breaks .noise and advises keeping the default Sparse solver. ngspice 45
does refuse a noise analysis on KLU, and the option command cannot turn
a deck read on Sparse into KLU, only a KLU deck back to Sparse and again
to KLU. So Sparse is kept for noise alone: lna_measure's decks carry
``.options klu``, and noise_spectrum turns to Sparse for its sweep and
back to KLU after it, also when the sweep fails. On the extracted tt
deck the noise figure read 4.848457935873988 dB both on a Sparse deck
and on a KLU deck turned to Sparse. Tests run a matched shunt's noise
figure through the turn, show that noise on a KLU deck without the turn
fails, and trim a tuned two-port on KLU after a noise sweep with the
same code and peaks as on Sparse. The kick and stability decks, which
run no noise analysis, carry the option too.

CI on a clean clone of commit 618ec7d, the first with KLU, took 1479 s
(signoff/lna.toml 1474 s, signoff/lna_core.toml 910 s, side by side),
against 2099 s for the last CI on Sparse, and both ended in SIGNOFF
PASS. Both spec/table.md files were the same as those of the last run
on Sparse (``signoff run --release`` on commit f188ea9), which equal
those of the make signoff that the datasheet quotes. Of the 458 values
in the two values.csv files of that run one differed, in its last
digit: peak_mismatch at tt, sample 8, 0.176 MHz against 0.175 MHz.

2.14 CI above its CPU budget
----------------------------
CI on a clean clone of the landed design took 273 CPU-minutes (user
16036 s, system 327 s) against a budget of 120, so that the later modes
and the drawing of every leaf still fit. .ci/run now prints its own wall
and CPU time (the shell's times, children included). One kick run at tt
(``signoff sim signoff/lna.toml kick --corner tt -j 1``) took 568.9 s of
user time, nearly all in the 32 ring transients of 25 ns with a 20 ps
step cap. A profile of one sparam run at tt gave, in seconds: load 2.9,
reset 1.05, trim sweep of 131 points 0.7, move to the corner 1.08, sweep
of 199 points 1.45, noise 1.56 and the ring transient 14.3 (25 ns, 20
ps), 9.15 with a 15 ns stop. The late window was cut from 10-25 ns to
10-15 ns and the step cap from 20 to 40 ps, shared by both benches
through lna_measure.testbench (RING_STOP, RING_STEP). On the whole chain
at code 0, tt, the ratio at X and at RFOUT read 0.00112 and 0.00077 with
25 ns and 20 ps (1276 points) and 0.00166 and 0.00055 with 15 ns and 40
ps (406 points); late windows of 10-25, 10-13 and 6-13 ns read 0.00112,
0.00118 and 0.00383 at X. The planted ai_loss_cell fault read 0.947 and
1.285 before and 0.750 and 1.026 after, still above the row's 0.1. The
kick run at tt then took 205.2 s. A stability sweep of 20 points a
decade instead of 50 gave the same K, mu and delta but saved only 4%, so
it was left; ai_linearity was left alone because its 20 ps step carries
0.01 dB of a 0.03 dB margin (note 2.12).

2.15 CI CPU still above 120 CPU-minutes
---------------------------------------
Each bench was run once at tt with the circuits of this section's date
(``/usr/bin/time signoff sim CONFIG BENCH --corner tt -j 1``, up to eight
such runs sharing the 8 cores), in CPU seconds, user and system: sparam
845 (45 runs: nine supply and temperature points, 24 mismatch samples at
-20 and 85 C and 12 at the trim point), stability 393 (nine points of 32
codes), dac 481 (12 samples), ai 346, kick 273, package 80 (0.2 and
0.5 nH), powerup 63 and ai_kick 40; p1db (tt only) took 269 s up to the
failure of note 6.3, and about 500 s in full. They rank the benches but
do not add up to CI's time: the mismatch samples run at tt only, and the
runs shared the cores with up to eight others and with hand decks.

dac_step reset the deck, which parses it again, at each of the 32 codes;
it now resets once a corner and changes the code by its trim sources, as
the other benches do. The run at tt then took 126 s against 481 s with
the same twelve smallest steps (0.8617 to 0.982 of a step).

In a stability run 0.9 s of the 1.2 s a code is the operating point,
which ngspice starts afresh for each sp: about 190 Newton iterations, or
100 that fail and 105 of gmin stepping. The sweep of 101 points takes
0.13 s. With ``.options noopiter`` the run of one point took 34.6 s
against 39.7 s with S-parameters equal to the last digit, a saving of
about 4 CPU-minutes over CI; it was not taken, because it changes how
every operating point of the bench is found for little gain. The time
lies in the operating points and ring transients of the whole chain,
whose extracted lna_dac holds 1047 of its 1172 transistors and diodes;
a bench that starts each code from the last solution is the next step.

CI on a clean clone of commit 45b0c17 with an empty HOME (``git clone .
../clean && bash .ci/run``), alone on the 8 cores, took 1366 s of wall
time and 139.9 CPU-minutes (8393 s, user and system, children included),
and both configurations ended in SIGNOFF PASS: signoff/lna.toml in
1357 s (30 of 30 rows, its fault caught) and signoff/lna_core.toml in
711 s beside it (4 of 4 rows, DRC, LVS and extraction, both faults
caught, 122 s of them). The run before it, on commit 76705d3, took 1379 s
and 140.5 CPU-minutes with the same figures, but its lna_core faults
check stopped because the ai_loss_cell patch no longer applied to the
edited comments of lna_ai; the patch was made again on the present cell.
CI stayed above its target of 120 CPU-minutes by about 20 (note 2.16).

2.16 Operating point lost in the input stage's servo
----------------------------------------------------
Counting ngspice's iterations (``rusage totiter``) on the stability deck
at tt, -20 C and 1.8 V showed why its operating points were slow. Newton's
iteration from ngspice's starting point needs 286 steps there, so it
fails at its limit of 100, and dynamic gmin stepping then takes the
operating point in 284 steps in all. Held at the values of one solution,
the nodes of lna_input's servo loop alone (PGB, PG, SG and the servo's
five inner nodes) bring it to 22 steps. The bias reference's nodes
alone bring it to 89, and those with lna_bias's nodes added not below
the limit. The servo's loop, which also balances with no current (note
1.21), is where the iteration wanders.

The testbench parts lna_testbench.spice and package.spice now carry a
``.nodeset`` on those eight nodes, at values midway over the corners,
with PGB, PG and SY referred to VDD: PGB runs from VDD - 1.17 V at -20 C
to VDD - 1.05 V at 85 C and is seeded at VDD - 1.11 V. Two earlier seeds,
the solution at tt, -20 C and 1.8 V as fixed values and then with the
PMOS gates referred to VDD, each fell back to gmin stepping on one deck
(tt at 1.9 V, and mismatch sample 1 at tt, 27 C). On eleven decks of
three operating points each (codes 16, 0 and 15, four points of tt, that
mismatch sample, and six points at the corners' extremes from ss_cold,
-20 C, 1.7 V to ff_hot, 85 C, 1.9 V), ngspice took 3752 steps in all
without a seed, falling back to gmin stepping on six, and 849 with the
final seed, 69 to 96 a deck and none falling back. PGB landed within
70 uV of the value found without a seed, so the solution is the same.
The stability runs at tt and at ss_cold then used no gmin stepping at
any of their 18 points.

Timed with the first seed on one bench at tt each way, old parts against
new (``signoff sim ... --corner tt``, CPU seconds, user and system):
stability 433 and 283, package 78 and 58, kick 172 and 165, powerup 51
and 45, and one sparam run at 1.8 V and 27 C 18.5 and 14.5, with every
figure within the last digit or two. With the final seed, the 45 sparam
runs at tt (``-j 5``) took 672 CPU seconds and gave the figures of CI's
run on commit 46abca0 within the last digit or two, except the peak
offsets of mismatch samples 4, 6 and 8, which moved by 0.02 to 0.05 MHz
(2.465 to 2.518 MHz at sample 6), under a five-hundredth of the
27 MHz or so that one trim code moves the peak.

Tried and left: ``.options rshunt=1e12`` let the iteration converge at
some points and not at others (timings 30 % better to 30 % worse at
three points of tt), and moved the inner nodes of the DAC's dummies by
25 mV. ``.options bypass=1`` saved 7 % of a kick run and moved its traces
by 0.3 mV. Changing the code in the kick deck with alter instead of
alterparam and reset gave the same traces but took 30 % longer.

With the lighter dummies of note 3.10 as well, one run each at tt took,
in CPU seconds: stability 144 (433 before either change), ai 145 (252 s
of wall time for a profiled run on the old netlist) and dac 65 (126);
ai_linearity stayed at 0.383 dB.

CI on a clean clone of commit cf02bb9 with an empty HOME (``git clone .
../clean && bash .ci/run``), with no other simulation on the 8 cores,
took 706 s of wall time and 72.5 CPU-minutes (4352 s, user and system,
children included), against 131.0 on commit 46abca0. Both configurations
ended in SIGNOFF PASS: signoff/lna.toml in 700 s (30 of 30 rows, its
fault caught) and signoff/lna_core.toml in 443 s beside it (4 of 4 rows,
DRC, LVS and extraction, both faults caught).

3. Layout
=========

3.1 Fourteen dummies could not ring the DAC array
-------------------------------------------------
The netlist carried 14 dummy units, but a ring round the 86 active units
needs 42 or more. The array is 11 by 8 inside a ring of 42 dummies, and
the two inner sites left over are dummies at opposite corners, so the
netlist now has 44.

3.2 Loss resistors at a width the kit does not draw
---------------------------------------------------
XRLA and XRLB were 4 um wide, and LVS compares the resistors' width and
length, while Magic's generator draws res_high_po only at 0.35, 0.69,
1.41, 2.85 and 5.73 um. They are 2.85 um wide and 2.5 um long, which gives
the same 428 ohm at tt (ngspice, tt). They were shortened to 2.1 um
later (note 1.17).

3.3 Tail node shorted to VSS
----------------------------
The first lna_ai LVS found NT merged with VSS. The guard ring ties of the
tail diode and the sense pair's bias resistors ran on metal 3 down to the
VSS rail and crossed the NT rail on the same layer. The ring ties now run
on metal 2.

3.4 Rule errors of the first drawing
------------------------------------
Magic's devices placed side by side left their nsdm 0.25 um apart, so one
implant now covers each row. Gate pads that are joined in li fell under
the metal-1 minimum area and were widened. A via2 at the end of a metal-2
line lacked the 0.085 um enclosure on two adjacent sides, and lone metal-3
pads in via stacks were under 0.24 um2, so those pads are larger. Via
centres on a half grid point rounded to 0.145 or 0.155 um cuts, so the
centre is put on the 5 nm grid before the edges are drawn.

3.5 X loaded more than the schematic allowed
--------------------------------------------
The extracted X carries 35 fF to VSS and 27 fF to VDD, against the 25 fF
that the schematic allowed for the coupling MIM's bottom plate and wiring
(signoff run signoff/lna_core.toml, extracted layout). The active
inductor was re-centred for it (note 1.17).

3.6 DAC unit cell redrawn for the matched current source
--------------------------------------------------------
The unit source XMCS went from 0.72/0.5 um to 1.5/2.37 um for matching,
while the cascode XMCC stayed 0.72/0.5 um, so the two no longer fit one
two-finger stack of one width. They are now two single-finger devices side
by side in the NMOS row, XMCC next to the switches and XMCS at the cell's
edge, with NS a metal-1 bridge between XMCC's source and XMCS's drain. The
unit cell grew from 7.6 to 10.1 um wide (5.6 um high as before), so the
13 by 10 array is 101 um wide instead of 76 um. The cascode bias diode
XMNC is 2.3 um long instead of 1.6 um and stays in the bias row under the
array. The number of devices is unchanged: 1047 MOS and the bypass MIM.

By the extracted layout (``make layout``, then
``signoff run signoff/lna_core.toml --only drc,lvs,pex,faults -j 2``),
lna_dac grew from 91.4 x 122.5 um (11200 um2) to 116.4 x 122.5 um
(14264 um2), and its wiring capacitance from 2790 fF to 3287 fF; the
metal-3 tracks along each row are a third longer. VBPL carries 597.9 fF
of wiring instead of 515.7 fF, of which 188.2 fF goes to VCAS (was
152.7 fF), 127.9 fF to VDD and 37.9 fF to VSS. DRC (the kit's KLayout
deck and Magic's full rules) is clean, LVS matches uniquely, and the
dropped-unit fault is still caught by lvs.

3.7 Single vias over the kit's current density in lna_ai
--------------------------------------------------------
Every current-carrying via of lna_ai was single. At ff_hot (1.9 V, 85 C)
and code 31 the schematic's operating point (``signoff sim
layout/branch_currents.toml branches --corner ff_hot -j 1``) puts 1.49 mA
in each loss PMOS, 0.51 mA in each loss resistor, 2.00 mA down each side
of the pairs and 0.31 mA in the tail mirror, 4.30 mA from VDD in all. The
kit's technology LEF (sky130_fd_sc_hd__nom.tlef, average at 90 C) allows
0.36 mA an mcon, 0.29 mA a via1, 0.48 mA a via2 or via3, 2.8 mA/um on
metal 1 and 2 and 6.8 mA/um on metal 3 and 4. The single via3 that fed
VDD to the PMOS row carried 6.8 times its limit, those joining X and XB to
the rows 3.1 and 4.2 times, those taking VSS out 4.8 times and the via1
at each resistor head 1.8 times. The tail current left through the li of
the tail diode's guard ring, for which the LEF gives no figure, and one
via1 (1.1 times).

The layout script now holds the branch currents as named constants and
sizes each via array from its current, with the count and the current
beside it. VDD comes down a 1.6 um metal-4 riser with 8 via3 at each end.
X and XB join the PMOS row through 4 via3 and the NMOS row through 6, and
the VSS verticals are 1.4 um wide with 6 via3 at each bus and rail. The
tail current goes on metal 2 to the left VSS vertical. Each loss resistor
head has 9 cuts a level where 2 would carry the current, for the series
resistance of note 3.8. lna_dac is unchanged, because its largest branch,
the VBPL diode's 0.34 mA at code 31, fits one via2 or via3, and each of
its two fingers (0.17 mA) one via1. The drawn cells stayed DRC clean and
LVS matched at the first build. The use of each path is tabulated in the
datasheet, section 7.

3.8 Series resistance of the loss path
--------------------------------------
A capacitance-only extraction shows no via or strap resistance, so the
loss path of one side was counted by hand from the kit's figures: 9.3 ohm
an mcon, 4.5 ohm a via1, 3.41 ohm a via2 or via3 and 0.047 ohm/sq on
metal 3 and 4 (RESISTANCE in the technology LEF, the same values as
Magic's extraction rules). The resistor's licon heads are in its model.
The figures are in ohm, with the single vias of the first drawing beside
them.

.. list-table::
   :header-rows: 1

   * - Part of the path
     - Drawn
     - Single vias
   * - VDD rail to the outer head (via3, 13.3 um of 0.8 um metal 4)
     - 1.63
     - 4.19
   * - Both heads (via1, via2 and via3, 9 or 1 a level, and 48 mcon each)
     - 2.90
     - 23.03
   * - Inner head to the PMOS row's X bus (metal-4 straps, port MIM plate,
       coupling MIM strip)
     - 0.98
     - 0.98
   * - Loss resistor's own path
     - 5.5
     - 28.2
   * - X bus of the PMOS row to the NMOS drains, shared with the loss PMOS
     - 2.0
     - 4.8
   * - Loss PMOS's own source and drain vias
     - 0.4 and 1.3
     - 0.4 and 3.8

G/gm is taken here as the loss conductance of one side, XMLA's gds and
XRLA in parallel, over the gm of the cross device XMXA. At code 0 and
fs_cold the schematic gives gds 2.635 mS, R 376.8 ohm and gm 4.477 mS, so
G/gm is 1.182 (``signoff sim layout/branch_currents.toml branches
--corner fs_cold -j 1``). The resistances above lower it to 1.158 on the
drawn cell, where the single vias gave 1.106. The VDD riser that both
sides share (2.4 ohm) carries no current of the differential mode and is
left out. Counted as one side's own it gives 1.152. The pairs' source
resistance lowers gm and so raises G/gm, and is left out too.

3.9 G/gm under 1.2 at code 0, fs_cold
-------------------------------------
The plan asks for G/gm of 1.2 or more at code 0 at fs_cold, and the
comment on the loss devices in the lna_ai cell says they are sized for
it. With the definition of note 3.8 the schematic gives 1.182 at fs_cold,
1.284 at ss_cold, 1.360 at tt, 1.484 at ff_hot and 1.536 at sf_hot, all at
code 0, and the drawn cell about 1.158 at fs_cold. The margin is smaller
than planned but still above 1. The cells were not changed with the via
arrays, so the shortfall stays open. A smaller loss resistor or wider loss
PMOS would raise G, but it moves the trim codes, so every trim row must
then be run again.

3.10 Dummies of the DAC ring simulated as whole units
----------------------------------------------------
The 44 dummies of the DAC's ring were whole unit cells, so 352 of the
extracted lna_dac's 1047 transistors sat in them, switches and inverters
included, and every Newton step of every bench of the whole chain
evaluated them. With the schematic DAC, 16 stability codes at tt took
7.2 s with the dummies and 4.6 s without them. A dummy is there for the
surroundings of the edge units' current source and cascode, so it is now
a cell of its own, lna_dac_dummy, of the unit's outline, rails, taps and
n-well, holding XMCS and XMCC where the unit has them, with every
terminal on VSS and no switch or inverter. The extracted lna_dac holds
783 transistors. LVS drops devices whose terminals are all on one net,
on both sides, so it compares 703 devices and no longer sees a dummy.
The planted layout fault dac_drop_unit therefore now leaves out the
first unit inside the ring instead of a ring site.

``signoff run signoff/lna_core.toml --only drc,lvs,pex`` passed on both
cells. ``signoff sim signoff/lna_core.toml dac --corner tt`` gave a
smallest step of 0.7463 to 0.9768 of the mean step over the twelve
samples, against 0.8617 to 0.982 before, within the row's 0.5. The dummies
carried no current before or after, so the operating point without
mismatch is unchanged; the samples draw their mismatch device by device,
and with fewer devices each unit most likely draws other values. That
cause was not isolated by a run.

3.11 Tap rails of the DAC closer to their implant edge than the rules
---------------------------------------------------------------------
In the DAC's unit and dummy cells the VSS and VDD tap rails are 0.41 um
high, and the psdm and nsdm strips over them were 0.65 um, so the implant
enclosed each tap by 0.12 um against the 0.125 um of nsd.5a and psd.5a:
140 short edges of each rule in lna_dac. The sign-off's DRC passed the
cell, and the kit's KLayout deck as installed here has no rule for this
enclosure. The strips are now 0.66 um, and the layout script checks both
rules on every cell it draws (diffusion and tap against nsdm and psdm,
edges where N+ butts P+ exempt) and writes no cell that breaks them.
With the 0.66 um strips it finds no fault in lna_dac or lna_ai, and
``signoff run signoff/lna_core.toml --only drc,lvs,pex,faults`` passed
with lna_dac's wiring capacitance unchanged at 2926 fF.

4. Supply and package
=====================

4.1 Decoupling capacitor without a model
----------------------------------------
The damped part of lna_decap was first one NMOS capacitor 6400 um wide.
The kit's continuous models have no bin for a single device much above
1000 um, and ngspice stopped with "could not find a valid modelname". The
part is now eight units of 800 um, each behind its own four res_high_po,
which is also the shape in which it will be drawn.

4.2 Sink bypass slowed the start-up
-----------------------------------
With the follower's sink gate fed through 20 kohm and bypassed by 5 pF to
VSSO, the settling after power-up at tt went from 1.58 to 3.44 us, and
every bias node settled late, because the whole VBN tree charges through
the 40 kohm filter of lna_bias. With 10 kohm and 1 pF the settling is
1.93 us at tt and 2.18 us at ss_cold, and K in the package at ff_hot is
1.61 against 1.58 with 5 pF (package and powerup benches, schematic).

4.3 Package raises the trim peak
--------------------------------
With the bondwires in place the S21 peak at the trim point moved up by
about 35 MHz at ff_hot and 55 MHz at ss_cold, one and three codes, on the
schematic before the core was drawn. The response at X is broad (loaded Q
near 1), and the inductive rails tilt it by about 0.5 dB between 1.2 and
3.8 GHz. Making the VDD or the VDDO wire ideal, or returning the pad to
the board's ground, each removed the whole shift at ff_hot and at
ss_cold, while a 100 pF undamped MIM on VDD and VSS removed only 8 MHz.
ff_hot then trimmed to code 2 in the package and missed the three-code
reserve by one code. The fix was the re-centring of the active inductor
on its extracted load (note 1.17), which moved the trim codes toward the
middle of the range. With the extracted core the package trims to 14
(tt), 23 (ss_cold), 8 (ff_hot), 14 (sf_hot) and 15 (fs_cold), eight codes
or more from either end (signoff run signoff/lna.toml, bench package).

4.4 Substrate between the two grounds
-------------------------------------
VSS and VSSO are apart in the schematic, but both tap the same p-substrate
on the die. A resistor between them in the package testbench at ff_hot
gave a smallest K (codes 0 and 31) of 1.95 with 100 ohm, 1.32 with
20 ohm and 1.03 with 5 ohm (schematic). lna_buffer and lna_decap are not
drawn yet; when they are, the body ties of the follower and of the VSSO
decoupling must be drawn away from those on VSS, or the follower placed
in a deep n-well, and the coupling judged on the extraction.

4.5 Ground inductance leaves little room
----------------------------------------
The package sweep (``make package-sweep``, lna_ai and lna_dac extracted)
found K above 1 at every code up to 0.3 nH on each ground wire at tt, but
only up to 0.2 nH at ff_hot, the value that the package testbench
assumes: at 0.3 nH K falls to 0.83 at code 31 and 10 GHz. The VSS wire,
shared by the input stage, the gain stage and the active inductor,
matters more than VSSO. The cure came with the pins of note 4.6, RFOUT's
own pad and the gate stopper of note 4.7, and the output's decoupling
return of note 4.9. With them, and the sweep taken to 20 GHz with K and
mu both, ``make package-sweep`` of 2026-12-25 (lna_ai and lna_dac
extracted) keeps K and mu above 1 at every code up to 1.5 nH at tt and
1.1 nH at ff_hot, against the design target of 1 nH. At ff_hot 1.2 nH
gives K 0.879 and mu 0.995 at code 31, and at tt 1.6 nH K 0.977. With
the follower's gate stopper at 200 ohm the same sweep reached 1.9 and
1.3 nH, and at 100 ohm 1.1 and 0.8 nH (note 1.23).

4.6 Pins of the input side's ground and of the decoupling's return
------------------------------------------------------------------
With one VSS pin for the input stage, the gain stage, the active inductor
and the input side's decoupling, K in the package fell to 0.62 near
20 GHz, and a 1 V tone at 2.44 GHz on the board's VDD reached RFOUT only
3.68 dB down. The tone drove its current through the VDD wire into
lna_decap and back out through the VSS wire, so the die's VSS moved
176 mV against the board's ground, where RFIN is referred. The pins were
chosen from one trial on a hand deck of the package testbench at ff_hot,
code 16, lna_ai and lna_dac extracted, each ground wire 0.2 nH and each
supply wire 1 nH. K was read over 0.1 to 20 GHz at 40 points a decade,
and the tone was applied to the board's VDD. The table gives the four
cases.

.. list-table::
   :header-rows: 1

   * - Pins
     - K, 0.1 to 20 GHz
     - S21 (dB)
     - Tone at RFOUT (dB)
     - Die's VSS (mV)
     - Die's rail (mV)
   * - one VSS (as built)
     - 0.622
     - 16.36
     - -3.68
     - 176
     - 94
   * - VSSI for lna_input
     - 2.305
     - 16.35
     - -14.39
     - 176 (VSSI 5)
     - 110
   * - VSSD for the decoupling
     - 1.824
     - 17.04
     - -12.22
     - 25
     - 139
   * - VSSI and VSSD
     - 10.07
     - 16.06
     - -13.63
     - 17 (VSSI 5)
     - 140

The current in each wire at 15, 17.5 and 20 GHz, with the one VSS pin,
was 1.69, 1.53 and 1.44 mA in VDD, 8.43, 7.65 and 7.23 mA in VSS, 0.50,
0.52 and 0.59 mA in VDDO and 2.48, 2.59 and 2.95 mA in VSSO. With VSSI
alone the VSSI wire carried 6.37, 3.98 and 3.15 mA, and with VSSD alone
the VSSD wire 5.46, 4.62 and 4.10 mA, so each new pin took a large part
of the current that had crossed the shared VSS wire.

Both pins were taken: lna_input's ground is VSSI, and lna_decap on the
input side returns on VSSD. The tone then reaches RFOUT mainly through
the rail, because the current-reuse PMOS has its source on VDD, and the
supply-rejection work starts from there. The same deck with every ground
wire at 0.5 nH still read K of -0.205, -0.232 and -0.252 at 18.84 GHz
(codes 0, 16 and 31), with the largest abs(S22) between 0.987 and 1.004,
and at 1 nH K of -0.56 to -0.60 at 14.96 GHz with abs(S22) of 1.32, so
the pins alone do not cure the loop above 10 GHz. On the package
testbench at ff_hot (``signoff sim signoff/lna.toml package --corner
ff_hot``, 0.1 to 10 GHz) the new pins gave trim code 10, a peak offset of
9.2 MHz, K of 126, S21 16.71 dB, S11 -13.83 dB and NF 5.48 dB, against
code 8, 10.1 MHz, K 2.35, 17.19 dB, -13.14 dB and 5.43 dB before.

4.7 Negative output resistance above 10 GHz
-------------------------------------------
With the pins of note 4.6 and every ground wire at 0.5 nH, K still fell
to -0.205 to -0.252 near 18.8 GHz and abs(S22) reached 1.004, and the
review of the landed design read K of -0.28 (tt) and -0.41 (ff_hot) near
15 GHz with abs(S22) of 1.24 to 1.31. With its gate held at X, the
follower is a common-gate stage from RFOUT to VDDO, and the bondwires of
VDDO and VSSO with the sink's and the pad's capacitance close a loop that
shows a negative resistance at RFOUT from 8 to 20 GHz. Two changes went
in together: the package testbench now puts RFOUT behind its own pad and
bondwire, as RFIN is, and lna_buffer has a gate stopper of about 200 ohm
(XRG), which lets the gate follow the source through Cgs above about
7 GHz. The figures between the two changes were not kept. With both,
the ESD leaf of section 6, the output's decoupling of note 4.9 and the
stopper at 150 ohm (note 1.23), the package bench of CI on a clean clone
(2026-12-25, lna_ai and lna_dac extracted) reads, over 0.1 to 20 GHz at
every code and the five corners, K of 2.77 or more, mu of 1.013 or more
and abs(S22) of 0.987 or less at 0.2 nH, and K of 1.39 or more, mu of
1.022 or more and abs(S22) of 0.974 or less at 0.5 nH. mu sits within
3 % of 1 at 0.2 nH; its smallest value is at code 0 and at the low end
of the sweep, where abs(S22) is largest.

4.8 Supply ripple through the current-reuse PMOS
------------------------------------------------
With VSSI and VSSD (note 4.6) the ground no longer carried the ripple,
but a 1 V tone at 2.44 GHz on the board's VDD still reached RFOUT only
13.63 dB down, because XMP has its source on the die's VDD and carries
the ripple straight to OUT. XMP now sits on VDDI, behind 20 ohm (five
units of res_high_po in parallel) with a 20 pF MIM to the stage's own
ground. The drop is 50 to 100 mV at 2.6 to 5.1 mA. The package testbench
then read 27.761 dB at tt and 27.852 dB at ff_hot on VDD, and 20.468 and
21.443 dB on VDDO, where the follower's drain and the VDDO wire set the
figure (``signoff sim signoff/lna.toml package``, 0.2 nH); note 4.9 took
VDDO further. In the final design the package bench of CI reads 26.2 to
31.8 dB on VDD and 25.1 to 25.6 dB on VDDO over the five corners.

4.9 Output ripple through VSSO
------------------------------
With the follower and its decoupling on VDDO and VSSO, a 1 V tone on the
board's VDDO reached RFOUT 19.69 dB down at ss_cold (code 28), 20.47 dB
at tt and 21.44 dB at ff_hot, against the row's 20 dB (package
testbench). A 10 ohm and 20 pF filter on the follower's drain gave
19.51 dB and 10 ohm ahead of the decoupling 19.07 dB, while an ideal
VSSO wire gave 41.06 dB: the tone's current through the VDDO wire into
lna_decap returned through the VSSO wire, and VSSO, to which the pad,
the follower's body and its sink are referred, moved against the board.
Returning the output's decoupling on VSSD, beside the input side's, gave
26.3 dB but coupled the follower's supply current into the input side's
decoupling, and with 0.5 nH grounds K fell to 0.805 near 2.5 GHz at
fs_cold, code 7. On a ground pin of its own (VSSDO) the tone read
42.3 dB, but the follower's RF current then looped through two ground
wires and the S21 peak at code 31 fell to 2.415 GHz at ss. A 10 pF MIM
from VDDO to VSSO gave the follower a short loop back but rang with the
VDDO wire (17.7 dB, and a trim 33.7 MHz off). The design now has the
decoupling on VSSDO and a 20 pF MIM behind 2 ohm of poly from VDDO to
VSSO inside lna_buffer: 25.24 dB at ss_cold, with the peak at code 28
back at 2.450 GHz (hand deck of the package testbench at ss, 1.7 V,
-20 C, before the DAC change of note 1.22).

5. Behavioural model
====================

5.1 Tank fitted over the whole trim band
----------------------------------------
The first fit of R, L, rl and C took the admittance at X over the whole
trim band, 1.2 to 3.8 GHz. The real part of that admittance falls from
14.4 mS to 7.3 mS over the band, which R and rl follow only roughly, so
the fit missed the measured impedance peak by 5% and the model's S21 peak
by 0.43 dB at tt. The band is now 15% on each side of the impedance peak,
where the rms error is under 1%, and the model reads 0.013 dB from the
chain (``signoff sim signoff/lna.toml model --corner tt``).

5.2 Compiled model lost after a failed deck
-------------------------------------------
libngspice drops the devices of an osdi file when its circuit is removed,
and after a fatal error has made it start again, ``osdi`` on the same
file registers nothing, so the next deck stopped at "Unknown model type
lna_model". The session now sends ``osdi`` before every netlist, and after
a restart it loads a copy of the file under a new name
(lna_measure/ngspice.py). ngspice's own ``meas`` on an sp analysis
crashed ngspice 45 with the model loaded, so the benches read the peak
in Python.

5.3 Model compresses 2 dB late
------------------------------
The model limits the gm stage's current only, with isat fitted from the
input and gain stages into a held X. Its IP1dB at tt is -23.5 dBm against
the transistors' -25.46 dBm (``make records`` and ``make signoff`` of
2026-12-24). X swings about 0.26 V peak at that input in the chain, and
the model has no limit on that swing. No fix was tried. The datasheet
quotes the transistors' figure, and doc/model.rst says that the model's
compression curve must not stand in for the p1db bench.

6. ESD and substrate
====================

6.1 Diodes' nanohm series resistance
------------------------------------
With lna_esd in lna_top, the package testbench at tt and 0.2 nH found no
operating point at code 20 ("singular matrix" at a node of the DAC's off
switches, then "Transient op failed" with trouble at XDOP); the same
code converged with any one of the RFOUT diode, the ground links or the
clamps removed. Given 1000 Newton iterations it failed at code 9 instead,
and where it converged the ring ratio read 0.300 against the row's 0.1:
after 12 ns the timestep fell to 1e-14 s and RFOUT jumped by up to 1 mV
(tt, code 21, schematic with the extracted core). With RFIN's two diodes
left out the ring ratio read 0.0002. The kit's plain 05v5 diodes carry a
series resistance of 600 or 981 picohm, so each diode adds an internal
node joined to its pin by about 1e9 S, which ill-conditions the matrix
of the whole chain. Each diode of lna_esd now passes rs_int=0, as the
kit's own ESD wrappers do. All 32 codes then converge with ngspice's
default iterations at tt, ff_hot and ss_cold (hand deck of the package
testbench), and ``signoff sim signoff/lna.toml package --corner tt --at
ground_nh=0.2`` trims to code 22, 4.67 MHz off, with S21 17.426 dB, S11
-17.933 dB, NF 5.133 dB and a ring ratio of 0.00114. The kit's _esd
wrappers themselves (the same junction at 1.54 times the area behind
1.1 ohm) were tried first: the chain ran, with S21 0.27 dB lower and NF
0.06 dB higher at tt, but the transmit bench's transient stopped with
"timestep too small" at the wrapper's inner node.

6.2 RFOUT's pad floated between two DC blocks
---------------------------------------------
The board's DC block and XCO leave RFOUT's pad with no DC path, so the
diodes' leakage alone set its level: 0 to 0.86 V in the runs of note 6.1,
depending on the diode model. XRB, 23 kohm to VSSO in lna_esd, now holds
it at VSSO.

6.3 Compression transient stopped at RFOUT's diode
--------------------------------------------------
``signoff sim signoff/lna.toml p1db --corner tt`` stopped in its settled
transient with "Timestep too small" at the follower's source, between
25 and 53 ns, whatever the solver (KLU or Sparse), the method (gear) or
reltol, trtol and abstol. The quick sweep before it ran. A copy of the
run's netlist with one element of lna_esd left out at a time ran to 60 ns
only without XDON, the N+ diode (diode_pw2nd_05v5) from VSSO to RFOUT;
without the clamps, the RFIN diodes, XDOP, XRB or the ground links it
stopped as before, and with 1 ohm or the kit's _esd wrapper in series it
stopped at the diode's inner node. The specification's fixture holds
RFOUT at 0 V through the 50 ohm port, so the output swing (0.11 V peak at
the first settled step) forward-biases that diode, and the model's
sidewall (php 0.2 V, mjsw 0.0009) enters its forward extension at 0.1 V.
With the perimeter cut to 1 um the transient ran, which points at the
sidewall; a lone diode behind 10 pF and a 50 ohm port ran with 0.19 V of
forward bias, so the stop needs the whole chain. XDON is now the kit's
P+ diode (diode_pd2nw_05v5, php 0.74 V) with its anode on VSSO, the form
of the ground links; the p1db bench then read an IP1dB of -24.58 dBm and
a settling drift of 0.015 dB at tt (copy of the run's netlist), and
RFOUT's capacitance fell from 102 to 78 fF at tt (esd_transmit).

6.4 Rail clamps written with m=
-------------------------------
Each rail clamp is one instance of the kit's sky130_fd_pr__esd_nfet_01v8
cell with m=32, and m= on a subcircuit instance is not always carried to
the devices inside, while 32 copies of one instance would share one
mismatch draw. A hand deck at tt (the cell alone, drain at 1.8 V, gate,
source and body at 0 V) read a drain current of 3.80 pA and a drain
capacitance at 2.44 GHz of 80.9 fF with m=1, and 121.6 pA and 2587 fF
with m=32, 32.0 times both, and the inner device reported m = 32. The
kit's model of that device carries no mismatch parameters, so a single
draw for the 32 fingers changes nothing. The clamps stay written with
m=32; the drawing of the leaf will give them their fingers.

7. Modes
========

7.1 Trim on the S21 peak not readable by a tester
-------------------------------------------------
The trim chose the code whose S21 peak lay nearest 2.44 GHz. With a
loaded Q of 0.5 to 1.2 the peak is flat to about 0.01 dB over 40 MHz, so
a tester's 0.05 dB of repeatability or 0.1 dB/GHz of fixture tilt moves
the apparent peak by about three codes. Every code was run at the trim
point of the five corners, on the fixture and in the package (S21 at 131
points from 1.2 to 3.8 GHz, a spline in log f), and each candidate rule
was tried in 4000 trials with the errors of the trim_trials row.

The phase of S21 at 2.44 GHz spread 57 degrees over the corners, fixture
and package, against 2.2 to 3.7 degrees for 50 MHz of peak, so it was
dropped. The ratio R of abs(S21) at 2.44 GHz times k to abs(S21) at
2.44 GHz over k, with the code whose R is nearest a target, was tried
next. At k = 1.15 and a target of -0.26 dB ss_cold in the package chose
code 30, one code from the end, because R at the centred code differs
by 0.13 dB between ff_hot and ss_cold in the package, where their gain
tilts differ, and ss_cold moves the peak only 7 MHz a code at the top
of its range against 29 MHz at ff_hot. A target low enough to hold
ss_cold at code 28 left 82 to 86 % of the trials at ff_hot within 40 MHz,
and the best of 121 pairs of frequencies that held code 28 reached 92.3 %.

The rule taken reads R at k = 1.1, which holds the corners' spread of R
to 0.065 dB, and fits a straight line through the four codes that the
search reads about the crossing, which averages the tester's error
without more readings. With a target of -0.11 dB, within the window of
-0.13 to -0.10 dB that keeps ss_cold at code 28 in the package, the
trials put 97.6 % of ff_hot's in the package within 40 MHz and 99.3 % or
more elsewhere. ss_cold moves to code 29 at a target of about -0.097 dB,
about 3 MHz of peak, against 3.5 MHz for the old rule.

R is not monotonic over the whole range: it flattens and falls once the
peak passes 2.684 GHz (ff_hot above code 21, tt above code 28) and dips
at codes 0 and 1 at ss_cold. The search therefore asks only that every
code read above the target lie above every code read below it, and that
R rise over the four codes about the crossing. ngspice 45 returns only
the first frequency of ``sp lin 2 f1 f2`` (and ``ac lin 2``), so the
readings come from a sweep of three points whose ends are kept, and the
bench fails if the frequencies returned differ from those asked.

Run before and after on the fixture (``signoff sim signoff/lna.toml
sparam``, tt and ss_cold) and in the package (``package``, every corner):
the codes stay the same but at ff_hot, 6 to 5 on the fixture (peak offset
16.6 to 22.1 MHz) and 8 to 7 in the package (14.6 to 15.0 MHz, reserve 8
to 7). ss_cold in the package stays at code 28, with exactly the reserve
row's three codes. peak_mismatch at tt reads 16.3 MHz worst against 12.0
MHz. ai_linearity at ff_hot read 0.153 dB against 0.150 dB and the
powerup tone gain 16.56 dB against 16.45 dB with code 5. The trim of a
sparam run costs less: the 46 runs at tt took 373 CPU seconds against
464. Under tester errors ss_cold's code in the package spreads over 25
to 31, all within 40 MHz, so a single part's codes to spare can fall to
none; the reserve row judges the trim without errors.

7.2 Power-down and wake-up
--------------------------
EN's switches sit in a leaf of their own, lna_enable, on the rails that
feed the blocks (a switch in series with IBIAS and pulls on the bias
diode's node, VBND, VBP and VBPL), and in lna_input's servo, so no switch
is on the RF path and the drawn lna_ai and lna_dac keep their layouts.
With EN low the servo parks in its zero-current state, from which only a
subthreshold current would pull PGB down, 2 to 20 ms against the 2 us of
the wake-up row. The servo's own start-up (XSUP, XSUN, XSU) already pulls
PGB down while SG is low, so XSUP's gate moved from VSS to ENB: the path
is shut while EN is low and opens when EN rises, SU reaches 1.69 V 20 ns
later and XSU pulls PGB to 0.34 V, and once SG is back near 0.8 V XSUN
turns XSU off. A second device in parallel would be driven by the same
signal and load the servo's high-impedance node more. Without XSU's path
(the planted fault wakeup_startup) PGB was still within 25 mV of VDD 5 ms
after EN rose at tt.

The first IBIAS switch, 4/0.5 um, has its source on the reference diode
at 0.78 V, so at ss_cold and 1.7 V only 0.9 V drove its gate: it sat near
threshold, the pin rose to 1.29 V and IBIAS fell 2.3 %. At 8/0.15 um it
drops 25 mV at ss_cold and 6 mV at ff_hot, and leaks 0.7 nA from the pin
with EN low at ff_hot (operating-point sweeps, schematic).

The off current first read 2 uA more than it is: the trapezoidal rule
left an alternating current of 2.05 uA on the cut IBIAS node, which no
device holds firmly. The power_down bench integrates with Gear, and the
node then reads 2 pA. At 30 us the current was still falling (0.16 uA at
tt): lna_ai's tail-mirror node NT and the follower's source have no
current left and discharge only through their own diode-connected
devices, so the current falls as 1/t, and NT's is multiplied 6.8 times
into each side's sense pair. NT lies inside the drawn lna_ai, so a pull
on it waits for a change of that layout; the bench reads at 100 us and
asks the last two 10 us windows to agree within 10 nA, so its figure is
an upper bound. At ff_hot 2.75 uA of the 2.89 uA is the drawn DAC's
switch drivers and switches.

The first wake-up bench took over 5 CPU-minutes at tt, because every
corner of a PWL tone costs ngspice about five time points. It now drives
bursts of 5 periods at 8 corners a period, one every 100 ns, reading the
last 3 periods of each, within 0.03 dB of 40-period bursts at tt. At
fs_cold its tone gain sat 0.15 dB above the small-signal S21 with EN
high throughout, most likely the coarse step's error, so the settling is
judged against the tone's own gain 6 us after EN rises; the small-signal
S21 only shows that the amplifier is awake then.

Run on the schematic with the extracted lna_ai and lna_dac (``signoff sim
signoff/lna.toml power_down`` and ``wakeup``, each corner, ``-j 1``): off
current 0.075 uA (tt), 0.050 (ss_cold), 2.89 (ff_hot), 0.174 (sf_hot) and
0.055 (fs_cold); wake-up 0.880, 1.145, 0.648, 0.852 and 0.900 us; about
9 and 41 to 50 CPU seconds a corner. At the eight crossings of
benches/crossings.toml the wake-up took 0.650 to 1.190 us (fs_high_rc).
Before and after EN at tt and ss_cold (sparam) and ss_cold (package) the
locked rows read the same to the last digit or two, but for the mismatch
rows, whose samples now draw onto other devices (s21_mismatch 16.863 to
16.748 dB at tt, peak_mismatch 12.0 to 11.3 MHz).

7.3 Low-gain step
-----------------
Each stage's compression was read on its own block bench at tt with
GAIN high and the held code 12 (``make stages``, benches/stages.toml,
each level held 60 periods and read over the last 20). The input stage
into the gain stage gains 14.66 dB from the source to STAGE1 and
compresses by 1 dB at 587 mV peak on STAGE1, -14.5 dBm referred to the
LNA's input; the gain stage with the active inductor at -21.9 dBm; the
follower into 50 ohm at -24.7 dBm. Design review N4 took OUT at 0.5 V and
a compression near -24 dBm for the input stage; RFIN and OUT sit at
0.79 V at tt (0.68 to 0.84 V over the corners) with NC at 0.31 V, and the
follower limits first. A step anywhere before the follower raises its
compression point by the step, the nodes X and DRAIN of the gain stage
move the S21 peak about 1.1 MHz for every fF, and halving the gain
stage's current takes only 1.2 dB off while shrinking its own range. The
whole step is therefore taken inside the input stage, whose gain and
match can both be set there.

About 150 ohm across XRF alone gave 12 dB, but S11 read -7.57 dB at
fs_cold, because the input resistance fell to about 23 ohm. The servo's
gm is lowered too: a mirror leg switched in by XMZS, so the stage's
current falls from 3.1 to 1.4 mA at tt and the input resistance comes
back near 50 ohm; with GAIN high the leg only loads DC nodes. A series
switch on XRS instead would have cost 0.014 dB of NF with GAIN high
through its 5 ohm. A leg of 13 fingers or more, or XRS at 2.5 times or
more, lifted the start-up node SU to 0.27 to 0.72 V, so the start-up
fought the servo; the leg stops at 8 fingers (SU at 0.078 V or less).

A plain NMOS switch at the 0.8 V node read 2.2 kohm per 10 um at
ss_cold, seven times tt, so XMLG is a low-Vt device (about two to one
over the corners) with two 101 ohm units in series. That spread is why
the step is about 8 dB at ss_cold against 11.6 at tt. XMLG off puts
about 5 fF on OUT and on RFIN: alone it cost 0.024 dB of NF at tt, and at
ss_cold in the package it lowered the S21 peak by 8.7 MHz, more than half
the code's step there, so the trim chose code 29 and left two codes to
spare against the reserve row's three. The cascode XMC went from 150 to
135 um, which takes about 6 fF off OUT (peak up 4.4 MHz at tt, NF up
0.013 dB); ss_cold in the package then trims to code 28 again, 1.7 MHz
from 2.44 GHz. A shunt at X, switches at DRAIN and MIM-coupled shunts at
OUT or RFIN were dropped, since a MIM's bottom plate alone adds 10 to
30 fF in layout.

The settling after a switch of GAIN is read from tone bursts at 20, 100,
300 and 900 ns after each switch, so the figure is a bound on that grid.
Bursts written into the netlist (drive_bursts.spice) replaced an altered
PWL source, whose long vector came out garbled with 2 V peaks. The
compression point is one stepped transient, each level held 25 periods
and read over its last 8, with the gain drifting 0.044 dB at most over
that window; like the locked row's quick 20 ns sweep, it may read a
little low.

Run on the schematic with the extracted lna_ai and lna_dac (``signoff sim
signoff/lna.toml low_gain``, each corner, ``-j 1``) before the merge with
EN and the ratio trim: step 11.615 dB at tt (7.957 ss_cold, 12.309
ff_hot, 11.121 sf_hot, 11.994 fs_cold), IP1dB -14.77 dBm at tt, NF 10.88,
8.47, 12.56, 11.63 and 10.19 dB, S11 -12.34 to -10.80 dB, K 371 or more
and mu 1.101 or more at every code, settling 0.30 us at tt; 74 CPU
seconds at tt and about 23 elsewhere. The same bench after the merge
read the same at tt. With GAIN high, nf_typical reads 4.971 dB against
4.938 and the sparam rows at tt and ss_cold, stability at ff_hot and the
package at ss_cold stay met (package_reserve 3 at ss_cold). The servo's
loop with GAIN low keeps 102 to 113 degrees of phase margin at the five
corners, and a powerup run with GAIN held low settles in 1.81 us at tt.

CI on a clean clone of commit d7afc9a, which holds the ratio trim, EN
and GAIN, with an empty HOME and no other simulation on the 8 cores,
took 949 s of wall time and 103.4 CPU-minutes (6207 s, user and system,
children included). signoff/lna.toml ended in SIGNOFF PASS in 941 s
(41 of 41 rows, both planted faults caught) and signoff/lna_core.toml in
520 s beside it (4 of 4 rows, DRC, LVS and extraction, both faults
caught). The mode rows added about 31 CPU-minutes to the 72.5 of note
2.16. With the low-gain leg and the narrower cascode, the seed of note
2.16 no longer spares gmin stepping everywhere: in the stability runs of
that CI, 4 of the 45 points fell back to it (tt at -20 C and 1.7 and
1.8 V, ff_hot at 85 C and 1.7 V, fs_cold at -20 C and 1.9 V). The seed
now sits in one part, servo_seed.spice, which the sparam, package and
EN testbenches include.
