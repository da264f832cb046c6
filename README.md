# vibrix

vibrix is a Python package that draws SKY130 layout primitives with gdstk, and the differential SAR front end that is built from them: the sampling switches, the charge-redistribution DAC with its switch drivers, and the reference buffer of a 10-bit converter at 20 MS/s and 1.8 V. The DAC uses bitwise charge averaging (BCA-SS) and double settling against VR_AD (DS-SS) as the reference paper describes them in Sections III.A and III.B. You describe a design in a Python spec, `make` turns it into layout and schematics, and `signoff run signoff/frontend.toml` judges the result against the specification in `signoff/frontend.limits.toml`.

This release holds two cells of the front end: the capacitor array of the CDAC, with the linearity bench that holds the extracted array to the dnl and inl rows, and the VR_P reference buffer with its own bias, with the reference bench that runs on the extracted buffer and string. It also holds the primitives that they and the switch drivers are built from: the res_high_po string with its taps, the interdigitated MOS pair and the current mirror, each with a bench of its own, and a mosaic cell that abuts every primitive with every other. The sampling switch, the drivers, the compensation bank, the decoupling and the other benches come later and stand in `signoff/pending`.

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
| `res_string_ref` | the plan's string of eight res_high_po units of 2.85 by 10.815 um from VR_P to VSS, taps five and four units up, a dummy unit at each end on VSS, in a p+ substrate ring | VR_P, VR_AD, VR_CM, VSS |
| `mos_pair_nfet` | an nfet_01v8 pair, eight fingers of 2.0/1.0 um each in the order ABBAABBAABBAABBA, a dummy finger at each end, in a p+ substrate ring | DA, DB, GA, GB, S, VSS |
| `mos_pair_pfet` | the same pair of pfet_01v8 with fingers of 4.0/2.0 um, in an n+ ring whose n-well holds the devices | DA, DB, GA, GB, S, VDD |
| `mos_mirror_nfet` | a 1:4 nfet_01v8 mirror of 2.0/2.0 um fingers, the two reference fingers at the centre (OOOORROOOO), in a p+ substrate ring | IN, OUT1, VSS |
| `mos_mirror_pfet` | a 1:2 pfet_01v8 mirror of the same fingers (OORROO) in an n+ ring | IN, OUT1, VDD |
| `abutment_mosaic` | every primitive's test cell beside every other, in both orders, along each side of its abutment box | VSS, and each place's nets with the place's prefix, such as R12_VR_AD |

## Primitives

| Function | Draws | Returns |
|---|---|---|
| `vibrix.layout.mim.mim_array(spec)` | cap_mim_m3_1 units in named groups, each point-symmetric about the array centre, with a complete ring of dummies on VSS | the drawing (cell, ports and abutment box), the centroid of every group and the placement |
| `vibrix.layout.guard.guard_ring(kind, box)` | a closed p+ ring (`"sub"`) or an n+ ring in n-well (`"nwell"`) around a box, with li1 and met1 over the whole ring | the drawing with the ring's port |
| `vibrix.layout.resistor.res_string(spec)` | res_high_po units of one model width side by side, joined head to head on met1 in a serpentine, with a dummy unit at each end and a substrate guard ring | the drawing and the tap list (node, the units on either side, its place and its port) |
| `vibrix.layout.mos.mos_pair(spec)` | two nfet_01v8 or pfet_01v8 devices with interleaved fingers on one shared diffusion in common-centroid order, a dummy finger at each end with its gate on the rail, and a guard ring of the device's kind | the drawing and the centroid of each device |
| `vibrix.layout.mos.mos_mirror(spec)` | a reference and one or more outputs at whole ratios, in drain-sharing finger pairs placed mirror-symmetric about the row's centre, with dummies and a guard ring | the drawing and the centroid of every device |

Each primitive closes its drawing with an abutment box on the kit's boundary layer. The box keeps a keep-out of each layer clear inside its edge, so two boxes that touch meet every spacing rule. The keep-out is half the layer's own spacing, raised where a rule between two layers (`kit.CROSS_SPACING`, such as n-well to n diffusion or the precision resistor to diffusion) needs more than the two halves give.

The pair's contacts alternate drain and source along the row, and each drain between two fingers joins two fingers of one device, so the order ABBA puts drains of A at both ends. The mirror's fingers come in pairs that share a drain, with sources at both ends on the rail. `vibrix.layout.mos.finger_order` refuses a finger count that cannot share diffusion this way or has no common centroid.

