# Tarsel

Tarsel is a library of Magic Tcl procs that draw parameterised analog primitives for the
SKY130 1.8 V devices. One call of a primitive paints the layout into the Magic cell being
edited and returns a description of it, with the pin positions that the next level routes to.
Given a `views` folder, the same call also writes that cell's xschem symbol and schematic. The
library is being proved on `linamp`, the class-AB linear stage of an envelope-tracking supply
modulator on a 1.8 V supply. The amplifier is sized and drawn as a schematic of primitive
cells, which signoff holds to the specification. Its layout is not drawn yet.

## What it needs

| tool | the library targets | found on this machine |
|---|---|---|
| Magic | 8.3 | 8.3.629 |
| xschem | 3.4 | 3.4.7 |
| netgen | | 1.5.321 |
| KLayout | | 0.30.8 |
| Python 3 with KLayout's module `klayout.db` (`$PYTHON_EXE`, else `python3`) | | 0.30.12 |
| ngspice | | 45 |
| `signoff` | | 1.6c |
| Tcl with tcltest, GNU Make | | Tcl 8.6.16, Make 4.4.1 |

The versions found here are the ones the library targets, so nothing differs. The kit is
sky130A under `$PDK_ROOT`, whose Magic, xschem and netgen set-ups are used as installed.

`signoff` is a required tool. It is the project's sign-off and the only judge of DRC (Magic's
full deck and KLayout's sky130 deck), LVS, extraction and the specification table. Its last
line gives the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is an open item of `signoff/pending`.

## Commands

On a fresh machine, from the repository's root:

    make signoff    # build every layout and netlist from source, then signoff run on every configuration
    make test       # unit tests; the last line is 'N passed, N failed'

`make signoff` runs `signoff/primitives.toml` (every cell and every linamp part) and
`signoff/linamp.toml` (the amplifier). `make check` runs the geometry checker alone.
`make tables` regenerates the committed gm/ID tables (about a minute), `make sizing` the
linamp sizes and prediction (about 90 s), `make schematic` the linamp top schematic and symbol
from the parts' symbols, and `make linamp` the amplifier's netlist and bench decks.

`.ci/run` installs what the job uses, runs both, checks that `make sizing`, `make schematic`
and `make check` write the committed files unchanged, and prints the open items.

## How a cell is built

Each file in `cells/` is a parameter set: one or more primitive calls drawn into one cell.

```
# n ring around a four-finger pfet_01v8 array, sharing its well
parts {
    fet_array {device pfet_01v8 w 1 l 0.5 nf 4 rows 1}
    guard_ring {type n around previous net B}
}
```

`make cells` runs Magic in batch on each file (`lib/build.tcl`), which saves
`build/mag/CELL.mag` and writes `build/xschem/CELL.sym` and `CELL.sch`. The build calls the
primitives without `views` and writes one symbol and schematic for the whole cell, through
the same writer, so a cell file may not name a `views` folder. xschem netlists the
schematic into `build/spice/CELL.spice`, the LVS schematic. `signoff/primitives.toml` lists
every cell for drc, lvs and pex.

## Primitives

| primitive | file | parameters |
|---|---|---|
| `fet_array` | `lib/fet.tcl` | `device` (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt), `w` per finger (0.42 um to 10 um), `l` (0.15 um, or 0.35 um for pfet_01v8_lvt, to 20 um), `nf` (1 to 64), `rows` (1 to 16), `nets`, `origin`, `views` |
| `guard_ring` | `lib/ring.tcl` | `type` (p or n), `inner` box or `around` box, `width` (0.17 um to 2 um), `omit` (sides left to a neighbour), `net`, `fill_well`, `inside_well`, `origin`, `views` |
| `mirror` | `lib/mirror.tcl` | `device`, `w` per finger (0.42 um to 10 um), `l`, `ratio` N of 1:N (1 to 16), `units` of the reference (1 to 16), `dummies` per end (1 to 4), `nets` (REF OUT S B), `origin`, `ring_omit`, `views` |
| `diffpair` | `lib/diffpair.tcl` | `device`, `w` per finger (0.63 um to 10 um), `l`, `units` a side (2 to 16), `rows` (1 or 2), `dummies` per end (1 to 4), `nets` (GA GB DA DB S B), `origin`, `ring_omit`, `views` |
| `mimcap_array` | `lib/mimcap.tcl` | unit `w` and `l` (4 um to 30 um), `rows` and `columns` (1 to 8), `groups` (a map of capital letters), `dummies` (0 or 1, a ring of dummy units), `origin`, `views` |
| `res_ladder` | `lib/resladder.tcl` | `width` class (0p35, 0p69, 1p41, 2p85, 5p73), segment `length` (0.51 um to 50 um), `segments` (2 to 16), `dummies` per end (0 to 2), `nets` (P, T1 and on, M, B), `origin`, `views` |

