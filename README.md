# vibrix

vibrix is a Python package that draws SKY130 layout primitives with gdstk, and the differential SAR front end that is built from them: the sampling switches, the charge-redistribution DAC with its switch drivers, and the reference buffer of a 10-bit converter at 20 MS/s and 1.8 V. The DAC uses bitwise charge averaging (BCA-SS) and double settling against VR_AD (DS-SS) as the reference paper describes them in Sections III.A and III.B. You describe a design in a Python spec, `make` turns it into layout and schematics, and `signoff run signoff/frontend.toml` judges the result against the specification in `signoff/frontend.limits.toml`.

This release holds the first central cell, the capacitor array of the CDAC, with the primitives it is built from, and the linearity bench that holds the extracted array to the dnl and inl rows. The sampling switch, the drivers, the reference buffer and the other benches come later and stand in `signoff/pending`.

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

`vibrix.reference_charge` keeps the charge that VR_P, VR_CM, VR_AD and VSS deliver in every phase of every slot of every code path. It feeds the VR_P charge through a first-order buffer, whose output resistance and decoupling are the spec's `[buffer]` fields (40 ohm and 150 pF by default), and multiplies the VR_P error at every slot end by the VR_P coupling there. The sizing report judges the claim that charge averaging halves the ripple by that product, BCA-SS against conventional steps of equal size.

## Own layout rules

Extraction cannot see a missing dummy ring or guard ring, because neither changes the circuit. `make check-rules` therefore runs `vibrix.rules` on every built GDS. It checks that every MIM array has a complete ring of dummy units with both plates of each on VSS and a unit in every lattice slot inside the ring, and that every marked device group lies inside a closed guard ring of the right kind. A primitive marks a group with a rectangle and a `guard=sub` or `guard=nwell` label on layer 236/0, which no kit deck reads.

## Results

The figures below come from `signoff run signoff/frontend.toml --only drc,lvs,pex -v` on the default spec.

| Cell | DRC | LVS | Area, um2 | Wiring, fF |
|---|---|---|---|---|
| cdac_array | clean | 676 devices, 31 ports match | 19995 | 2203 |
| mim_array_small | clean | 60 devices, 15 ports match | 2275 | 166 |
| guard_ring_sub | clean | 1 device, 3 ports match | 113 | 1.9 |
| guard_ring_nwell | clean | 1 device, 3 ports match | 135 | 13.1 |

In the extracted `cdac_array`, each group's bottom plate has about 5% of its capacitance again to its own top plate, and at most 2.5 fF to the other side's top plate. The top plates have 49 fF (TP) and 41 fF (TN) to VSS and 75 fF between them, which is well inside the 8% of the array that the plan allows for Cp. Both faults of the own rules, `dummy_ring_deleted` and `guard_ring_deleted`, are caught by `make check-rules` in the full sign-off run, and `msb_off_centroid` by the linearity bench (below).

## Linearity of the extracted array

The `linearity` bench of `signoff/frontend.toml` runs `vibrix.linearity_bench` once for each corner and mismatch sample, on the netlist that signoff extracts from `cdac_array`. Each run drives TP, then TN, with a 1 MHz AC source in ngspice, holds every other port at 0 V, and reads the current of each port. The currents give the capacitance of every group's bottom net to TP and to TN, and of TP and TN to VSS and to each other. The sample's mismatch acts in that simulation, so the bench never reads a capacitor from the netlist text. The run folder keeps the deck, its log and the table `capacitance.csv`.

`vibrix.linearity` feeds those capacitances to the SAR loop of the sizing code. It solves TP and TN together with their coupling, and takes the code as the signed sum of the steps less 1 where the eleventh comparison finds TP < TN. A ramp from -1.02 to +1.02 times VR_P / 2 gives the width of every integer code. The LSB is the mean width of the codes that lie wholly inside the ramp, and DNL and INL are taken against it, INL from end point to end point.

| Figure | Meaning |
|---|---|
| dnl_lsb | largest \|DNL\| of any code, a missing code counting -1 |
| inl_lsb | largest \|INL\| of any code |
| lsb_v | the LSB, V |
| range_lsb | the input, in LSB, beyond which the lowest or the highest code holds |
| full_scale_lsb | VR_P / 2 in LSB |
| missing_codes | codes of the input range from -VR_P / 2 to +VR_P / 2 that no input gives |
| top_parasitic_pct | the larger top plate's capacitance to everything but its own groups, in % of those groups |
| dnl_code, inl_code | the code of the largest \|DNL\| and \|INL\| |

You run one sample by hand with `.venv/bin/python -m vibrix.linearity_bench --header H --netlist N --dir D`, and a corner with `signoff sim signoff/frontend.toml linearity --corner tt`.

The table gives the 40 samples of each corner of `signoff run signoff/frontend.toml -v` on this release. Every sample has every code, and its range of 639.0 LSB covers the full scale.

| Corner | DNL, mean | DNL, sigma | DNL, mean + 3 sigma | INL, mean | INL, sigma | INL, mean + 3 sigma | LSB, mV | Full scale, LSB | Cp, % |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.270 | 0.029 | 0.358 | 0.394 | 0.045 | 0.529 | 0.4671 | 588.7 | 2.28 |
| ss_hot | 0.236 | 0.029 | 0.322 | 0.332 | 0.044 | 0.465 | 0.4695 | 585.7 | 1.94 |
| ff_cold | 0.313 | 0.030 | 0.402 | 0.462 | 0.046 | 0.601 | 0.4641 | 592.6 | 2.70 |

About 0.2 LSB of DNL is there before any mismatch. The bottom-plate tracks and buses add a nearly fixed capacitance of each group to its own top plate, so the small groups carry more per Cu than the MSB, and codes -384, -1, 0 and 128 come out narrow. The design review lists this as finding L1.

The worst code of the first tt sample was also worked by hand from its capacitance table, which `tests/fixtures/linearity/` keeps. Code -384 lies between the third comparison and the last, so its width is the B5 step less the B4, B2, B1 and B0 steps and the three DS steps that follow. Each step is the plate's swing times its gain from the closed-form inverse of the two top-plate nodes. The hand calculation gives a DNL of -0.2383 LSB, and the bench printed 0.238325. `test_worst_code_of_a_measured_sample_by_hand` repeats it.

### The msb_off_centroid fault

`tests/faults/msb_off_centroid.patch` swaps one PL_B6 unit with the first inner dummy slot, off its point-symmetric place, and draws it at half its area. The kit's model then gives that unit 52% of its capacitance. In the full sign-off run, `spec:dnl` fails under it at 1.026 LSB (mean plus three sigma at ss_hot), so the fault is caught. Code 0 goes missing in most samples and keeps a sliver of width in the rest. A missing code prints exactly 1, so if every sample of a corner lost it, signoff would refuse the row as not measured instead of failing it. On the same patch, `pytest tests/test_placement.py` fails `test_every_centroid_is_the_array_centre` for the full array and `test_pairs_stay_on_one_side`, which catch the move.

`doc/ci_time.rst` lists the time of each step of `.ci/run`, and `doc/design_review.rst` keeps the design review.

## Layout of the repository

| Path | Contents |
|---|---|
| vibrix/ | the package: spec, kit layers, drawing helpers, placement, primitives, cells, schematics, sizing, reference charge, rules and the linearity bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests; tests/cases/ holds inputs written here and tests/faults/ the planted faults |
| benches/ | ngspice decks: studies and scratch benches outside sign-off |
| doc/ | the sizing report, the design review, CI times and studies |
