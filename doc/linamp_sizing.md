# linamp sizing

`make sizing` sizes the amplifier of the architecture's section "The linear stage" and predicts
every figure of the budget by transistor-level ngspice runs of the whole amplifier. This note
explains where the sizes come from and records the trades that whole-amplifier runs decided.

## How the sizes are made

`sizing/linamp_size.tcl` holds one entry a device. Current sources give the budget current
they carry and the mirror they copy, and the sizing counts their fingers: a pfet_01v8_lvt
10/1 finger on vbp carries a quarter of the reference current, an nfet_01v8 5/1 finger on vbn
half of it, and a 10/1 finger on vbt half of the generator current. With the budget's 11.5 uA
reference that gives the 80-finger p tail (230 uA), the 40-finger top summing sources
(115 uA each before tracking) and the generators' single sinks.

The Vgs/R reference is the one closed form left. The core (nfet_01v8 1.6/2) has a VGS of
0.895 V at 11.5 uA in its tt table, so the resistor is 77.8 kohm, drawn as four 40.18 um
segments of res_high_po_0p69. The whole-amplifier run then puts the reference at 11.49 uA at
tt. The MIM units follow from the kit's card (2 fF/um2 and 0.15 um of edge growth), so 1.2 pF
is one 24.34 um unit and the top compensation's 1.3 pF one 25.35 um unit. The damper's 761 ohm is less than two 0.51 um segments of 0p69, the
shortest ladder that `res_ladder` draws, so it is two 0.51 um segments of 1p41 (791 ohm).
Every other size is the reference point's, apart from the changes below.

Nothing else is computed in closed form. The prediction runs the follower at the five corners
with the benches' conditions (200 ohm to 0.9 V and 10 pF on OUT), in one ngspice thread a run,
two runs at a time, and reads each figure from its run:

| run | deck | what it gives |
|---|---|---|
| op | `sizing/decks/op.sp` | supply current, reference current, every signal-path device's \|VDS\| - \|VDSAT\| |
| loop | `loop.sp` | Tian's double injection at each level from 0.3 V to 1.5 V in 0.1 V steps |
| acl | `acl.sp` | closed-loop AC at 0.3, 0.9 and 1.5 V, with OUT's error from the level |
| thd | `thd.sp` | two periods of OUT after ten settling ones, sampled 2000 times a period |
| held | `thd.sp` | the same, with both inputs driven around 0.9 V by half the error each way |
| step | `step.sp` | a 0.4 V to 1.4 V step and back |
| offset | `offset.sp` | 30 followers in one deck, each its own draw of the kit's mismatch (seed 1) |

The planted faults run the same decks on a halved output pfet, without the top compensation
array, and with a 0.1 ohm strap from OUT to VDD. `sizing/linamp_measure.tcl` turns the data
into figures: the loop gain's margins and crossings, rule S2 on the closed-loop response, the
THD with its fundamental and residual rules (a DFT over the whole periods), and the slew from
the 20 % and 80 % crossings.

## Trades decided by whole-amplifier runs

These runs were made while sizing, with the prediction's decks and scratch copies of the
netlist, on 2026-12-20. The figures are the worst over the five corners unless a corner is
named. The scratch decks are not kept in the repository.

### The reference point, rebuilt

The reference point of the architecture was rebuilt first, from the first sizing and the
architecture's table of changes. At 0.9 V it read UGF 115.6 MHz, 62.4 deg and 46.3 dB of DC
loop gain at tt, and THD -49.0 dBc at tt and -45.6 dBc at ss 85 C. Its least phase margin over
the levels was 53.0 deg (ff -40 C, 1.1 V), with one crossing everywhere. So the rebuild agrees
with the architecture's figures, but it drew 1.458 mA at ff 85 C, over the 1.45 mA target.
Its resistor of two 76 um segments (72.6 kohm) set 12.5 uA. With two 82 um segments (about
78 kohm) the supply current at ff 85 C fell to 1.349 mA, and THD at ss 85 C to -44.8 dBc.

### Top cascode headroom at ff 85 C

The top pfet cascode kept 34.0 mV of saturation margin at ff 85 C against the 50 mV target,
while the top summing source above it kept 97.6 mV. The two share the output pfet's |VGS|, so
the cascode gate was raised to move margin from the source to the cascode. The runs were:

