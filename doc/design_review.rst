Design review
=============

This page keeps the review of the front-end plan as a table. Each row gives the case that failed, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet names the bench or cell that will cover it, and that part stands in ``signoff/pending``.

Findings of the first review
----------------------------

The first twelve rows restate the findings of the design review of the front-end plan, in its order.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Holding switches weaker than the averaging switch let the kicks of later steps leave 6 to 17 LSB at the slot ends.
     - serious
     - Every holding switch has at most the on-resistance of its group's averaging switch at ss_hot and every crossing, and the averaging and tie switches stay closed until reset.
     - The settling bench at three corners and the sizing code's switch table, neither built yet (``frontend:spec:settling``).
   * - 2
     - Charge averaging returns charge into VR_P, which a source follower cannot sink.
     - serious
     - A flipped voltage follower with decoupling sized from the charge of every step of every code path.
     - The settling and ripple benches, not built yet. The sizing code computes the VR_P coupling of every slot end of every code path (``test_vr_p_coupling_after_msb_by_hand``, ``test_worst_vr_p_coupling_when_decisions_agree``).
   * - 3
     - The top-plate parasitic left the full scale uncovered, and the LSB was not the real step.
     - serious
     - B3r takes a VR_CM-based step worth 16 Cu, Cp stays below 8%, and the LSB is the real step at the comparator. The sizing report gives 639 LSB of steps, a margin of 4.2% of VR_P / 2 at Cp = 8%, and coverage up to Cp = 12.5%.
     - ``test_range_by_hand``, ``test_parasitic_just_past_largest_is_not_covered``; the linearity bench, which prints the range and the missing codes of a ramp past plus and minus VR_P / 2 (``test_clipping_array_misses_codes``, ``test_ramp_short_of_full_scale_misses_its_end_codes``).
   * - 4
     - VR_P near 1 V has no headroom and no switch drive at ss, 1.62 V, -40 C.
     - serious
     - VR_P is 0.55 V and every bottom-plate switch is an nfet.
     - The sizing code's switch table and the crossing runs, neither done yet (``vibrix:crossing:*``).
   * - 5
     - CI could not finish in 60 minutes as planned.
     - serious
     - Every cell is extracted with "c", the SFDR run keeps the drivers static, and the CI table holds measured times.
     - The CI time table and the 50 ns scratch transient of the extracted array (CI times page).
   * - 6
     - The reset criterion asked for VR_P within 0.4 mV at the sampling edge, which no decoupling met.
     - moderate
     - Only the code-dependent part of VR_P at the sampling edge is held, to 0.2 mV.
     - The settling bench over two conversions, not built yet.
   * - 7
     - A bootstrap capacitor cut to a quarter may leave SFDR above 66 dB.
     - moderate
     - The quarter case is simulated on the first schematic of the switch. A miss stays listed with its figure, and the switch is not weakened.
     - The sfdr bench under the fault, not built yet (``vibrix:fault:bootstrap_cap_quarter``).
   * - 8
     - Capacitances parsed from netlist text are equal in every sample, and ``m=`` gives copies one mismatch draw.
     - moderate
     - The schematic repeats one instance per drawn unit, Magic extracts one per drawn unit, and every group's bottom-plate net is labelled in the top cell.
     - ``test_one_instance_per_drawn_unit_on_the_full_array``; LVS of ``cdac_array`` (676 devices); the linearity bench, which measures every group in ngspice at 40 samples of each corner.
   * - 9
     - The ripple comparison used a conventional step twice the size of the BCA step.
     - moderate
     - The comparison uses conventional steps of equal size. The VR_P coupling alone is then the same in both schemes, a ratio of 1.00, so the claim is judged by the VR_P error times the coupling (row 17).
     - ``test_ripple_ratio_by_hand``; the ripple bench, not built yet (``vibrix:stretch:ripple_ratio``).
   * - 10
     - An off-centroid MSB unit shows in DNL only through its shrink.
     - moderate
     - The fault shrinks the moved unit to half its area, and the centroid test catches the move.
     - ``test_every_centroid_is_the_array_centre``, ``test_one_moved_unit_fails_the_check``; the fault ``msb_off_centroid``, which ``signoff run`` catches by ``spec:dnl``.
   * - 11
     - Rule capm.11 leaves no room for met3 wiring between units.
     - minor
     - Bottom plates are wired on met2 and met1 under the rows, and met3 leaves each unit only as its own via2 tab.
     - ``signoff run`` drc on ``cdac_array`` and ``mim_array_small``.
   * - 12
     - Bottom-plate wiring couples to both top plates, which a bench that measures only its own top plate misses.
     - moderate
     - The tracks run under the bottom plates of their own row, shielded by met3. The extraction of ``cdac_array`` gives 5% of each group to its own top plate and 2.5 fF or less from any group to the other side's top plate.
     - The linearity bench, which measures each group to TP and to TN and solves both top plates together.