The mosaic cell `abutment_mosaic` places the test cells of the MIM array, both guard rings, the string, both pairs and both mirrors, and the cell `reference_buffer`, in a row and again in a column. The order is a walk that puts every ordered pair of primitives side by side once, the same primitive twice included, so each primitive meets every other on its left and right and above and below. The primitives' ground nets are one net, VSS, because they all tap the substrate. The planted fault `abutment_box_tight` halves every keep-out, and the mosaic's DRC catches it.

## The spec

`vibrix.spec` holds the front end's spec as Python data, and `vibrix.spec.default` is the plan's. You change it with a TOML file of changes, for example

```toml
[array]
pitch_um = 4.9
```

and `make SPEC=my_changes.toml`. The spec is checked before anything is drawn or written, and a bad one is refused with a message that names the field. The checks refuse a size that is negative, zero or off the 5 nm grid, a unit below the kit's capm width of 1.0 um, weights that are not a binary series plus one redundant group, a grid or pitch too small for the units, an unknown key and a wrong type. `tests/cases/spec/` holds one case of each.

The sections `[string]`, `[pair]` and `[mirror]` describe the new primitives.

| Section | Fields |
|---|---|
| `[string]` | number of units, the VR_AD and VR_CM taps (units from VSS), sheet and total resistance, unit width (a res_high_po model width) and unit length |
| `[pair]` | kit device, finger width and length, fingers per device, dummy fingers at each end |
| `[mirror]` | kit device, finger width and length, reference fingers, a list of whole output ratios, dummy fingers at each end |
| `[buffer]` | the VR_P buffer candidate of the study's deck and its fit at ss_hot, an output resistance in series with an inductance, VR_P's decoupling, the reference string's resistance as a whole multiple of the `[string]` section's, each tap's decoupling to VSS and the bridge between the taps, an optional VR_AD buffer resistance, and an optional coarse reset reference with its gap and handover time |
| `[compensation]` | whether the VR_P compensation bank is on, its slots, its drawn unit, the sink and source cells of each slot, the units of a source cell (always two) and the bank switches' width and length |

The checks also refuse a string width that is no model width or a length below 0.51 um, taps that do not give the fractions of VR_P that `[references]` asks for, a device the kit does not have, a finger below the kit's 0.42 um width or 0.15 um length, and finger counts that leave no common centroid. The default unit length of 10.815 um gives 11 kohm at tt by the kit's own model of res_high_po, head resistance included. In `[compensation]` they refuse a slot outside 1 to 10, a repeated slot, a cell count that is negative or not whole, a list of counts that does not match the slots, a source cell of other than two units, and a bank that is on with no cell.

The `[string]` section describes the primitive's test cell `res_string_ref`, the plan's 11 kohm string. The reference itself takes the string at `[buffer]` `string_scale` times that resistance, four times by default, which the compensation study chose to hold the current row. The reference block will draw that string.

## Sizing before drawing

`make` runs `vibrix.sizing.report` before it draws. It models every capacitor with its bottom-plate voltage, conserves charge on the floating top plates, and steps through the switching sequence. The build stops if the mean plus three sigma of the largest |DNL| or |INL| of the array's Monte Carlo misses its limit. The committed report `doc/sizing_report.rst` gives every figure with the command that made it.

`vibrix.sizing.reference_charge` keeps the charge that VR_P, VR_CM, VR_AD and VSS deliver in every phase of every slot of every code path. It feeds the VR_P charge through a first-order buffer, whose output resistance and decoupling are the spec's `[buffer]` fields (31.4 ohm and 150 pF by default), and multiplies the VR_P error at every slot end by the VR_P coupling there. The sizing report judges the claim that charge averaging halves the ripple by that product, BCA-SS against conventional steps of equal size.

## Reference architecture

`vibrix.sizing.reference_study` carries the charge of every event of two conversions and the reset between them through the network of all three references: the VR_P buffer as R, or R in series with L, with its decoupling, and the res_high_po string with the taps' decoupling. It gives the error that VR_P, VR_CM and VR_AD put on TP - TN at every slot end of the second conversion, over every pair of paths, in LSB. `python -m vibrix.sizing.reference_study` prints its grid against R and C with the decoupling area of each column, and `--probe-events FOLDER` writes the charge-event files that the transistor probes in `benches/studies/` read.