| cascode gate generator | least level phase margin | least signal-path margin at ff 85 C | DC loop gain at ff 85 C | THD at ss 85 C |
|---|---|---|---|---|
| 9/2 x 2 (reference) | 54.0 deg | 34.0 mV, top cascode | 38.5 dB | -44.8 dBc |
| 9/2 x 4 | 50.9 deg | met, but the top reference cascode on the same line went to triode | 35.8 dB | -43.4 dBc |
| 9/2 x 3 | 52.7 deg | 58.5 mV, top source | 37.3 dB | -44.6 dBc |
| 9/2 x 3, top reference cascode at the summing cascodes' density | 52.6 deg | 69.7 mV, top source | 38.7 dB | -44.6 dBc |

The generator stays at 9/2 x 3. The top reference's cascode was 4.74/0.35 x 1, at 1.8 times
the summing cascodes' current density, so it sat higher than they do and starved the reference
below it. At 4.6/0.35 x 2 it runs at their density, so the reference sees the summing sources'
drop, and it stays in saturation at every corner.

### The tracking cascode

The tracking source's cascode (5.26/0.35 x 9) runs in triode at ff 85 C at mid-range
(-113 mV of margin in the prediction). One at the summing cascodes' density (4.8/0.35 x 4) was
in saturation there, but THD fell to -36.8 dBc at ff 85 C and -35.5 dBc at ss 85 C. The
tracking branch carries three to four times its mid-range current at the top of the
common-mode swing, and the small cascode then pushes the tracking diode out of saturation.
Removing the cascode dropped the least level phase margin to 48.5 deg and the gain margin to
6.06 dB (ff -40 C), because the tracking path is part of the loop in a follower. So the
cascode stays as it was, and the prediction reports it as a bias-side margin, not a
signal-path one.

Removing both bias-side cascodes lowered the top sources' current by 11 % at tt (115.7 against
129.8 uA), since the plain diodes no longer saw the sources' drop. The least level phase margin
fell to 46.8 deg and the gain margin to 5.67 dB at ff -40 C.

### The left branch's copy of the floating pair

The copy did not mirror the right branch. Its nfet was in triode at tt and both ss corners
(-57 mV of margin at tt), and its pfet carried 0.27 uA of the branch's 148 uA at tt. It goes, and the left
top cascode now drains straight into the summing mirror's input.

| | least level phase margin | least level gain margin | THD at ss 85 C |
|---|---|---|---|
| with the copy and its 50 fF | 52.6 deg (ff -40 C, 1.1 V) | 7.46 dB (tt, 1.0 V) | -44.6 dBc |
| without | 60.4 deg (ff -40 C, 1.0 V) | 6.56 dB (ff -40 C, 0.9 V) | -45.2 dBc |

The gain margin is 0.5 dB below the reference point's 7.05 dB. 0.4 pF and 0.8 pF on the
n cascode line, a 26 um top compensation unit, 50 fF and 100 fF on the mirror's input and a
1.5 kohm damper each moved it by 0.12 dB at most. The plan measured the folding nodes
moving the gain margin by 0.15 dB or less when loaded, while 50 fF on the light nodes cost 1 to
2 deg of phase margin. So the version without the copy keeps more of the margin that layout
will take.

### Sizes that the primitives draw

Each function is drawn as one primitive cell (`blocks/linamp/parts.tcl`), and three sizes
changed so that the primitives can draw them. A pair or a mirror side needs a whole number of
two-finger units, an even number in one row, so the summing mirror went from 14 to 16 fingers
a side. A pair side holds at most 16 units, so the two top summing sources are drawn as two
arrays, and went from 38 to 40 fingers to fold into two rows (the budget's fixed part from
109 uA to 115 uA). The damper became two 1p41 segments, as above. With these the supply
current at ff 85 C moved from 1.360 mA to 1.358 mA and THD at ss 85 C from -45.1 to
-45.0 dBc.

### Offset: the summing mirror

With the three changes above the offset sigma came out at 2.167 mV at tt and 2.317 mV at
ss -40 C against the 2 mV target, where the same seed had given 1.735 mV and 1.826 mV before.
The change of the draws explains part of it: 30 samples estimate a sigma only to about 13 %.
To find the contributors, the 30-sample run was repeated at tt with the mismatch of every device
but one group made negligible (its `mult` raised to 10^6, which scales the kit's mismatch and
nothing else):

| group with mismatch | offset sigma at tt |
|---|---|
| summing mirror | 1.533 mV |
| top summing sources | 0.772 mV |
| p input pair | 0.760 mV |
| tracking sources, their diode and sink | 0.299 mV |
| n cascodes | 0.235 mV |
| n input pair | 0.233 mV |
| p cascodes | 0.139 mV |
| bias | 0.120 mV |
| output stage and class-AB loops | 0.089 mV |
| tails and gm control | 0.021 mV |