Cases of the second review
--------------------------

A second review of the plan and the specification found four more cases by reading. The shortest run that shows each was made, and each one held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 13
     - In a DS step the averaging switch of that bit is still closed, so VR_AD drives both plates of the pair against the VR_CM tie. The DS steps come out at 1.33, 0.67 and 0.33 LSB instead of 4, 2 and 1, which gives 4.7 LSB of DNL.
     - serious
     - A DS step first opens the bit's averaging switch and the chosen group's VR_CM tie, then closes its VR_AD switch, and the opposite group stays on VR_CM. The sizing code uses this sequence, which gives 4, 2 and 1 LSB. The drivers and their schedule must follow it.
     - ``test_ds_step_with_averaging_closed_by_hand``, ``test_corrected_ds_steps_by_hand``, ``test_ds_step_deck_agrees`` (a resistive ngspice deck); later the settling and carry benches.
   * - 14
     - The output as the signed sum of the ten steps takes only odd values, so every code is 2 LSB wide.
     - serious
     - The output is the signed sum less 1 where the eleventh comparison finds TP < TN, and DNL counts every integer code, a missing code as -1. The sizing Monte Carlo uses this definition.
     - ``test_ideal_ramp_gives_every_code_once``, ``test_missing_code_counts_minus_one``; the linearity bench, which uses the same definition (``test_ideal_array_has_no_dnl_or_inl``); the model must follow it (``vibrix:view:veriloga``).
   * - 15
     - The VR_P coupling reaches 0.515 when all decisions agree near full scale, so the plan's 0.5 mV VR_P error at a slot end gives 0.57 LSB against the 0.25 LSB limit, and the planned settling paths never reach that state.
     - serious
     - The buffer must hold VR_P within 0.218 mV at every slot end, together with the other settling errors. The settling bench gets near-full-scale paths of both signs.
     - ``test_worst_vr_p_coupling_when_decisions_agree``; the settling bench, not built yet (``frontend:spec:settling``).
   * - 16
     - 190 pF of MOS decoupling does not fit 0.018 mm2. At the real gate bias the worst corner needs 0.039 mm2 of nfet gate or 0.028 mm2 of pfet gate in accumulation, which takes the front end over 0.05 mm2.
     - serious
     - Use pfets in accumulation with both MIM layers stacked above them, which needs 0.0171 mm2 of gate area at the worst corner and leaves 5% for overhead in the decoupling budget. Redo the area budget before the floorplan.
     - The decoupling density study (``benches/studies/decap_study.py``); the area row once the front end is assembled.

Cases of the review of the array
--------------------------------