The study Reference architecture, under `doc/studies/`, used it with probes at tt, ss_hot and ff_cold to choose the references. No candidate holds the references' 0.15 LSB share of the settling row inside the 300 uA current row. The best combination that it found, which holds the current and area rows, is below. The figures come from the study's probe runs, which it names with their commands. The compensation study that follows chose the buffer, the decoupling and the string again with the bank in place, and the spec holds that choice.

| Part | Choice | Figure |
|---|---|---|
| VR_P buffer | flipped follower with a mirrored nfet push, 171 uA with its bias | VR_P alone 0.268, 0.287 and 0.242 LSB at tt, ss_hot and ff_cold |
| VR_P decoupling | 150 pF | |
| Taps | the plan's string, 20 pF from each tap to VSS and a 25 pF MIM bridge between VR_AD and VR_CM | 0.043 to 0.046 LSB |
| Reset | on the fine VR_P | |
| Front end | | 291 uA at ff_cold, 0.0488 mm2 |

`benches/studies/switch_level.py` checks the bookkeeping against a switch-level deck of the whole array (0.2873 against 0.2862 LSB at 40 ohm and 150 pF). `vibrix.sizing.supply` gives the front end's own supply current, the gate charge of the drivers and the bootstrapped switches and the charge that the array draws, which the sizing report prints.

## VR_P charge compensation

A bank of MIM cells on VR_P supplies or absorbs the charge that the array moves through VR_P in slots 1 to 5, so that the buffer sees only the remainder. A sink cell is one unit, discharged to VSS during sampling, that takes C VR_P when it closes. A source cell is two units, charged in parallel from VR_P during sampling and stacked in series in its slot, that gives C VR_P / 2. Every charge of the bank scales with VR_P, as the array's own does.

`vibrix.sizing.compensation` makes the selection table, the cells that close in each slot for each decision prefix, from the spec and the top-plate parasitic that the linearity bench measured on the extracted array. It then runs the reference study's bookkeeping with the remainder in place of the array's charge. `python -m vibrix.sizing.compensation` prints the table, the remainder of each slot at every corner and crossing, and the worst error of the three references at each. `--choose` prints the bank of the fewest slots for every buffer, decoupling and string of the study, and `--probe-events FOLDER` writes the event files that `benches/studies/bank_probe.py` runs with the kit's devices. The sizing report prints the table in its section VR_P charge compensation.

The study VR_P charge compensation, in `doc/studies/reference_architecture.rst`, chose the design that the spec's `[buffer]` and `[compensation]` sections hold. The figures below come from the runs that it names.

| Part | Choice | Figure |
|---|---|---|
| VR_P buffer | `fvf_mirror`, 147.1 uA with its bias at tt | |
| VR_P decoupling | 150 pF | |
| Reference string | 44 kohm, four times the plan's | 12.5 uA at tt |
| Bank | slots 1 to 5, 22 sink and 60 source cells, 142 units of 3.0 um | |
| References together, bookkeeping | | 0.067, 0.088 and 0.054 LSB at tt, ss_hot and ff_cold |
| References together, bank probe | | 0.067, 0.091 and 0.054 LSB |
| Supply current, booked from above | | 240.0 uA at ss_hot |

## The reference buffer

`reference_buffer` is the VR_P buffer that the compensation study chose, `fvf_mirror`, with its own bias. A flipped follower holds VR_P one VGS below its gate VG. Its drain drives a pfet, whose current a 1:12 nfet mirror pushes into VR_P, and an nfet mirror sinks 28 times its reference current from VR_P. A beta multiplier with a res_high_po degeneration of about 86 kohm gives about 1 uA in each branch at tt. A pfet copy of 4.5 times that current feeds the nfet mirror's reference, and a pfet mirror feeds the follower's drain with about 37 uA. A replica stack from VSS, fed with about 4 uA, sets VG through a gate filter of about 100 kohm: an nfet diode, a res_high_po level shift and an nfet diode whose source sits near VR_P, as the follower's does. A single nfet starts the beta multiplier from its zero-current state and stays off once the branches carry current. MOS capacitors hold VG and the pfet bias. Every device is an nfet_01v8, a pfet_01v8 or a res_high_po unit, and the device table `REFERENCE_BUFFER` in `vibrix/spec.py` gives every size.

`vibrix.layout.buffer.reference_buffer` draws each row, capacitor and resistor of the table as a block in its own guard ring. Every MOS row has a dummy finger at each end, and the rows of two or more devices are common-centroid. The blocks stand in two stacks beside a channel of met3 trunks, one trunk for each net on each side. The blocks of the follower's drain come first and share one side, so that this net has one short trunk, because its capacitance sets the buffer's impedance at 100 MHz. `vibrix.netlists` writes the schematic from the same table, and a second view, `reference_buffer_loop`, with the loop broken at the follower's drain. The buffer is stable only with its decoupling on VR_P, over the 100 to 500 pF for which its phase margin is given.