Every value is checked before anything is drawn. A value outside its range, an unknown
device or parameter, and any kit other than sky130A (the test uses the made-up `nokit`) stop
the call with a message that names the parameter and its legal range. Design-rule values are
kept once, in `lib/rules.tcl`, with their names from the SkyWater SKY130 design rules.

Every edge is drawn on the 0.005 um grid, and `tarsel::draw::rect` stops the call on an edge
between grid points. Magic rounds such an edge, and two edges that must keep a rule's distance
can round apart. Halves of odd-step lengths did exactly that: a contact centred on a single
gate of l 0.165 um broke licon.8a, a mirror's REF vias at w / 2 broke via.5a at odd-step
widths, and a two-row pfet pair's gate pad broke mcon.1. Each such centre is now snapped to the
grid, half a step off centre where needed. After that change, a scratch sweep of 23,630
parameter sets of all six primitives (kept outside the repository) drew 23,233 of them with
no Magic DRC error and no off-grid edge, and the primitives' own checks refused the other 397.
`tests/fet.test`, `tests/mirror.test` and `tests/diffpair.test` keep the failing sizes, among
them every pfet_01v8 length from 0.15 um to 0.25 um at three widths.

In a `fet_array` the fingers share source and drain diffusion. Rows alternate in direction
so that two rows share one gate bar and two rows share one body tap. Sources run down on met1
to the `S` bus, drains run up to the `D` bus, gates join on li to the `G` pad and taps join on
li to the `B` pad. Terminals that `nets` puts on one net are joined on met1 beside the array:
S with B at the bottom right, D with B up the right side, G with D up the left side and G with
S down it. So a source on the body net (`nets {S VSS B VSS}`) or a diode (`nets {G X D X}`) is
one net in the layout too. S and D alone, or G and B alone, would have to cross another
terminal's metal, so the call refuses them.

A `guard_ring` is a contacted tap loop with li and met1 on every side. A side that abuts a
neighbour's ring can be left out, so that the two rings share one tap strip.
Only rings of one type can share a strip, so the cell build refuses a ring whose left-out side
lies on a ring of the other type, or on no ring at all.
Given `around`, a ring keeps 0.27 um (difftap.3) from the drawn geometry inside, and a p ring
around parts in an nwell (`inside_well n`) keeps 0.31 um, so that its tap stays 0.13 um
(difftap.11) from their well. In a cell file, `around previous` sets both from the part
drawn just before.

### Matched primitives

A `mirror` or `diffpair` unit is two gate fingers around their own drain column, and the
source columns between units are shared, so the whole row is one diffusion. Each row ends in
dummy fingers whose gates and both sides sit on the source net. They are drawn as shorted
devices in the schematic, and signoff's LVS drops them. Both primitives draw their own guard
ring on the body net (a p ring for nfets, a filled n ring for pfets), and `ring_omit` leaves
sides out for a neighbour's ring.

The unit order comes from `lib/order.tcl` and is always symmetric, so that the A and B
gate-area centroids coincide:

| primitive | parameters | order |
|---|---|---|
| mirror | ratio 1, units 2 | D A B B A D |
| mirror | ratio 4, units 1 | D B B A B B D |
| mirror | ratio 3, units 2 | D B B B A A B B B D |
| diffpair | units 2, rows 1 | D A B B A D |
| diffpair | units 4, rows 2 | D A B B A D over D B A A B D |

A ratio that has no symmetric order is refused with the reason, for example 1:3 with one
reference unit, which must be split into two. A one-row pair needs an even number of units a
side, and a two-row pair a multiple of four.

In a mirror the gate bar runs above the row, and the A drains join it on li. The reference
current reaches the A drains on a met2 bus (REF), so that no current flows along the gate
bar and every gate sees the same voltage. The OUT bus is on met1 above the row and the S bus
on met1 below it. In a pair each unit's two gates join on a short poly bar, above the row for
A and below for B, and li strips take them to the GA and GB pads. The drains run up to DA and
down to DB on met1, and every source column has via1 to a met2 tail bus (S). Two-row pairs
mirror the second row so that both A sides share the middle channel.

A pair's end source columns carry one finger's current and the inner ones two, so the end
columns get half the contact cuts. Magic's extraction gives each finger's share of a contact
its own resistance, and with full end columns the A fingers at the row ends saw about half the
source resistance of the others. At tt the smallest pfet pair read 557 uV of offset with
0.42 um fingers, and 365 uV with 0.63 um fingers and full end columns. With half end columns
it reads 195 uV. The narrowest pair finger is therefore 0.63 um, the narrowest whose columns
hold two cuts.

### Passive primitives