The review of the first capacitor array found two more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 17
     - The sizing report judged the claim that charge averaging halves the ripple by the VR_P coupling alone, which is 1.00 at equal steps. The ripple that reaches the output is the VR_P error times the coupling, and the error comes from the charge that each step moves through VR_P.
     - moderate
     - The sizing code keeps the charge of VR_P, VR_CM, VR_AD and VSS in every slot of every path, and judges the claim by the VR_P error times the coupling at every slot end, through the first-order buffer of the spec. At the plan's 40 ohm and 150 pF BCA-SS left 0.406 times the worst of conventional steps of equal size, and at the spec's buffer, 31.4 ohm in series with 28.3 nH since the compensation study was run again in the kit's mode of ngspice (row B1), it leaves 0.427, so the claim holds. Row R2 gives how it depends on the buffer. The coupling ratio (1.00) and the ratio against the doubled step of the reference paper (0.097 at the spec's buffer) stand beside it in the sizing report.
     - ``test_msb_charge_at_no_parasitic_by_hand`` (3.61 Cu VR_P returned against 6.99 drawn), ``test_default_design_halves_the_ripple``; later the ripple bench (``vibrix:stretch:ripple_ratio``).
   * - 18
     - A deleted inner dummy in a corner slot of the 24 by 24 grid left the ring complete, LVS unchanged and the own rules passing, while two signal units lost a neighbour.
     - moderate
     - The dummy ring rule also requires a unit in every lattice slot inside the ring, and names each empty slot.
     - The rule cases ``inner_dummy_deleted`` and ``signal_missing_by_ring``, and ``test_built_array_fails_without_its_corner_dummy`` on the drawn ``cdac_array``.

Findings of the review of the reference
---------------------------------------

The review of the reference found three more cases before any reference cell was drawn. The reference architecture study covers all three.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 19
     - With the plan's 40 ohm and 150 pF, VR_P alone leaves 0.29 LSB at a slot end over every pair of paths with the previous reset, against the references' 0.15 LSB share of the settling row, and a plain follower needs about 400 uA for 12 ohm at 125 C.
     - serious
     - None that holds the share inside the current row. The best buffer found, a flipped follower whose drain drives a mirrored nfet push, takes 171 uA with its bias and leaves 0.29 LSB at ss_hot with 150 pF (0.24 LSB with 200 pF, over the area row). Its output behaves as 24.2 ohm in series with 19.6 nH at ss_hot, and the share needs about 5 nH, which took more than three times the current in the recorded attempts. The reference architecture study kept this design. The review of the compensation (findings 22 to 24) then added a bank that compensates the VR_P charge of the first steps, and the compensation study chose the buffer again with it.
     - The reference architecture study: the grid of ``vibrix.sizing.reference_study``, ``test_grid_point_against_the_switch_level_deck``, ``test_buffer_inductance_by_hand``, and the buffer probe at three corners; the compensation study for rows 22 to 24. The settling bench stays open (``frontend:spec:settling``).
   * - 20
     - The reset droop was bounded at the sampling edge, where it cancels, and the reset's 0.70 pC left a probe follower 1 mV low at slot 2 (0.70 LSB).
     - serious
     - The figure is the slot-end error of every reference in the second of two conversions, the reset included. A push from VDD sources the reset, so the chosen buffer changes by 0.03 LSB or less with it. A coarse reset reference works only with a replica bias (4.1 to 5.4 mV from VR_P over corners, against -31 to +47 mV with an ideal gate) and is not needed with the push.
     - ``test_reset_droop_by_hand``, ``test_coarse_reset_leaves_the_handover``; the coarse reset probe and the buffer probe at three corners; later the settling bench over two conversions.
   * - 21
     - The bare VR_AD and VR_CM taps, with time constants of 12 and 95 ns and 20 pF each, leave 0.094 LSB at slot 10 (0.101 at ss_hot) with no budget.
     - moderate
     - Both MIM layers above the taps' pfets form a 25 pF bridge between VR_AD and VR_CM, whose difference the DS steps read. The taps then leave 0.043 to 0.046 LSB at no extra current and no extra area. Tap followers of 11 to 21 uA made it worse (0.116 LSB) and sub-strings cost 42 to 119 uA.
     - ``test_tap_time_constants_by_hand``, ``test_bridge_between_the_taps_by_hand``; the tap probe at three corners.