| Port | Layer | Meaning |
|---|---|---|
| VDD | met3 | supply, 1.62 to 1.98 V |
| VSS | met3 | ground and the substrate guard rings |
| VR_P | met3 | the reference, 0.55 V nominal |

### The reference bench

`benches/reference.sp` loads the extracted buffer with four extracted `res_string_ref` cells in series, the 44 kohm string of the spec, and `benches/reference_figures.py` reads its tables. The two ratios compare with the compensation study's buffer probe of the same candidate and string at the same corner, whose current and impedance the bank was sized with.

| Figure | Method |
|---|---|
| vr_p_v | operating point |
| supply_ua | VDD current of the buffer with its bias, string excluded |
| z_1mhz_ohm, z_100mhz_ohm | AC output impedance with no decoupling |
| overshoot_pct | overshoot of VR_P past its value 100 ns after a 10 uA load step of 0.1 ns edges, into 100 pF and into 500 pF, the larger |
| startup_ns | time for VR_P to stay within 1% of its final value after VDD ramps from 0 in 1 us, 150 pF on VR_P |
| supply_ratio, z_100mhz_ratio | supply_ua and z_100mhz_ohm over the probe's |

`benches/reference_loop.sp` breaks the loop of the schematic view at the follower's drain and gives the phase margin into 100 to 500 pF, because the extracted netlist has no port there. `benches/reference_mismatch.sp` gives VR_P and the supply current at the operating point over 40 mismatch samples at tt.

The table gives the figures of `signoff run signoff/frontend.toml -v` on this release, read from the post script's output of each corner.

| Figure | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| VR_P, V | 0.5576 | 0.5456 | 0.5663 | 0.5 to 0.6 |
| Supply, uA | 144.1 | 154.2 | 146.9 | |
| Supply over the probe's | 0.980 | 1.008 | 1.054 | 1.10 at most |
| Impedance at 1 MHz, ohm | 23.09 | 29.72 | 19.14 | |
| Impedance at 100 MHz, ohm | 32.41 | 43.87 | 24.98 | |
| Impedance at 100 MHz over the probe's | 1.307 | 1.215 | 1.240 | 1.10 at most, stretch |
| Overshoot into 100 pF, % | 21.93 | 15.28 | 23.56 | 25 at most, the larger of the two |
| Overshoot into 500 pF, % | 1.07 | 0.41 | 1.44 | |
| Start-up, ns | 3425 | 3584 | 3183 | 10000 at most |
| Phase margin, schematic, deg | 71.2 | 73.9 | 70.5 | 45 at least, stretch |

VR_P holds 0.5 to 0.6 V at these three corners, but they are not its extremes. VR_P follows the nfet threshold. It passes 0.6 V with slow devices at -40 C, most at 1.98 V, with slow devices at 27 C and 1.98 V, and with typical devices at -40 C and 1.98 V, and it falls below 0.5 V with fast devices at 125 C at every supply.

With no capacitor on VR_P the buffer oscillates, so the impedance figures with no decoupling are small-signal figures.

VR_P keeps recovering for microseconds after the overshoot's window, as VG settles through the gate filter. Against the settled VR_P the overshoot into 100 pF is above 25% at tt and ff_cold, and into 500 pF it is several times the figures above.

Over 40 mismatch samples at tt, VR_P has a sigma of 13.5 mV and reaches 0.5133 and 0.5941 V at mean minus and plus three sigma, inside the 0.5 to 0.6 V of the stretch row `reference_vr_p_mismatch`. The buffer's current spreads from 107 to 189 uA over the same samples, a sigma of 19.6 uA. These come from the same sign-off run.

The impedance row is out of reach for this buffer and is printed as a stretch row. The probe had no wiring, and the 13.8 fF of wiring on the drawn follower's drain raise the impedance at 100 MHz by about a quarter. The three attempts to win it back are recorded in Reference impedance, attempts 1 to 3, under `doc/attempts/`, and the design review gives the finding (B3). The reference architecture study compares each figure at tt with the probe and with a hand calculation, and gives the bench at the plan's crossings, run with `benches/studies/reference_crossings.py`.

## Own layout rules

