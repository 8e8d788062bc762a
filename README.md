# Tarsel

Tarsel is a library of Magic Tcl procs that draw parameterised analog primitives for the
SKY130 1.8 V devices. One call of a primitive paints the layout into the Magic cell being
edited and returns a description of it, with the pin positions that the next level routes to.
Given a `views` folder, the same call also writes that cell's xschem symbol and schematic. The
library is being proved on `linamp`, the class-AB linear stage of an envelope-tracking supply
modulator on a 1.8 V supply. The amplifier is not built yet.

## What it needs

| tool | the library targets | found on this machine |
|---|---|---|
| Magic | 8.3 | 8.3.629 |
| xschem | 3.4 | 3.4.7 |
| netgen | | 1.5.321 |
| KLayout | | 0.30.8 |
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

`.ci/run` installs what the job uses, runs both, and prints the open items.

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

Every value is checked before anything is drawn. A value outside its range, an unknown
device or parameter, and any kit other than sky130A (the test uses the made-up `nokit`) stop
the call with a message that names the parameter and its legal range. Design-rule values are
kept once, in `lib/rules.tcl`, with their names from the SkyWater SKY130 design rules.

In a `fet_array` the fingers share source and drain diffusion. Rows alternate in direction
so that two rows share one gate bar and two rows share one body tap. Sources run down on met1
to the `S` bus, drains run up to the `D` bus, gates join on li to the `G` pad and taps join on
li to the `B` pad. A `guard_ring` is a contacted tap loop with li and met1 on every side. A
side that abuts a neighbour's ring can be left out, so that the two rings share one tap strip.
Only rings of one type can share a strip, so the cell build refuses a ring whose left-out side
lies on a ring of the other type, or on no ring at all.
Given `around`, a ring keeps 0.27 um (difftap.3) from the drawn geometry inside, and a p ring
around parts in an nwell (`inside_well n`) keeps 0.31 um, so that its tap stays 0.13 um
(difftap.11) from their well. In a cell file, `around previous` sets both from the part
drawn just before.

## Cells

Every cell passes drc, lvs and pex in `signoff run signoff/primitives.toml` (run on commit
702dde2, 2026-12-19, verdict OPEN on the four characterisation rows only). The area is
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
| `ring_p_min` | smallest p ring (0.17 um wide) around `nfet_min`'s array | 6.452 |
| `ring_n_pfet` | n ring around `pfet_nf4`'s array, in one well | 17.509 |
| `ring_p_pair` | two `nfet_min` arrays in p rings that share one edge | 11.832 |

signoff's LVS refuses a schematic without a device, so every ring cell surrounds an array.
The bare smallest ring (inner box 0.55 um square) is drawn and DRC-checked in Magic by
`tests/ring.test` only.

## Open items

`signoff/pending` lists every part of the plan that is not built or not met yet. The
characterisation rows of `signoff/primitives.toml` stay open until the mirror, pair, ladder
and MIM primitives and their benches exist. The design review and its follow-up are tracked
in `doc/design_review.rst`.