Findings of the reference architecture study
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A buffer taken as its low-frequency resistance alone understates its error by about half. The flipped follower's output rises above a few MHz as an inductance C_x / (gm1 gm_push), and with its 17.1 ohm alone the bookkeeping gave 0.19 LSB where the transistor probe gave 0.33 LSB.
     - serious
     - The bookkeeping takes R in series with L, fitted to the buffer's impedance at 1 and 100 MHz, and then lies within about 5% of the transistor probe. The spec's ``[buffer]`` holds both.
     - ``test_buffer_inductance_by_hand``; the buffer probe's fit against the bookkeeping in the reference architecture study; the reference bench, whose impedance at 1 and 100 MHz on the drawn cell row B3 compares with the fit.
   * - R2
     - The claim that charge averaging halves the ripple depends on the buffer's speed. Against conventional steps of equal size it gives 0.406 at the plan's 40 ohm and 150 pF, 0.444 at the first chosen buffer's 24.2 ohm, 0.431 at 28.3 ohm with 23.7 nH, 0.427 at the spec's 31.4 ohm with 28.3 nH, and 0.534 at 17.1 ohm, where the claim fails.
     - moderate
     - None yet, because the ripple row is a stretch row. The sizing report judges the claim at the spec's buffer.
     - ``test_default_design_halves_the_ripple``; later the ripple bench at three corners (``vibrix:stretch:ripple_ratio``).
   * - R3
     - The array's own 5.0 pF of VR_P-side plates adds to the decoupling during sampling, which the bookkeeping leaves out. The switch-level deck kept 0.172 mV of reset droop at the sampling edge where the bookkeeping kept 0.159 mV.
     - minor
     - None. It moves the slot-end figures by less than 4%.
     - ``test_grid_point_against_the_switch_level_deck``.
   * - R4
     - The harness of the probes took a transient that ngspice aborted with "Timestep too small" as valid, because ngspice keeps the points before the abort and exits 0.
     - moderate
     - The harness raises on an aborted analysis.
     - ``tests/test_charge_probe.py`` with the case ``timestep_abort.sp``.

Findings of the review of the compensation
------------------------------------------

The review of the VR_P charge compensation found three cases before the bank was designed. The compensation study, a section of the reference architecture study, covers them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 22
     - Compensation units charged from VDD do not track VR_P. On the path ``++++++++++`` at VR_P 0.6 V and 1.62 V they left 33 fC of the B3r step's 130.9 fC at slot 2, 0.093 LSB behind the ss_hot fit, and 0.112 LSB at 1.98 V with VR_P at 0.5 V.
     - serious
     - Every charge of the bank scales with VR_P: a sink cell takes C VR_P and a source cell gives C VR_P / 2, and the selection table comes from the extracted array's top-plate parasitic. The bookkeeping runs at the corners and the crossings, with 1.98 V at VR_P 0.5 V and 1.62 V at VR_P 0.6 V, where the chosen design leaves 0.0538 and 0.0924 LSB with the buffer fits of the kit's mode of ngspice (row B1).
     - ``test_slot_one_by_hand``, ``test_slot_two_by_hand_at_a_higher_vr_p``, ``test_mim_corner_scales_the_charges_but_not_the_lsb``; ``python -m vibrix.sizing.compensation --conditions`` at the eight conditions other than ``ss_cold``, where the buffer has no fit (row C2); the bank probe's cell-charge runs, and its event runs in the kit's mode on ``build/studies/bank_events_kit`` at ``ff_cold_vr_p_low`` and ``ss_hot_vr_p_high`` (0.0535 and 0.0967 LSB).
   * - 23
     - The current budget counted the compensation bank as a saving, and took every C V f at 1.8 V.
     - moderate
     - The bank's sink charge, source recharge and switch gate charge are booked on top of the array's drawn charge, and every gate charge at the corner's own supply. The bank costs 16 to 19 uA, and with the plan's 11 kohm string the chosen buffer booked 310.0 uA at ff_cold. The reference string at four times its resistance brought it to 265.1 uA, and the buffer's fits in the kit's mode of ngspice (row B1) to 240.0 uA at ss_hot, the largest of the three corners. ``fvf_ab`` books 229 to 260 uA but misses the target (row C1).
     - ``test_bank_current_by_hand``; the sizing report's section VR_P charge compensation; later the current bench (``frontend:spec:supply_current``).
   * - 24
     - The bank had no room for its dummy ring in the area budget.
     - minor (stretch row)
     - The bank is booked with its dummy ring, a guard ring and its switches: 142 units, 0.0064 mm2. The review's 31 units counted a source cell's charge per unit as a sink's, but a source gives a quarter of it per unit of MIM, and slot 2 alone takes 76 units. The VR_P decoupling stays at 150 pF (row C1), so the front end comes to 0.0552 mm2 against the 0.05 mm2 stretch row.
     - ``test_bank_area_by_hand``; the sizing report's area table; later the drawn bank and the area row (``vibrix:cell:compensation_bank``, ``vibrix:stretch:area``).