Extraction cannot see a missing dummy ring or guard ring, because neither changes the circuit, and LVS drops a mirror's dummy fingers, because all their terminals sit on the rail. `make check-rules` therefore runs `vibrix.rules` on every built GDS. It checks that every MIM array has a complete ring of dummy units with both plates of each on VSS and a unit in every lattice slot inside the ring, and that every marked device group lies inside a closed guard ring of the right kind. A primitive marks a group with a rectangle and a `guard=sub` or `guard=nwell` label on layer 236/0, which no kit deck reads.

The dummy-finger rule reads every MOS row, a diffusion strip crossed by nfet or pfet gates, and checks that its outermost finger at each end is a dummy with its gate and its outer diffusion on the net of the row's guard ring. It judges rows of a single device as well as matched rows, which hold fingers of two or more devices, and it fails any row that it cannot read: one outside a marked group, one without a closed ring of its kind, or one with a floating gate.

## Results

The figures below come from `signoff run signoff/frontend.toml -v` on the default spec of this release.

| Cell | DRC | LVS | Area, um2 | Wiring, fF |
|---|---|---|---|---|
| cdac_array | clean | 676 devices, 31 ports match | 19995 | 2203 |
| mim_array_small | clean | 60 devices, 15 ports match | 2275 | 166 |
| guard_ring_sub | clean | 1 device, 3 ports match | 113 | 1.9 |
| guard_ring_nwell | clean | 1 device, 3 ports match | 135 | 13.1 |
| res_string_ref | clean | 10 devices, 4 ports match | 935 | 13.9 |
| mos_pair_nfet | clean | 18 devices, 6 ports match | 224 | 23.2 |
| mos_pair_pfet | clean | 18 devices, 6 ports match | 519 | 102.4 |
| mos_mirror_nfet | clean | 10 devices, 3 ports match | 215 | 13.2 |
| mos_mirror_pfet | clean | 6 devices, 3 ports match | 183 | 27.4 |
| reference_buffer | clean | 318 devices, 3 ports match | 13723 | 476.7 |
| abutment_mosaic | clean | 8076 devices, 749 ports match | | |

The pair's dummies share a drain contact with A, so its schematic holds them as off devices from DA to the rail. The mirrors' dummies have every terminal on the rail, so LVS drops them. The mosaic's area is the bounding box of a row and a column and means nothing, so the table leaves it out.

In the extracted `cdac_array`, each group's bottom plate has about 5% of its capacitance again to its own top plate, and at most 2.5 fF to the other side's top plate. The top plates have 49 fF (TP) and 41 fF (TN) to VSS and 75 fF between them, which is well inside the 8% of the array that the plan allows for Cp. The three faults of the own rules, `dummy_ring_deleted`, `dummy_finger_deleted` and `guard_ring_deleted`, are caught by `make check-rules` in the full sign-off run, and `msb_off_centroid` by the linearity bench (below).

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

## Benches of the primitives

signoff's LVS does not judge the string's ratios or the devices' matching, so two benches of `signoff/frontend.toml` measure them on the extracted cells. LVS does compare the merged length of the units between two ports within 1%, although `signoff help drawn` says that resistor bodies are not compared. In scratch runs of `signoff run --only lvs`, a string with its top unit drawn 1 um longer failed LVS (L = 33.445 um in the layout against 32.445 um), and one 0.1 um longer passed. Their figures are held by `[[goal]]` entries. Each goal reads an own stretch row of `signoff/frontend.toml`, which picks the worst corner or the worse tail of the samples, because signoff keeps a bench's figure only where a row names it.

### Tap ratios of the string

`benches/res_taps.sp` holds VR_P of `res_string_ref` at 0.55 V from its own source and prints the figures below. The deck has no VDD, which the rows give as their reason.

| Figure | Meaning |
|---|---|
| vr_ad_ratio, vr_cm_ratio | VR_AD / VR_P and VR_CM / VR_P |
| vr_ad_error_pct, vr_cm_error_pct | \|ratio / (5/8) - 1\| and \|ratio / (4/8) - 1\|, in % |
| resistance_ohm | VR_P to VSS |

The goals hold both errors to 0.2% and the resistance between 9180 and 13170 ohm. Those bounds are the kit's corner spread of the spec's 11 kohm. At ss_hot the kit takes the sheet resistance 45 ohm high, the heads 12.5% high and the body 11 nm wider, and 125 C adds 6.0% through the body's temperature coefficients, which gives +19.7%. At ff_cold the same terms give -16.5%.