A `mimcap_array` places cap_mim_m3_1 units on a grid. Each unit has its own met3 bottom plate
and a met4 bar over the MIM contact across its middle. Every group is brought out on two pins,
`TOP_X` on met4 and `BOT_X` on met3, and the routes of the left and right halves mirror each
other so that each group sees the same wiring. Dummy units sit on their own port `D` with
both plates shorted. A map whose groups do not share a centroid is refused and the message
gives each group's centroid, for example `{A A} {B B}`.

The smallest unit is 4 um. After extraction a single unit reads 6.5 % above the kit's value
at 1 um, 3.7 % at 2 um, 2.7 % at 3 um and 2.1 % at 4 um at tt, and 8.7, 4.6, 3.2 and 2.5 %
at ff_cold, against the 3 % row. Part of that is Magic's sky130A extraction rule for met4
over met3 (84.03 aF/um2), which it also applies where the MIM top plate lies between the
two and shields them. A full met4 patch over the unit read over 4 % on every size, which is
why the top plate is contacted by a bar.

A `res_ladder` is a row of res_high_po strips of one width class, 0.48 um apart, joined in
series by met1 bridges across their heads at alternate ends. Each bridge carries its tap
label. A dummy strip at each end has both heads on the nearer end's net, and a p ring around
the row carries the body `B`. Magic extracts a strip's `L` as the drawn body plus 0.08 um at
each end, so the body is drawn that much shorter than `length`. The shortest legal length is
0.51 um, since at 0.50 um the drawn body would be narrower than the 0.35 um poly width rule.
res_high_po is about 325 ohm a square in the kit's model, so `ladder_bias` (four 12 um strips
of 0p69) is 24.7 kOhm at tt.

### Netlist form

Views write every finger as a parallel one-finger device (`W` per finger, `nf=1`, `m` the
finger count), the form the layout extracts to. The kit bins its models on the instance `W`,
and a total `W` with `nf` above 1 can fall in a bin that ngspice refuses (nfet_01v8 with
`L=1 W=4 nf=2` stops with a negative Dsub).

Each finger is also given half of the contacted source and drain columns that it shares with
its neighbours: 0.145 W um2 of junction and W + 0.29 um of perimeter a side. The kit's symbol
would count a whole unshared column of each. The cells' netlists are xschem's LVS form, which
leaves these out, but `build/spice/linamp.spice` is its simulation form, which keeps them and
also writes `mult`. The kit scales a device's mismatch by `mult`, not by `m`, so in the LVS
form a device of 16 fingers mismatches like one finger: the amplifier's offset sigma read
7.0 mV at tt in that form, against 1.32 mV in the simulation form, and signoff's LVS accepts
both.

## Cells

Every cell passes drc, lvs and pex in `signoff run signoff/primitives.toml` (the
clean-clone CI run of commit 17ddb0c, 2026-12-20, verdict SIGNOFF PASS, which gave the same
areas as the run of c06a377 for every cell that both hold). The 53 linamp parts pass as well,
in the clean-clone CI run of commit 8491ace. The area is
signoff's `CELL.area_um2`, the bounding box of the GDS that Magic writes, which includes the
implant layers. It exceeds the drawn box of an nfet array by the 0.025 um that the p-tap
implant reaches below the body pad.