The summing mirror dominates. It copies a current, so a longer gate helps twice, through the
area and through the lower gm/ID. The runs at tt, on the same draws:

| summing mirror | offset sigma tt / ss -40 C | least level phase margin | least signal-path margin |
|---|---|---|---|
| 5/0.5 x 16 | 2.167 / 2.317 mV | 59.9 deg | 64.9 mV |
| 5/0.5 x 24 | 2.054 mV at tt | 58.0 deg | 64.9 mV |
| 5/0.5 x 32 | 1.966 mV at tt | 56.3 deg | 64.9 mV |
| 5/0.75 x 16 | 1.784 / 1.916 mV | 56.5 deg | 64.9 mV |
| 5/1 x 8 | 1.646 mV at tt | 56.0 deg | 6.6 mV, the mirror at ss 85 C |
| 5/1 x 16 | 1.603 / 1.728 mV | 52.9 deg | 57.3 mV, the mirror at ss -40 C |

The mirror is 5/1 x 16, the length of the first sizing. The phase margin it costs leaves the
least level margin at 52.9 deg and the margin at 0.9 V at 57.8 deg (ff 85 C), the reference
point's 53.0 and 57.9 deg.

### Junctions

Every device of the prediction first had no drain or source junction, as in the schematic's
LVS netlist. The kit's xschem symbol, in its simulation form, gives each finger a whole
unshared contacted column of each, and with those the stability rows missed: the phase margin
at 0.9 V fell to 51.8 deg at ff -40 C, the least level phase margin to 47.6 deg and gain margin
to 5.50 dB, and the peaking rose to 3.48 dB. In the primitives neighbouring fingers share their
columns, so each finger owns half of one on each side (0.145 W um2 and W + 0.29 um of
perimeter), and the netlists now carry that. With half columns the margins came back to
55.7 deg at 0.9 V and 51.0 deg and 6.36 dB over the levels. The top compensation array went
from 1.2 pF to 1.3 pF to win back what the junctions took:

| junctions, top compensation | phase margin at 0.9 V | least level phase margin, gain margin | THD at ss 85 C |
|---|---|---|---|
| none, 1.2 pF | 57.8 deg | 52.9 deg, 6.98 dB | -44.8 dBc |
| whole columns, 1.2 pF | 51.8 deg | 47.6 deg, 5.50 dB | -44.3 dBc |
| whole columns, 1.42 pF and 1.2 pF at the bottom | 60.1 deg | 55.8 deg, 6.38 dB | -43.5 dBc |
| half columns, 1.2 pF | 55.7 deg | 51.0 deg, 6.36 dB | -44.7 dBc |
| half columns, 1.3 pF | 58.0 deg | 53.4 deg, 6.47 dB | -44.4 dBc |

The last line is the design. The layout's own junctions and wiring will come on top of these,
so the margins over the targets are what layout may spend.

### The Gm ratio

The `icmr` bench on the schematic reads the input Gm's largest over its least, from 0.4 V to
1.4 V, at 1.2079 at ff 85 C against the project row's 1.2, and 1.1973 at tt. The least is the
p pair alone at 0.4 V (1.67 mS at ff 85 C) and the largest the hand-over near 1 V (2.02 mS),
where both pairs run at part of their tail in moderate inversion; the n pair alone at 1.4 V
gives 1.84 mS. One attempt so far, with a sweep of the sizing's netlist like the bench's:

| n input pair a side | Gm ratio tt / ff 85 C | THD at ss 85 C | bandwidth at 1.5 V, ss 85 C |
|---|---|---|---|
| 16 fingers (the design) | 1.200 / 1.210 | -44.4 dBc | 62.2 MHz |
| 12 fingers | 1.172 / 1.178 | -42.6 dBc | 54.8 MHz |

The narrower pair met the ratio but lowered the Gm above the hand-over, where the THD sine
spends half its time, and missed the THD and bandwidth targets. The design keeps 16 fingers,
and the row stands in `signoff/pending` as a miss with its figure.

## Result

`sizing/linamp_prediction.txt` holds the figures. The prediction meets every target of the
architecture's Budgets table at all five corners. The slew rate, a stretch row, stays at 43.7
to 73.6 V/us on the rising edge against 100 V/us, as the architecture found for the reference
point. The planted faults are predicted as follows. The halved output pfet fails the
bandwidth row at 1.5 V at four corners, where OUT stops short of the level, and the THD row
only at ss 85 C. Opening the top compensation array fails phase margin at every corner. The
shorted output fails the supply current and, by the fundamental rule, THD at every corner.