| Corner | Resistance, ohm | Hand calculation, ohm | VR_AD / VR_P | VR_CM / VR_P |
|---|---|---|---|---|
| tt | 11000.5 | 11000.48 | 0.625 | 0.5 |
| ss_hot | 13165.9 | 13165.94 | 0.625 | 0.5 |
| ff_cold | 9187.03 | 9187.03 | 0.625 | 0.5 |

The simulated figures come from `signoff run signoff/frontend.toml -v` on this release, and the hand calculation from `vibrix.layout.resistor.spec_figures`, which applies the kit's model of res_high_po (head and body terms, corner shifts and temperature coefficients) to the drawn lengths. `tests/test_resistor.py` compares it with an ngspice run of the schematic, and draws a string with one unit 1 um longer, extracts it with `signoff extract` and checks that the ratios move to 0.628843 and 0.505124 as the calculation says.

Without mismatch the ratios are exact, so the 0.2% goals say only that the units are drawn equal. Over 40 mismatch samples at tt the ratios spread further, and the stretch rows `string_vr_ad_mismatch` and `string_vr_cm_mismatch` print them as misses of the same 0.2%.

| Figure | Mean - 3 sigma | Mean + 3 sigma | 0.2% band |
|---|---|---|---|
| VR_AD / VR_P | 0.62260 | 0.62733 | 0.62375 to 0.62625 |
| VR_CM / VR_P | 0.49756 | 0.50263 | 0.499 to 0.501 |

These come from `signoff sim signoff/frontend.toml res_taps --corner tt --samples 40`. The design review weighs them (finding P2).

### Mismatch of the pair and the mirror

`benches/mismatch.sp` instantiates all four MOS test cells at tt with 40 fixed-seed mismatch samples. Each pair carries 10 uA a side from a 20 uA tail, with its drains held at half the supply. The nfet pair's gates sit at 1.1 V and the pfet pair's at VR_CM. A DC sweep of GA against GB finds the difference at which the drain currents are equal. Each mirror takes 25 uA at IN, which gives the follower's 100 uA through the 1:4 nfet mirror, and a copy of the IN voltage holds OUT1.

| Figure | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Hand sigma | Goal |
|---|---|---|---|---|---|---|
| pair_offset_mv, mV | -0.07 | 1.19 | -3.64 | 3.50 | 1.40 | -5 to 5 |
| pfet_pair_offset_mv, mV | -0.22 | 1.13 | -3.61 | 3.18 | 1.04 | -5 to 5 |
| mirror_error_pct, % | -0.10 | 0.99 | -3.06 | 2.87 | 0.87 | -5 to 5 |
| pfet_mirror_error_pct, % | -0.13 | 0.87 | -2.75 | 2.49 | 0.78 | -5 to 5 |

The tails come from `signoff run signoff/frontend.toml -v` on this release. The hand sigma comes from `python -m vibrix.pelgrom`, which reads the kit's threshold mismatch of each device and its size factor from the model files (3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8, divided by the root of each finger's area), and the mirror's gm / Id from a tt operating point. The kit varies only the threshold, so the pair's offset does not depend on its bias. `tests/test_pelgrom.py` runs the deck at 40 seeds and holds each sigma within 0.7 to 1.5 times the hand figure.

The goals come from the plan's reference buffer. The gain stage's offset moves VR_P, which sits 50 mV below the 0.6 V that a plain nfet switch passes, and 5 mV keeps a tenth of that margin. The mirror feeds the follower's 100 uA, and 5% of it is well inside the current row's margin over the plan's estimate of 235 uA.

`doc/ci_time.rst` lists the time of each step of `.ci/run`, and `doc/design_review.rst` keeps the design review.

## Layout of the repository

| Path | Contents |
|---|---|
| vibrix/ | the package's ground: kit layers, placement geometry with the finger-order rule, and the spec; and what judges and measures built cells: schematics, the own rules, the linearity bench and the Pelgrom hand calculation |
| vibrix/layout/ | drawing helpers, the primitives, the abutment mosaic and the cells |
| vibrix/sizing/ | the sizing code of the DAC (`dac`), reference charge, the reference study, supply current, the compensation bank's bookkeeping and the generated sizing report (`report`) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests; tests/cases/ holds inputs written here and tests/faults/ the planted faults |
| benches/ | ngspice decks: the primitives' benches, and studies and scratch benches outside sign-off |
| doc/ | the sizing report, the design review, CI times, studies, and the records of attempts at rows out of reach |