| cell | contents | area (um2) |
|---|---|---|
| `nfet_min` | nfet_01v8, w 0.42, l 0.15, one finger | 2.023 |
| `nfet_nf4` | nfet_01v8, w 1, l 0.5, four fingers | 8.282 |
| `nfet_nf8_r4` | nfet_01v8, w 2, l 0.5, eight fingers in four rows | 78.877 |
| `pfet_min` | pfet_01v8, w 0.42, l 0.15, one finger | 3.212 |
| `pfet_nf4` | pfet_01v8, w 1, l 0.5, four fingers | 10.702 |
| `pfet_nf8_r4` | pfet_01v8, w 2, l 0.5, eight fingers in four rows | 85.768 |
| `pfet_l165` | pfet_01v8, w 0.42, l 0.165, one finger, its gate shorter than its contact | 3.239 |
| `pfet_l165_r6` | pfet_01v8, w 1.085, l 0.165, one finger in six rows | 19.862 |
| `nfet_tied` | nfet_01v8, w 1, l 0.5, four fingers, source on the body net | 8.282 |
| `pfet_diode` | pfet_01v8_lvt diode, w 2, l 1, eight fingers in two rows, source on the body net | 38.571 |
| `ring_p_min` | smallest p ring (0.17 um wide) around `nfet_min`'s array | 6.452 |
| `ring_n_pfet` | n ring around `pfet_nf4`'s array, in one well | 17.509 |
| `ring_p_pair` | two `nfet_min` arrays in p rings that share one edge | 11.832 |
| `nfetlvt_min` | nfet_01v8_lvt, w 0.42, l 0.15, one finger | 2.023 |
| `nfetlvt_in` | nfet_01v8_lvt, w 5, l 0.5, eight fingers in two rows | 47.771 |
| `pfetlvt_min` | pfet_01v8_lvt, w 0.42, l 0.35, one finger | 3.577 |
| `pfetlvt_in` | pfet_01v8_lvt, w 5, l 0.5, eight fingers in two rows | 53.311 |
| `mirror_n_min` | nfet_01v8 1:1, w 0.42, l 0.15, two units a side | 13.632 |
| `mirror_n_tail` | nfet_01v8 1:4, w 2, l 1, reference centred | 66.625 |
| `mirror_n_large` | nfet_01v8 1:3, w 5, l 2, reference split, two dummies an end | 327.92 |
| `mirror_p_min` | pfet_01v8 1:1, w 0.42, l 0.15, two units a side | 15.054 |
| `mirror_p_sum` | pfet_01v8 1:2, w 2, l 1, reference centred | 49.031 |
| `mirror_p_large` | pfet_01v8 1:1, w 5, l 2, four units a side, two dummies an end | 338.11 |
| `pair_nl_min` | nfet_01v8_lvt, w 0.63, l 0.15, two units a side | 18.904 |
| `pair_nl_in` | nfet_01v8_lvt, w 5, l 0.5, four units a side | 118.2 |
| `pair_nl_large` | nfet_01v8_lvt, w 5, l 1, eight units a side in two rows | 333.55 |
| `pair_pl_min` | pfet_01v8_lvt, w 0.63, l 0.35, two units a side | 26.816 |
| `pair_pl_in` | pfet_01v8_lvt, w 5, l 0.5, four units a side in two rows | 138.51 |
| `pair_pl_large` | pfet_01v8_lvt, w 5, l 1, eight units a side in two rows, two dummies an end | 375.33 |
| `mim_min` | one 4 um cap_mim_m3_1 unit | 47.004 |
| `mim_miller` | linamp Miller capacitor, 2 x 2 units of 12.06 um in one group, 1.19 pF at tt | 975.76 |
| `mim_pair` | groups A B / B A of 5 um units, dummy ring | 1120.2 |
| `mim_large` | two common-centroid groups of eight 8 um units on 4 x 4, dummy ring | 5617.6 |
| `ladder_min` | two 0p35 segments of 0.51 um, one dummy an end | 27.306 |
| `ladder_bias` | linamp bias resistor, four 0p69 segments of 12 um, 24.7 kOhm at tt | 143.27 |
| `ladder_large` | eight 1p41 segments of 10 um | 313.73 |

signoff's LVS refuses a schematic without a device, so every ring cell surrounds an array.
The bare smallest ring (inner box 0.55 um square) is drawn and DRC-checked in Magic by
`tests/ring.test` only.

## Geometry check

`check/geometry.tcl` judges what extraction cannot see. `make check` runs it in Magic on every
built cell, and `make signoff` runs it first. It extracts each cell into
`build/check/geometry/` and reads the devices and their nets from the `.ext` file, and the
channel, tap, contact and label shapes from the `.mag`. It checks:

