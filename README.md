# vibrix

vibrix is a Python package that draws SKY130 layout primitives with gdstk, and the differential SAR front end that is built from them: the sampling switches, the charge-redistribution DAC with its switch drivers, and the reference buffer of a 10-bit converter at 20 MS/s and 1.8 V. The DAC uses bitwise charge averaging (BCA-SS) and double settling against VR_AD (DS-SS) as the reference paper describes them in Sections III.A and III.B. You describe a design in a Python spec, `make` turns it into layout and schematics, and `signoff run signoff/frontend.toml` judges the result against the specification in `signoff/frontend.limits.toml`.

This release holds the first central cell, the capacitor array of the CDAC, with the primitives it is built from. The sampling switch, the drivers, the reference buffer and the benches come later and stand in `signoff/pending`.

## Getting started

On a fresh machine you need two commands, run from the project's root.

| Command | What it does |
|---|---|
| `make` | installs the package and its Python imports into `.venv`, sizes the array, and builds every layout and schematic of the default spec under `build/` |
| `make check` | runs the unit tests, the library's own layout rules (`make check-rules`) and then `signoff run signoff/frontend.toml` |

The sign-off tool that the project needs is `signoff`, which is installed on the machine (`signoff help` describes it). It runs DRC in KLayout and Magic, LVS in Magic and netgen, and extraction, and it judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. While parts are missing, the run ends `SIGNOFF OPEN` and prints the open items of `signoff/pending`.

The machine must also have magic, netgen, klayout, ngspice and the SKY130 kit under `$PDK_ROOT/sky130A`. `.ci/run` checks for each of them, installs what the project needs, and runs `make check` on a clean clone.

## The capacitor array

`cdac_array` holds all four segments PL, PR, NL and NR of the DAC at the plan's weights. Each group of each segment is a set of cap_mim_m3_1 units of 3.0 um, two drawn units to a logical unit Cu, placed point-symmetric about the centre of a 24 by 24 grid at a pitch of 4.85 um. The 568 drawn units leave 8 inner dummies, and a ring of dummy units makes the array 26 by 26 units. A substrate guard ring encloses it.

| Group | B6 | B5 | B4 | B3r | B2 | B1 | B0 |
|---|---|---|---|---|---|---|---|
| Cu per segment | 32 | 16 | 8 | 8 | 4 | 2 | 1 |
| Drawn units per segment | 64 | 32 | 16 | 16 | 8 | 4 | 2 |

The rows of the grid carry either TP or TN units, and a row and its point-symmetric partner carry the same side, so the P and N segments are interleaved row by row. The smallest groups sit in the centre rows and the MSB in the outer rows.

Bottom plates are on met3. Each unit contacts its bottom plate through a met3 tab below the capm, with a via2 down to a met2 stub that lands on a met1 track under its row. The tracks run out to vertical met2 buses beside the dummy ring, TP-side groups on the left and TN-side groups on the right. Top plates are contacted through via3 and joined on met4 strips along each row, which meet a met4 spine at the left (TP) or the right (TN). No via4 lands on a top-plate net. Each dummy ties its top plate down to its own bottom-plate tab through a via3 beside the capm, and its tab lands on the ground track of its row, which runs out to the guard ring.

### Ports

Every port is labelled in the top cell.

| Port | Layer | Meaning |
|---|---|---|
| TP, TN | met4 | top plates of the P and N sides |
| VSS | met1 | ground: guard ring, dummies and their tracks |
| PL_B6 to NR_B0 | met2 | bottom plate of one group of one segment (28 nets) |

### Test cells

| Cell | Contents | Ports |
|---|---|---|
| `mim_array_small` | a 4 by 8 array of three groups per segment (B1, B0 and a redundant B0r) with its own dummy ring and substrate guard ring | TP, TN, VSS and 12 group nets |
| `guard_ring_sub` | a p+ substrate ring around one MIM unit | A, B, VSS |
| `guard_ring_nwell` | an n+ ring in n-well around one MIM unit | A, B, VDD |

## Primitives

| Function | Draws | Returns |
|---|---|---|
| `vibrix.mim.mim_array(spec)` | cap_mim_m3_1 units in named groups, each point-symmetric about the array centre, with a complete ring of dummies on VSS | the drawing (cell, ports and abutment box), the centroid of every group and the placement |
| `vibrix.guard.guard_ring(kind, box)` | a closed p+ ring (`"sub"`) or an n+ ring in n-well (`"nwell"`) around a box, with li1 and met1 over the whole ring | the drawing with the ring's port |

Each primitive closes its drawing with an abutment box on the kit's boundary layer. The box keeps half of each layer's spacing clear inside its edge, so two boxes that touch meet every spacing rule.

## The spec

`vibrix.spec` holds the front end's spec as Python data, and `vibrix.spec.default` is the plan's. You change it with a TOML file of changes, for example

```toml
[array]
pitch_um = 4.9
```

and `make SPEC=my_changes.toml`. The spec is checked before anything is drawn or written, and a bad one is refused with a message that names the field. The checks refuse a size that is negative, zero or off the 5 nm grid, a unit below the kit's capm width of 1.0 um, weights that are not a binary series plus one redundant group, a grid or pitch too small for the units, an unknown key and a wrong type. `tests/cases/spec/` holds one case of each.

## Sizing before drawing

`make` runs `vibrix.sizing_report` before it draws. It models every capacitor with its bottom-plate voltage, conserves charge on the floating top plates, and steps through the switching sequence. The build stops if the mean plus three sigma of the largest |DNL| or |INL| of the array's Monte Carlo misses its limit. The committed report `doc/sizing_report.rst` gives every figure with the command that made it.

## Own layout rules

Extraction cannot see a missing dummy ring or guard ring, because neither changes the circuit. `make check-rules` therefore runs `vibrix.rules` on every built GDS. It checks that every MIM array has a complete ring of dummy units with both plates of each on VSS, and that every marked device group lies inside a closed guard ring of the right kind. A primitive marks a group with a rectangle and a `guard=sub` or `guard=nwell` label on layer 236/0, which no kit deck reads.

## Results

The figures below come from `signoff run signoff/frontend.toml --only drc,lvs,pex -v` on the default spec.

| Cell | DRC | LVS | Area, um2 | Wiring, fF |
|---|---|---|---|---|
| cdac_array | clean | 676 devices, 31 ports match | 19995 | 2203 |
| mim_array_small | clean | 60 devices, 15 ports match | 2275 | 166 |
| guard_ring_sub | clean | 1 device, 3 ports match | 113 | 1.9 |
| guard_ring_nwell | clean | 1 device, 3 ports match | 135 | 13.1 |

In the extracted `cdac_array`, each group's bottom plate has about 5% of its capacitance again to its own top plate, and at most 2.5 fF to the other side's top plate. The top plates have 49 fF (TP) and 41 fF (TN) to VSS and 75 fF between them, which is well inside the 8% of the array that the plan allows for Cp. Both faults of the own rules, `dummy_ring_deleted` and `guard_ring_deleted`, are caught by `make check-rules` in the full sign-off run.

`doc/ci_time.rst` lists the time of each step of `.ci/run`, and `doc/design_review.rst` keeps the design review.

## Layout of the repository

| Path | Contents |
|---|---|
| vibrix/ | the package: spec, kit layers, drawing helpers, placement, primitives, cells, schematics, sizing and rules |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests; tests/cases/ holds inputs written here and tests/faults/ the planted faults |
| benches/ | ngspice decks: studies and scratch benches outside sign-off |
| doc/ | the sizing report, the design review, CI times and studies |