Findings of the compensation study
----------------------------------

These rows come from designing the bank, from its transistor probe and from choosing the buffer again. Row C4 is a change of the architecture and gets a row of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - ``fvf_ab`` with 150 pF and the string at twice its resistance holds the target as fitted (0.081 LSB, probe 0.088 LSB) at the least current, 229 uA. With 20% less R it reaches 0.256 LSB and with 25% more L 0.185 LSB, and with the plan's string or the four-times string it misses as fitted (0.108 and 0.141 LSB). Its figure rests on where its ringing falls against the slot ends.
     - serious
     - A design must also hold 0.10 LSB with its fitted R or L 20% lower or 25% higher. Of the designs that do, ``fvf_mirror`` with 150 pF and the string at four times its resistance takes the least current (0.094 LSB at worst with the fit changed, 0.098 LSB with the fits in the kit's mode of ngspice).
     - ``test_fit_margin_takes_the_worst_change``, ``test_pick_takes_least_current_then_least_area``; ``python -m vibrix.sizing.compensation --choose``.
   * - C2
     - Both buffers starve at ss, 1.62 V and -40 C. The follower's drain sits only 52 to 84 mV above VR_P, ``fvf_mirror`` with the plan's string finds no working operating point, and with the 44 kohm string the bank probe gives 1.70 LSB. A first probe run with the plan's string and the bank left open gave 1.14 LSB.
     - serious
     - None in this study, which draws no buffer. The buffer cell with its replica must give the follower headroom at slow and cold, for example by a lower VR_P there, which the plan's 0.5 V allows. The crossing stays listed.
     - The failure entry of ``benches/studies/buffer_fits.toml``; the bank probe at ``ss_cold``; the reference bench of the drawn cell at the crossings (``benches/studies/reference_crossings.py``), where the loop still has no gain (row B6), and the pending row ``vibrix:crossing:slow_cold``.
   * - C3
     - The first model of a sink cell took C VR_P less half a switch's gate charge, as the turn-on of its VR_P switch alone would give. The cell-charge run found the sink taking 0.17 fC more than C VR_P at tt, because its VSS switch dumps channel charge on the unit as it opens and VR_P refills it.
     - minor
     - Both cells take half a switch's gate charge from VR_P. The model lies within 2% of the devices at tt and ss_hot and within 6% at the fast corners.
     - ``test_cell_charges_by_hand``; ``bank_probe.py --cell-charge`` at nine conditions.
   * - C4
     - The plan's source cell lets its upper unit's top rise to 2 VR_P and then joins it to VR_P, so two of its switches work on VR_P and a node reaches 1.2 V.
     - change of the architecture
     - The upper unit's top is wired to VR_P, and the stacking switch joins the two units in the slot. The charge is the same, no node rises above VR_P, and only one switch of the cell works on VR_P.
     - ``bank_probe.py --cell-charge`` (10.866 fC of recharge at tt against 10.915 fC of C VR_P); the bank probe's voltage check.
   * - C5
     - At 1.98 V no device may see more than 1.98 V between two terminals. An unselected source cell's upper unit couples VR_P's fall at the reset, about 43 mV/ns, into its bottom node, which S2 holds 1 to 2 mV below VSS while S2's gate sits at VDD. The bank probe reads up to 1.9820 V between that switch's gate and drain, for about 0.2 ns.
     - minor
     - None yet, and the miss stays listed. The dip is the switch's resistance times the unit's coupled current, so a wider switch only shrinks it, and every switch whose grounded side a falling node couples below VSS shows the same, the DAC's VSS switches included. The probe reads only the largest voltage over the run, not the settled level of each phase.
     - ``bank_probe.py --voltage-check`` at ``ff_cold``, ``ff_passives_high`` and ``ff_cold_vr_p_low`` on the chosen design's eight event files (24 runs, all above 1.98 V by 0.8 to 2.0 mV).
   * - C6
     - The reference study's bookkeeping took every charge at the typical MIM unit. The kit's unit is 18% larger at the high capacitor corner and 16% smaller at the low one, and at a fixed decoupling the error grows with it.
     - moderate
     - The compensation bookkeeping scales the array's and the bank's charges by the kit's unit at each condition, which the gate-charge deck measures, and keeps the LSB. The decoupling is taken at its least, 150 pF.
     - ``test_mim_corner_scales_the_charges_but_not_the_lsb``; the bank probe, whose array charges follow the same unit.

Finding of the linearity bench
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - The bottom-plate tracks and buses add a nearly fixed capacitance to their own top plate for every group, so the small groups carry more per Cu than the MSB (41.84 fF for B0 against 41.70 fF per Cu for B6 at tt). Codes -384, -1, 0 and 128 come out about 0.2 LSB narrow before any mismatch, and the mean plus three sigma of DNL reaches 0.40 LSB at ff_cold against the 0.5 LSB row.
     - moderate
     - None yet, because the row holds at every corner. Shielded routing of the bottom-plate tracks, or track lengths in proportion to each group's weight, would take most of the 0.1 LSB margin back.
     - The linearity bench at three corners (``spec:dnl``).

Findings of the primitives
--------------------------

These rows come from drawing the string, the pair, the mirror and the abutment mosaic, and from their benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - The abutment box kept half of each layer's own spacing, and only for the layers of the spacing table, which held no diffusion, poly or resistor layers. A rule between two layers, such as n-well to n diffusion or the precision resistor to diffusion, was kept only by chance.
     - moderate
     - Every drawn layer counts, and each keeps a keep-out that is half its own spacing, raised where a rule to another layer needs more than the two halves give.
     - ``test_every_cross_rule_is_kept_by_the_two_margins``, ``test_every_shape_keeps_its_keep_out_inside_the_box``; DRC of ``abutment_mosaic``, which catches the planted fault ``abutment_box_tight``.
   * - P2
     - A row of cuts whose side held an odd number of 5 nm steps was centred half a step off the grid, and the snap then drew one cut 0.175 um wide. The string's first guard ring failed licon and contact size rules in KLayout for this.
     - moderate
     - The cut row splits its slack on the grid, so every cut keeps its size and the low side keeps its enclosure.
     - ``test_cuts_stay_on_the_grid_and_keep_their_size``; DRC of ``res_string_ref``.
   * - P3
     - The first sizes of the pair and mirror missed the bounds of their goals on the extracted cells at 40 samples: the nfet pair (four fingers of 2.0/0.5 um) reached -11.0 mV, the pfet pair 12.4 mV, and the 1:4 and 1:2 mirrors (2.0/1.0 um) -5.35% and 5.46%. Four reference fingers at the same length left the nfet mirror's sigma at 1.98%, because the wider device ran at a higher gm / Id.
     - moderate
     - The pair has eight fingers a device of 2.0/1.0 um (nfet) and 4.0/2.0 um (pfet), and the mirrors have 2.0/2.0 um fingers, which lowers gm / Id as well as the threshold spread. Mean plus and minus three sigma now lie within -3.7 and 3.5 mV, and -3.1% and 2.9%.
     - The mismatch bench and its four goals in the full sign-off run; ``tests/test_pelgrom.py`` against the hand calculation.
   * - P4
     - Over 40 mismatch samples at tt the string's taps spread beyond the 0.2% of the corner goals: VR_AD / VR_P from 0.6226 to 0.6273 and VR_CM / VR_P from 0.4976 to 0.5026 at mean plus and minus three sigma.
     - minor
     - None. The DS steps depend on VR_AD - VR_CM against VR_P / 8, whose three sigma spread over the same samples is 1.5%, or 0.06 LSB on the 4 LSB step. In 30-sample scratch runs of the bench, a wider unit of 5.73 um halved the spread at 2.6 times the area and still missed 0.2% on VR_CM.
     - The stretch rows ``string_vr_ad_mismatch`` and ``string_vr_cm_mismatch`` of ``signoff sim signoff/frontend.toml res_taps --corner tt --samples 40``, which print the miss.

Findings of the reference buffer cell
-------------------------------------

These rows come from the reference buffer cell, whose benches compare it with the buffer probe of the compensation study.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - The study's buffer, charge and bank probes ran ngspice in its default mode, where a device of several fingers reads other model parameters than the same fingers drawn one by one. One nfet of 28 fingers of 2/0.5 um carried 7.87 uA there against 17.10 uA in 28 single fingers, so the probes ran every buffer at another operating point. The chosen ``fvf_mirror`` with the string at four times its resistance drew 170.0, 165.8 and 171.2 uA at tt, ss_hot and ff_cold instead of 147.1, 153.0 and 139.3 uA, and its fit at ss_hot was 28.3 ohm in series with 23.7 nH instead of 31.4 ohm with 28.3 nH.
     - moderate
     - The probes run in the kit's mode, ``ngbehavior=hsa``, as the kit's start-up file and signoff do. The buffer fits, the spec's ``[buffer]``, the sizing report and the section VR_P charge compensation of the reference architecture study were made again. The choice stays ``fvf_mirror`` with 150 pF and the string at four times its resistance, now at 240.0 uA at ss_hot instead of 265.1 uA at ff_cold. Its worst error by bookkeeping rises from 0.0853 to 0.0880 LSB at ss_hot, and from 0.094 to 0.0975 LSB with the fit changed. In the bank probe it rises from 0.0921 to 0.0967 LSB at ``ss_hot_vr_p_high``.
     - ``test_fingered_device_matches_single_fingers`` with the case ``fingered_sink.sp``; ``buffer_probe.py --fits`` (the command in the header of ``benches/studies/buffer_fits.toml``), ``python -m vibrix.sizing.compensation --choose`` and the bank probe on ``build/studies/bank_events_kit``, all in the kit's mode.
   * - B2
     - LVS drops a mirror's dummy fingers, whose terminals all sit on the rail, and no rule of the library read them, so a row with a deleted dummy finger passed every check.
     - moderate
     - The own rules read every MOS row and fail one whose outermost finger at either end is not a dummy with its gate and outer diffusion on the net of the row's guard ring, and one they cannot read. The planted fault ``dummy_finger_deleted`` deletes one dummy of the reference buffer's follower row.
     - The rule cases of ``tests/test_rules.py`` (a dummy deleted at each end, a floating gate, a row outside a marked group); the fault in the full sign-off run, which ``make check-rules`` catches with ``dummy fingers FAIL``.
   * - B3
     - The buffer probe carried no wiring, and the drawn buffer's bare impedance at 100 MHz came out 1.40 times the probe's at tt, with 25.6% overshoot into 100 pF. The follower's drain held 17.4 fF of wiring, and every femtofarad there adds about 0.6 ohm at 100 MHz. At ss_hot the extracted cell's impedance at 1 and 100 MHz fits 29.6 ohm in series with 51 nH, against the 31.4 ohm and 28.3 nH in the spec's ``[buffer]``, beyond the 25% on L that row C1 allows.
     - serious
     - The placement keeps the blocks of the loop net on one side with a short trunk, which cut the drain's wiring to 13.8 fF and brought the overshoot, read 100 ns after the step, to 15.3 to 23.6%. The impedance stays 1.22 to 1.31 times the probe's, out of reach after three recorded attempts (Reference impedance, attempts 1 to 3), so the row ``reference_impedance`` is printed as a stretch row. The settling bench on the extracted block must carry the buffer as drawn.
     - The reference bench at three corners in the full sign-off run; ``benches/studies/buffer_variants.py``; later the settling bench (``frontend:spec:settling``).
   * - B4
     - The phase margin comes from the schematic with the loop broken at the follower's drain, because the extracted netlist has no port there. It gives 70.5 deg or more, while the extracted cell's 21.9% overshoot into 100 pF at tt belongs to about 46 deg in a second-order loop.
     - moderate
     - The overshoot row on the extracted cell holds the loop's stability, and the phase margin is printed beside it as a stretch row.
     - The rows ``reference_overshoot`` and ``reference_phase_margin`` in the full sign-off run.
   * - B5
     - Over 40 mismatch samples at tt, the first replica stack, 1 uA through a replica of 0.25 um2 of gate, spread VR_P with a sigma of 17.7 mV and took it to 0.607 V at mean plus three sigma. The buffer's current spread with a sigma of 23 uA, from 99 to 196 uA. The bias runs on fingers of 0.5 um width, and the beta multiplier's diode and its degenerated device sit in separate rows.
     - moderate
     - The replica stack has four times the devices and the current, with a quarter of the level shift, and a gate filter of about 100 kohm between the replica and VG. The filter slows VG's recovery past the bench's 100 ns window, and against the settled VR_P the overshoot into 100 pF stays above 25% at tt and ff_cold. VR_P's sigma is now 13.5 mV, 0.513 to 0.594 V at three sigma. The current's sigma of 19.6 uA, 107 to 189 uA over the samples, stays, and the front end's current row must hold it.
     - The stretch row ``reference_vr_p_mismatch`` in the full sign-off run; the section The reference buffer cell of the reference architecture study; later the current bench (``frontend:spec:supply_current``).
   * - B6
     - At the plan's crossings the drawn buffer fails rows that hold at the corners. At ss, 1.62 V and -40 C the loop has no gain (466 ohm at 1 MHz) and VR_P reaches 0.6031 V. At ff, 1.62 V and 125 C VR_P falls to 0.469 V. These are not its extremes. VR_P follows the nfet threshold. It passes 0.6 V with slow devices at -40 C, most at 1.98 V, with slow devices at 27 C and 1.98 V, and with typical devices at -40 C and 1.98 V, and it falls below 0.5 V with fast devices at 125 C at every supply. The beta multiplier's current makes the buffer draw 106.1 to 213.7 uA over the crossings.
     - serious
     - None yet. Replicas that held VR_P inside 0.5 to 0.6 V at every crossing where the loop works did so only at about 0.59 V at tt, where the mismatch carries it past 0.6 V, so the cell keeps VR_P centred at the corners. The slow and cold crossing needs headroom for the follower, as row C2 says.
     - ``python benches/studies/reference_crossings.py`` at the six crossings, recorded in the reference architecture study; the pending rows ``vibrix:crossing:slow_cold``, ``vibrix:crossing:fast_hot_low_supply`` and ``vibrix:crossing:passives_skewed``.
   * - B7
     - With no capacitor on VR_P the extracted buffer oscillates at tt.
     - minor
     - None, because the block carries its decoupling. The user guide says so.
     - No bench runs it bare. The loop bench covers 100 to 500 pF.