- that the A and B gate-area centroids of a mirror or pair coincide within 0.005 um in x and
  y, where A and B are told apart by their nets (the diode group is a mirror's A);
- that every row of a mirror or pair ends in a dummy at both ends with its gate on its source
  or the body;
- that every MOS and resistor device of a cell with a guard ring sits inside a closed loop of
  tap, that each side of the loop carries contacts along at least half its length, and that
  the tap carries its net's port label on metal. Two rings that share an edge are judged as
  one loop around two regions;
- the cell's bounding-box area against a naive layout of the same devices, each drawn by the
  kit's own generator with its own guard ring and placed in one row at minimum spacing
  (`check/naive.tcl`).

It prints a line per cell and per finding, and exits 1 on any finding, on a cell or `.ext` line
it cannot read and on a device it cannot classify. It judges the linamp parts as well. Two
groups on one gate and source where neither is a diode, such as the summing mirror fed through
its cascode, are matched sources, judged like a pair. Two planted faults of
`signoff/primitives.toml` prove it: `tests/faults/swapped_unit.patch` draws the pairs A B A B,
and `tests/faults/ring_side.patch` leaves every ring open at the top. drc and lvs pass on both,
and the checker catches both.

Both areas are measured as signoff measures `CELL.area_um2`: the bounding box of the GDS that
Magic writes, implants included, without the pin and label shapes. The checker writes each
GDS into its scratch folder and `check/gds_box.py` reads the box with KLayout's Python module
(`$PYTHON_EXE`, else `python3`). The `.mag` box that the report used to give leaves out the
psdm that Magic grows 0.125 um past a p tap, which reaches 0.095 um past a p ring's metal, so
`mirror_n_min` read 12.133 um2 there against 13.632 um2 from signoff. On the naive side the
kit's generator draws pwell 0.18 um past its p ring, which is not a GDS layer, so each naive
p ring shrank by 0.055 um a side. `tests/geometry.test` builds `mirror_n_min` and
`ladder_min`, runs signoff on them, and requires the two areas to agree within 0.001 um2.

`reports/geometry.txt` is written by `make check` and committed. Some ratios from the report
of commit 17ddb0c (regenerated unchanged by its clean-clone CI run):

| cell | area / naive | cell | area / naive |
|---|---|---|---|
| `nfet_min` | 0.420 | `pair_nl_min` | 1.034 |
| `nfet_nf8_r4` | 0.737 | `pair_nl_in` | 1.072 |
| `pfet_nf8_r4` | 0.760 | `pair_pl_in` | 1.117 |
| `mirror_n_min` | 0.810 | `pair_pl_large` | 1.138 |
| `mirror_n_tail` | 1.041 | `ladder_bias` | 0.897 |
| `mirror_p_large` | 1.140 | `ladder_large` | 0.838 |
| `ring_p_pair` | 1.221 | `mim_miller` | 1.325 |
| `pfet_l165_r6` | 1.331 | `mim_pair` | 6.722 |

The shared diffusion of the arrays and mirrors beats a row of separately ringed devices. The
matched pairs come out at 0.98 to 1.14 times their naive row, which has neither dummies nor
a shared ring. A single finger in six rows
(`pfet_l165_r6`) gains nothing from sharing and pays for its taps between rows. The MIM arrays
are the worst: their routing channels keep the capm clearance from every wire, and the naive
row leaves out their dummy units, so `mim_pair` is 6.7 times its naive area.

## Characterisation

Each bench holds every cell of its primitive and prints one value per cell, or per group
for the MIM arrays. signoff runs it
on the extracted netlists at its five corners (tt, ss and ff at 85 C and -40 C).

`benches/mirror.sp` feeds each mirror its reference current and holds OUT at the REF voltage
with a voltage-controlled source, so both drains sit at the same voltage. It prints
`ratio_err_pct` = |Iout / (N Iref) - 1| x 100. The tail and summing mirrors run at their
linamp currents (50 uA into 1:4, 40 uA into 1:2), the others at one current each
(`mirror_p_min` 5 uA, `mirror_n_min` 10 uA, `mirror_n_large` and `mirror_p_large` 20 uA).

`benches/ladder.sp` holds 1 V across each ladder and prints `ratio_err_pct`, the largest
|tap voltage / ideal tap voltage - 1| x 100 of its taps. `benches/mimcap.sp` drives each group's
top plate at 1 MHz with every other plate at AC ground, reads its capacitance from the AC
current out of its bottom plate, and divides by the unit count times a kit device of the unit
size in the same run. It prints `cap_err_pct` for every group.

`benches/pair.sp` runs each pair at 2.5 uA per um of width a side, the density of the linamp
input pairs, into equal resistor loads that drop 0.3 V at a common mode of 0.9 V. A
high-gain loop moves GA until the two drains match, and `vos_uv` is |GA - GB|.

| row | limit | worst cell | worst value | where |
|---|---|---|---|---|
| mirror ratio error | 1 % | `mirror_p_min` | 0.728 % | ff_cold |
| pair offset | 200 uV | `pair_pl_min` | 197.5 uV | ss_hot |
| ladder tap error | 0.5 % | `ladder_bias` | 1.0e-6 % | ff_cold |
| MIM value error | 3 % | `mim_min` | 2.53 % | ff_hot and ff_cold |

The figures are from the same run as the areas above. At 20 uA both smallest mirrors fail the
1 % row.

The worst pair is close to its limit. Its remaining offset comes from source-side wiring:
shorting every S resistor of the extracted netlist takes it to 0.2 uV. The extraction joins
the two sides of the right-hand dummy into one node, which gives the A finger beside it a
second contact path that the left-hand end does not have.

`tests/crosscheck.test` checks the benches against a second calculation on the schematic
netlists at tt. The figures here are those it printed in the clean-clone CI run of e3ffcd2.
Every mirror's ratio error is below 1e-10 % there. With the A load 1 % high, `pair_nl_in` reads -604.7 uV against -dR/R x I/gm = -607.5 uV, and `pair_pl_in` reads
+1146.0 uV against +1152.6 uV, where I and gm come from a separate open-loop run. With the
first segment of `ladder_bias` at half length, the bench reads 12.9130 % and the divider of
the kit resistances (3351.6 ohm and 3 x 6177.4 ohm, each from its own run) gives 12.9130 %.
The bench reads `mim_miller` as 1192.67 fF, and the model card by hand gives
4 x 2.0 fF/um2 x (12.06 + 0.15 um)^2 = 1192.67 fF.

Every segment of a ladder is drawn and wired alike, so the wiring and head resistance cancel
in the tap ratios, and the extracted ladders read below 1e-6 %. Device mismatch is not part
of these rows.

## Sizing

`sizing/gmid.tcl` sweeps VGS at |VDS| = 0.9 V for nfet_01v8, nfet_01v8_lvt, pfet_01v8 and
pfet_01v8_lvt, at the five corners and at L of the shortest legal length, 0.5, 1 and 2 um.
Each row of `sizing/tables/DEVICE_CORNER.txt` gives |VGS|, ID/W, gm/ID, gds/ID and Cgg/W from
the BSIM instance's own operating-point values. At tt and L = 0.5 um, gm/ID = 15 sits at
3.6 uA/um for nfet_01v8_lvt and 0.23 uA/um for pfet_01v8_lvt. At ff_hot the pfet_01v8_lvt
already conducts at VGS = 0, so its tables there stop at gm/ID 16.3 (L 0.35) and 19.2 (L 0.5).

`make sizing` (`sizing/linamp.tcl`) sizes the amplifier of the architecture's section "The
linear stage" and predicts its figures by transistor-level ngspice runs of the whole
amplifier, a follower into 200 ohm to 0.9 V and 10 pF, at the five corners. It writes
`blocks/linamp/sizes.tcl`, from which the schematic and the layout will take their sizes, and
`sizing/linamp_prediction.txt`. No figure comes from a closed form. The sizing step counts each
current source's fingers from its budget current (`sizing/linamp_budget.txt`) and its mirror,
takes the reference resistor from the core's tabled VGS, and the MIM units and ladder segments
from the kit's constants. The runs are the operating point, Tian's double injection at every
level from 0.3 V to 1.5 V in 0.1 V steps, closed-loop AC at 0.3, 0.9 and 1.5 V, THD with the
common mode free and held, a 1 V step, 30 fixed-seed mismatch samples at tt and ss_cold, and
the planted faults. `doc/linamp_sizing.md` gives the steps and the trades that whole-amplifier
runs decided. The files are split by job: `linamp_size.tcl` (sizing steps), `linamp_decks.tcl`
and `decks/` (netlist and benches), `linamp_measure.tcl` (figures from the runs),
`linamp_predict.tcl` and `linamp_report.tcl`.

The prediction meets every target of the architecture's Budgets table at all five corners.
The worst corner of each, from the run of `make sizing` committed with 8491ace, which its
clean-clone CI run regenerated unchanged (87 s on 2 cores):

| figure | target | predicted, worst corner |
|---|---|---|
| supply current at 0.9 V | 1.45 mA or less | 1.357 mA, ff_hot |
| reference current over tt | 0.85 to 1.2 | 0.858 ss_hot, 1.194 ff_cold |
| least saturation margin, signal path | 50 mV or more | 57.3 mV, summing mirror, ss_cold |
| phase margin at 0.9 V | 55 deg or more | 58.2 deg, ff_cold |
| DC loop gain | 38 dB or more | 38.3 dB, ff_hot |
| least phase margin, gain margin, crossings over the levels | 50 deg, 6 dB, one | 53.5 deg and 6.50 dB at ff_cold, one |
| closed-loop bandwidth, OUT within 10 mV | 60 MHz or more | 62.2 MHz at 1.5 V, ss_hot |
| THD at 5 MHz, 1 Vpp | -43 dBc or better | -44.4 dBc, ss_hot |
| residual past ten harmonics | -50 dBc or lower | -54.2 dBc, ss_cold |
| THD cost of the common-mode swing | 2 dB or less | 1.60 dB, ss_cold |
| offset sigma, 30 samples | 2 mV or less | 1.728 mV, ss_cold |
| area estimate | 12,000 um2 or less | 6,967 um2 |

The slew rate, a stretch row, is 43.7 V/us on the rising edge at ss_hot against 100 V/us.
Halving the output pfet is predicted to fail the bandwidth row at 1.5 V at four corners and the
THD row at ss_hot, opening the top compensation array to fail phase margin at every corner, and
the shorted output to fail the supply current and THD at every corner.

`tests/sizing.test` checks the sizing steps, the run readers and each target row on its bar
and just past it, and runs the amplifier at tt for the figures that signoff will not
simulate: the top summing source's saturation margin equals a separate operating point's
(87.5 mV), the held-common-mode THD of the prediction's DFT equals ngspice's own `fourier` of
the same run (-49.32 dBc both), the slew equals the one from the step's 20 % and 80 % crossings
found in the test, and the p tail's footprint (1126 um2) is within 4 % of the same fingers
drawn by `fet_array` in four rows (1167 um2). `tests/sizing_measure.test` checks the loop, THD,
rule S2 and slew arithmetic on made-up data with known answers.

## The amplifier

`blocks/linamp/parts.tcl` turns `blocks/linamp/sizes.tcl` into one primitive cell per
function, 53 in all: the input pairs, the summing mirror and the tracking sources as
common-centroid pairs, the gm control's n-tail mirror as a mirror, every other transistor as a
`fet_array`, the compensation, damper and decoupling capacitors as MIM arrays and the reference
resistor, the gm control's divider and the damper resistor as ladders. `make parts` writes
their cell files to `build/parts/` and builds them as the library's cells are built, and every
part is a cell of `signoff/primitives.toml`. A resize touches `sizes.tcl` only. In three pairs
two terminals share a net (the mirror's two gates, a source on its body net), which `diffpair`
leaves as separate labelled pieces, so those ports are `joined` there: the amplifier's level
will join them.

`blocks/linamp/linamp.sch` places every part's symbol with its pins labelled by their nets, and
`linamp.sym` has the pins VDD, VSS, INP, INN and OUT. Both are written by
`blocks/linamp/schematic.tcl` (`make schematic`) and committed. xschem netlists the schematic to
`build/spice/linamp.spice`, which at tt draws 1.0971 mA as the sizing predicts.

The benches are drawn in xschem under `benches/linamp/` around `linamp.sym`, with the follower
and load of the specification, and `make linamp` netlists them to `build/benches/linamp/`.
Post scripts (`benches/linamp/post*.tcl`) read what each run wrote and print its figures,
mostly with the tested arithmetic of `sizing/linamp_measure.tcl`.

| bench | figures |
|---|---|
| `op` | `iq_ma` |
| `offset` | `vos_mv`, one mismatch sample a run; signoff runs 30 at every corner |
| `tian` | `pm_deg`, `ugf_mhz`, `gain_margin_db`, `dc_loop_gain_db` at 0.9 V, by Tian's double injection |
| `stability` | `level_pm_deg`, `level_gain_margin_db`, `level_crossings` over every level from 0.3 V to 1.5 V in 0.1 V steps |
| `acl` | `bw_mhz` at 0.3, 0.9 and 1.5 V under rule S2, `peaking_db` |
| `thd` | `thd_dbc` under the fundamental and residual rules, `fund_db`, `residual_dbc`, `branch_min_ratio` |
| `step` | `slew_vus` (the slower edge of 0.4 V to 1.4 V and back, 20 % to 80 %), `rise_ns` and `overshoot_pct` of a 20 mV step, `ripple_mv` of 20 mV steps held at 0.42 V and 0.62 V |
| `crosscheck` | `pm_agreement` and `bw_ratio`: the step that T / (1 + T) and the closed-loop AC imply, transformed numerically (`benches/linamp/transform.tcl`), against the 20 mV step |
| `startup` | `bias_ratio` after 1 us and 100 us supply ramps and after a release from a reference held dead at full supply |
| `icmr` | `gm_ratio`, `overlap_mv` and `branch_min_ratio` over a common-mode sweep of the follower |
| `envelope` | `track_err_pct`, the RMS of OUT less the input delayed to fit it best, over the 1.2 V swing, and `papr_db` of the drive |

Each large step of `step` runs from its own operating point, because the gm control's
reference recovers from each edge with a time constant of about 0.2 us. The `startup` bench
holds the reference dead with bench switches on the labelled nets X, NA, VBP and VBN, and
reads the reference current through a replica of its ladder driven from X, so that it will
still work on an extracted netlist. The `no_startup` fault takes the start-up branch out of
the schematic, and signoff catches it on the release case at tt, ss_hot, ss_cold and ff_cold.
At ff_hot the released reference comes up by itself, from leakage, within about 0.5 us.

`tools/envelope.tcl` writes the `envelope` bench's drive, `tests/cases/envelope/envelope.pwl`:
65 equal tones over 20 MHz of baseband with seeded phases, the first draw whose complex
baseband has a PAPR within 0.005 dB of the 6.7 dB of the 20 MHz LTE tests of *A Study on
Envelope Tracking CMOS RF Power Amplifier for Mobile Applications*, section 2.4, then the
magnitude shaped by its exponential detroughing function (section 3.4, equation 8) with alpha
0.2 and scaled to 0.3 V to 1.5 V. One period of 3.2 us is sampled at 400 MS/s. The script
refuses a file outside 6.7 +/- 0.1 dB and a PAPR that moves by more than 0.05 dB at twice the
sample rate (6.6957 dB against 6.6973 dB). The bench reads the file through ngspice's
`filesource`, because ngspice 45 refuses `PWL file=`, and runs for 6 s a corner.

`signoff/linamp.toml` includes the locked limits and adds the project's rows: the least phase
margin over the levels (50 deg or more), the least gain margin (6 dB or more), the most 0 dB
crossings (at most one), the peaking (3 dB or less), the Gm ratio (1.2 or less), the least
branch current over its value at 0.9 V (0.75 or more, the plan's 60 uA of 80 uA), the two
cross-checks (a rise-time ratio of 0.9 to 1.1, and overshoots within 3 points) and the ripple
(1 mV or less). With no layout, signoff holds every row on the schematic (items
`ROW/schematic`). The worst corner of each from `signoff run signoff/linamp.toml` in the
clean-clone CI run of commit 346b180:

| row | limit | schematic, worst corner |
|---|---|---|
| quiescent current | 1.5 mA | 1.366 mA, ff_hot |
| phase margin at 0.9 V | 50 deg | 58.31 deg, ff_cold |
| closed-loop bandwidth | 40 MHz | 62.10 MHz at 1.5 V, ss_hot |
| THD at 5 MHz, 1 Vpp | -40 dBc | -44.41 dBc, ss_hot |
| offset sigma, 30 samples | 3 mV | 1.406 mV, ss_cold |
| start-up ratio | 0.95 to 1.05 | 0.9944 ff_cold, 1.0083 ss_cold |
| least level phase margin | 50 deg | 53.56 deg, ff_cold |
| least level gain margin | 6 dB | 6.50 dB, ff_cold |
| most 0 dB crossings | 1 | 1 |
| peaking | 3 dB | 1.91 dB, ff_cold |
| Gm ratio, 0.4 V to 1.4 V | 1.2 | 1.2079 at ff_hot, missed |
| least branch ratio | 0.75 | 0.952, ff_hot |
| rise-time ratio | 0.9 to 1.1 | 0.936 ss_cold, 0.958 ff_hot |
| overshoot agreement | within 3 points | 3.31 points at ff_hot, missed |
| ripple | 1 mV | 0.0105 mV, ss_hot |
| slew rate (stretch) | 100 V/us | 43.86 V/us, ss_hot |
| tracking error (stretch) | 1 % | 0.473 %, ff_hot |

Two rows miss on the schematic and stand in `signoff/pending` with their figures. The Gm
ratio reads 1.2079 at ff_hot: the hand-over bump near 1 V is 1.21 times the p pair's Gm alone
at 0.4 V, and a narrower n pair that met the ratio lost THD and bandwidth. The overshoot that
T / (1 + T) implies at ff_hot is 15.18 %, against 11.87 % from the step, while the closed-loop
AC response from INP implies 12.42 %: the follower has a path from its input that the loop gain
does not hold.

`tests/agreement.test` runs the `op`, `tian` and `thd` benches at tt and holds the sizing's
prediction to them: supply current within 3 %, UGF within 10 %, phase margin within 5 deg and
THD within 3 dB (1.0971 against 1.097 mA, 111.41 against 111.5 MHz, 65.09 against 65.1 deg,
-48.39 against -48.3 dBc). `tests/benches.test` checks `post.tcl` on made-up runs and compares
the Tian probe at tt with the same loop broken by a 1 kH inductor and driven through 1 F:
65.09 against 65.71 deg of phase margin. `tests/step.test` checks the transform on a two-pole
response with a closed-form step, and holds the rising slew at tt (55.84 V/us) to 0.45 to 0.70
of the p tail's 229.8 uA into both compensation arrays (2.301 pF, 99.9 V/us), and below the
falling edge. `tests/icmr.test` compares the Gm ratio at tt with two separate operating
points (1.1998 against 1.1973) and `tests/startup.test` the reference current with the core's
VGS over the ladder's kit resistance (11.48638 uA both).

The `thd` and `icmr` benches read device currents and transconductances by their schematic
names, which an extracted netlist will not have. The bench decks also carry xschem's copies of
the parts' subcircuits, which ngspice reports as redefinitions of the ones signoff supplies.

## Open items

`signoff/pending` lists every part of the plan that is not built or not met yet. The
primitives and the amplifier's parts sign off, the schematic holds every row but the Gm ratio
and the overshoot agreement at ff_hot, and what remains open is the amplifier's layout, the
faults that need the layout and the views. With the part cells' own extraction in place of
their schematics, the phase margin at 0.9 V already fails the specification at ff_cold and
ff_hot, mostly through the input pairs' gate wiring, so the part cells must change before the
layout can meet it. The reasons of the amplifier's rows carry the schematic's worst figures.
The design review and its follow-up are tracked in `doc/design_review.rst`.
