.. ------------------------------------------------------------------------------
.. design_review.rst   findings against the plan and their cover
.. ------------------------------------------------------------------------------

=========================
seven_carry design review
=========================

1 Findings of the first review
==============================

The plan was reviewed before any design work, and every finding changed it. The table below gives each finding with its case, its severity, the fix now in the design, and the test or run that covers it. Where the part is not built yet, the row of ``signoff/pending`` that holds it is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Row
     - Case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A sum node of XNOR(PN, CI) already equals S, so the output inverter gave S = 1 at A = B = CI = 0.
     - serious
     - The sum node is SN = XNOR(P, CI) = !S and the output inverter gives S (``cells/FA_HYB_1/FA_HYB_1.cdl``).
     - Signoff ``logic`` of the extracted FA_HYB_1 passes at tt, ss and ff, and ``tests/test_verilog.py`` checks its Verilog against equation (1) over every input vector in Icarus Verilog.
   * - R2
     - Without the cross-coupled PMOS, P and PN of XOR2_DCVSL_1 sat 32% to 41% below VDD while the buffered X and XN stayed within 1% of the rails, so a swing row on X and XN alone passed the fault.
     - serious
     - The swing row also judges P and PN at 5% of a rail, and both nets are labelled in the top cell.
     - The ``swing`` bench (``benches/swing.sp``) judges X, XN, P and PN of XOR2_DCVSL_1 at tt, ss and ff and with 30 mismatch samples at tt. The ``[[fault]]`` entries ``xor2_no_keeper_p`` and ``xor2_no_keeper_pn`` (``tests/faults/xor2_no_keeper.patch``) are caught: in ``signoff run signoff/seven_carry.toml`` P sat 29.2% to 32.7% and PN 3.9% to 15.8% below VDD over the three corners. PN alone at tt (3.9%) would pass its 5% row, so the fault is caught at ss and ff.
   * - R3
     - The routed block of the central wave could not use every row cell.
     - serious
     - The adders block grows by wave and holds XOR2_DCVSL_1, INV_1 and TIEHILO in the central wave.
     - ``blocks/adders`` (RCA4 of FA_HYB_1, four XOR2_DCVSL_1 propagates, nine INV_1 port drivers, TIEHILO, with TAP, FILL1 and FILL2 from the flow) is the block of ``[routed]``, and signoff ``routed`` passes on it in ``signoff run signoff/seven_carry.toml``. ANTENNA_1 joins it when it is drawn (``unbuilt:ANTENNA_1``).
   * - R4
     - The flow buffers ports and resizes or swaps cells, which breaks LVS against the structural netlist.
     - serious
     - Every instance is dont_touch, ports are not buffered and the repair passes are skipped.
     - ``tests/test_placed.py`` holds the instances and connections of every routed block under ``build/block`` (rca4 and adders) equal to its structural Verilog. ``signoff run signoff/rca4.toml`` passes drc, lvs and pex on the routed RCA4 against a schematic that ``seven_carry/schematic.py`` writes from ``blocks/rca4/rca4.v`` and the cells' CDL.
   * - R5
     - ``tapcell -distance`` at the in-row pitch left row starts more than ``LU_b`` from a substrate tie.
     - serious
     - TAP is tap and endcap, and ``seven_carry/template.py`` derives the distance from ``LU_b``, the tie width and one site.
     - ``tests/test_template.py`` repeats tapcell's placement for both orientations and the row ends. ``tests/test_placed.py`` checks that every row of each routed block starts and ends with TAP and that no two taps of a row lie more than twice the distance apart. Signoff ``routed`` drc of ``blocks/adders`` and signoff ``drc`` of ``blocks/rca4`` pass with no LU item.
   * - R6
     - NWell and pSD ending on the side edges broke ``NW_c`` and ``pSD_c`` for a PMOS at a row end or beside TAP.
     - serious
     - NWell reaches 0.205 um and pSD 0.075 um past the side edges, and TAP carries pSD strips at its sides with an inset lower pSD.
     - Signoff ``drc`` of every cell between taps and ``abutment`` in every pair and flip, passed in CI.
   * - R7
     - With the NMOS band at 0.95 um a gate contact closed both gap tracks.
     - serious
     - The NMOS band ends at 0.91 um, gate contacts sit at 1.05 to 1.21 um, and y = 1.47 is the through track.
     - ``tests/test_template.py`` recomputes the gap from the rules with a case 5 nm past each limit. Signoff ``drc`` of FA_HYB_1 passes, but the cell could not be wired in Metal1 and poly alone (Section 2).
   * - R8
     - A 7 by 7 library at three corners costs about 2 CPU hours of transients.
     - serious
     - The budget is counted in transients, steps follow each grid point and side states are pruned.
     - ``make lib`` prints the transient count and CPU time of every cell and corner and keeps them in ``build/characterise/budget.csv``. ``.ci/run`` prints its wall and CPU time.
   * - R9
     - The kit's spiceinit follows ``$PDK``, which names another kit on this machine, and ngspice ran two threads.
     - serious
     - ``seven_carry/spiceinit.py`` writes paths from ``PDK_ROOT`` and ``set num_threads=1``.
     - ``tests/test_spiceinit.py`` checks the model paths and runs a deck with ``PDK`` set to a wrong value.
   * - R10
     - At low VDD the slowest DCVSL edge never crossed inside a window scaled from 1.2 V.
     - serious
     - The sweep doubles its window a bounded number of times and lists a point that never settles as a miss.
     - ``seven_carry/sweep.py`` doubles the window at most 8 times and returns a miss with its reason and no figure. ``tests/test_sweep.py`` covers a waveform that never crosses, a crossing just past the window, the bounded doubling ending in a miss, and two delays either side of a window step giving the same PDP within 5%. The bench ``rca4_sweep`` of ``signoff/rca4.toml`` runs the search on the extracted RCA4 at 1.2, 0.8 and 0.4 V at tt, where 0.4 V took five windows (40 ns to 635 ns) in ``signoff run signoff/rca4.toml``. The full sweep is ``unbuilt:study_sweep``.
   * - R11
     - The contacted gate pitch of 0.51 um puts INV_1 on three sites.
     - minor
     - The template records each cell's site count.
     - ``tests/test_template.py`` and signoff's ``INV_1.area_um2`` of 4.2336 um2.
   * - R12
     - A routed row without fill breaks ``NW_b`` and the pSD spacing in gaps of two sites or more.
     - serious
     - FILL1 and FILL2 come with the central cells.
     - Signoff ``drc`` and ``abutment`` of FILL1 and FILL2 pass in CI, and signoff ``routed`` drc of ``blocks/adders``, filled with FILL1 and FILL2, passes.

2 Changes found in real runs
============================

The cases below were found while the cells were drawn and signed off, and each changed the design away from the plan.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Item
     - Case
     - Change and run
   * - TAP side strips
     - The plan gives TAP pSD strips along its side edges in the upper half, so that a neighbour's PMOS keeps ``pSD_c``. Every row cell already carries its own pSD 0.075 um past its side edges (R6), which with the 0.105 um Activ margin meets ``pSD_c`` of 0.18 um, so the strips add nothing.
     - TAP is drawn without the strips. Signoff ``drc`` of every cell between taps and ``abutment`` with TAP in every pair and flip pass (``signoff run signoff/seven_carry.toml``, run by ``.ci/run``).
   * - Tap distance
     - ``template.tap_distance`` gives up one site for the snapping of tap positions, but tapcell's pitch is a whole number of tap widths, so that site is never lost. At 19.68 um the worst point of a row is 19.385 um from a tie, and at one site more (20.16 um) it is 19.865 um, still inside ``LU_b``.
     - The distance is kept at 19.68 um, which is conservative. ``tests/test_template.py`` checks the largest distance that the rule allows and one site past it, from the placements recorded by ``tests/cases/tap/tapcell_probe.tcl`` on OpenROAD 26Q2.

   * - Gate contacts of XOR2_DCVSL_1
     - The template puts gate contacts low in the gap. In the DCVSL network of XOR2_DCVSL_1 every gate has a drain wire rising on both sides 0.255 um away, and the B inverter and the crossing of P and PN need crossings that the gap row cannot hold. A grid search outside the repository found no placement with every contact in the gap row under 14 sites.
     - Three of the eight gate contacts sit in the gap row. The five others sit higher in the gap or in the free PMOS band over the NMOS-only network, and the cell takes 17 sites (23.99 um2 in ``signoff run signoff/seven_carry.toml``). Signoff ``drc``, ``lvs`` and ``abutment`` pass.
   * - Wiring of FA_HYB_1
     - The plan wires FA_HYB_1 in Metal1 with gate contacts low in the gap. Placements from 22 to 41 sites were tried with the grid router of ``seven_carry/route.py``, and with Metal1 and poly alone the best runs kept about 30 conflicts in the sum multiplexer and the DCVSL stage.
     - The cell takes 38 sites (53.626 um2 in ``signoff run signoff/seven_carry.toml``) and uses seven Metal2 jumpers on CIN, CN, P, PN and SN, each under a Metal2 OBS that ``seven_carry/lef.py`` now writes. Their pin access is the next row.
   * - Pin access of FA_HYB_1
     - Placed in a routed block, the CI pin of FA_HYB_1 had no access point in detailed routing (DRT-0073). The only Metal2 track crossing inside the pin, at (1.68, 1.47), lay 0.115 um from a Metal2 jumper of the cell, under ``M2_b`` (0.21 um), so no Via1 could land there.
     - The cell's router keeps Metal2 nodes out of a zone of 0.50 by 0.72 um on each side of every pin's crossing, room for a via landing grown to the Metal2 minimum area and ``M2_b`` to a jumper. ``tests/test_pin_access.py`` checks every signal pin of every committed LEF for such a crossing, and fails on the LEF before the change. ``make block`` routed ``blocks/rca4`` and ``blocks/adders`` with no DRT violation, and signoff ``routed`` passes on the adders block.
   * - MNB of FA_HYB_1
     - The sizing of ``doc/sizing.rst`` widens MNB to 0.64 um so that the DCVSL fight keeps a headroom of 2 at every corner. With that width the router of FA_HYB_1 ended 150 passes with conflicts at its default seed (2), and MNB first stayed at 0.42 um (headroom 1.64 at ss and ff). A driver outside the repository ran the cell script once with each of the seeds 3, 4, 5 and 7. Seeds 3 and 7 gave a legal wiring, in 140 s and 88 s of CPU (``/usr/bin/time``). Seed 3 left one contact under a Via1 with a Metal1 island of 0.088 um2, under ``M1_d`` (0.09 um2), which signoff ``drc`` reported at (9.52, 0.59).
     - FA_HYB_1 has MNB at 0.64 um in schematic and layout, is routed with seed 7, and fills a Metal1 piece under ``M1_d`` out to its bounding box where that keeps ``M1_b``, and stops otherwise. ``python -m seven_carry.sizing`` gives the headroom of Section 7 of ``doc/sizing.rst`` (2.30, 2.14 and 2.12 at tt, ss and ff), and signoff ``drc``, ``lvs``, ``routed`` and the swing rows pass in ``signoff run signoff/seven_carry.toml``.
   * - Keeper fault at tt
     - Without the cross-coupled load, PN of the extracted XOR2_DCVSL_1 reaches within 3.9% of VDD at tt, inside its 5% row, because the NMOS that passes the high level drives it close to the rail at that corner.
     - The fault is held to both the P and the PN row at every corner, so it is caught at ss and ff on PN and at all three corners on P.
   * - Side states kept
     - The plan prunes side states to keep the characterisation inside its budget. Without pruning, ``seven_carry.characterise --cells XOR2_DCVSL_1 FA_HYB_1 --jobs 3`` on the netlists of ``tests/cases/characterise``, which are made from the schematics, took 3011 transients and 194.5 CPU s at tt, ss and ff (XOR2_DCVSL_1 on 7 by 7 points, FA_HYB_1 on 5 by 5), and ``make lib JOBS=3`` took 294 transients and 2.6 CPU s for INV_1, TIEHILO, TAP, FILL1 and FILL2.
     - Every side state is simulated at every point, so each ``when`` group of internal power has its own table. Pruning is left to the core wave, whose CSKIP4_1 has 384 input edges a grid point.
   * - Taps of neighbouring rows
     - tapcell gives the bottom and top rows half the pitch of the inner rows (19.2 um against 39.36 um). In the earlier test block ``test_row`` the bottom row's tap at 38.4 um from the row start met the tap of the next row at 39.36 um corner to corner, which left a pSD neck of 0.15 um under ``pSD_a`` (0.31 um). Signoff ``routed`` reported it at (57.12, 20.58). A trial core of 120 um showed the same case between an inner tap 0.96 um before the row end and the endcaps of the rows above and below. Signoff ``abutment`` does not place two TAPs diagonally, so it passed.
     - ``platform/tapcell.tcl`` moves a tap of the bottom or top row that lies one or two sites from an inner tap of the next row onto that tap's x, where the two abut as the endcaps of every row do, and moves any other such tap left, which keeps its row's pitch, until it is aligned with or clear of every tap of the next rows. ``make block`` and ``signoff run signoff/seven_carry.toml --only routed`` then pass, and so did trial cores of 57.6 by 58.8 um and 120 by 58.8 um.
   * - Repair without a buffer
     - The floorplan's timing repair, the resize step's design repair and clock tree synthesis stop with RSZ-0022 and RSZ-0110 when the library holds no buffer that they may use, and OpenROAD-flow-scripts has no switch that skips the first two.
     - ``platform/fixed_netlist.tcl`` replaces the two repair helpers and ``clock_tree_synthesis`` with no-ops, through the hooks before the floorplan, the resize step and CTS. The other repairs are switched off by the flow's ``SKIP_*`` settings.
   * - Supply pins of frozen instances
     - ``global_connect`` skips dont_touch instances (ODB-0383), so the supply pins of a netlist frozen before the floorplan stayed open.
     - ``platform/dont_touch.tcl`` joins the supply pins before it marks the instances dont_touch.
   * - Room for the straps
     - The kit's TopMetal1 and TopMetal2 straps (2.2 um wide at a pitch of 75.6 um, offset 13.6 um) need a core of at least 53.6 um in each direction. A core of 48 um stopped with PDN-0185.
     - ``blocks/rca4`` and ``blocks/adders`` have a core of 57.6 by 55.86 um (19 rows of 120 sites), as had the earlier platform test block ``test_row``, which the adders block replaced. A smaller block needs a platform setting for the strap pitch.
   * - Carry arcs of the adders
     - The A and B to CO arcs of FA_HYB_1 carried no ``when``, so each table held the slower of two side states, which differ by almost a stage. At 50 ps and 12 fF in the tt Liberty, A to CO rises in 146 ps with B = 1 and CI = 0 and in 251 ps with B = 0 and CI = 1, and falls in 291 and 178 ps. With the side inputs set by case analysis, OpenSTA still took the slower table, and through a ripple from A0 it was 14% to 16% slower than ngspice on CO and 48% on S1.
     - Every arc with more than one side state now has one timing group a state, each with its ``when``, as the sum arcs already had, and an arc of one side state keeps a single group without ``when``. The plan kept the slowest state where states differ little, and no such arc is left in the library. ``tests/test_characterise.py::test_carry_delay_of_each_side_state`` holds both states of A to CO, rise and fall, to a second ngspice deck on the extracted cell within 3% (the built tt Liberty agreed within 0.1%). A script outside the repository ran OpenSTA (OpenROAD 26Q2) on ``build/block/rca4/6_final.odb`` with the block's ``6_final.spef`` from OpenRCX, and ngspice on the netlist of ``signoff extract signoff/rca4.toml rca4``, with 50 ps input ramps and 5 fF on every output. With case analysis on the side inputs OpenSTA came within 0.96 to 1.05 of ngspice on every output from A0, in both side states, and within 0.95 to 1.03 from CI. Without case analysis OpenSTA takes the slowest group, and its figures are those of the single table (up to 1.48 on S1).
   * - Parallel make of the flow
     - ``make -j8 all block`` stopped at once in both flows, because OpenROAD-flow-scripts found no rule for ``2_1_floorplan.sdc`` under the parent's parallel make.
     - The block rule calls the flow's make with ``-j1`` and the blocks are routed one at a time (``.NOTPARALLEL: block``), each with ``JOBS`` threads. ``make check`` builds with ``make -jJOBS all block``.
   * - Plate without a slit
     - The pending row ``kit:slit_plate`` held that a Metal1 plate wider than 35 um with no slit would pass, because Slt.i of the kit's density deck marked only a plate with a slit. A test layout with a 60 by 60 um Metal1 plate without a slit and one with a slit was run through the kit's ``run_drc.py`` with its default rule set. Slt.c.M1 of ``sg13g2_maximal.drc`` flagged the plate without a slit and Slt.i_M1 the other, and a ``--density_only`` run flagged only the plate with a slit.
     - The row is removed, because signoff ``routed`` runs ``sg13g2_maximal.drc`` on the adders block and reported Slt.c.M1 to Slt.c.TM2 with no error in ``signoff run signoff/seven_carry.toml`` (``build/signoff/seven_carry/routed/extra.log``). ``make density`` runs ``density.drc`` alone, so its Slt.i rows do not cover such a plate.
   * - Selects of the DCVSL networks
     - In XOR2_DCVSL_1 as drawn first, A and BN gate P and A and B gate PN, so at A = 0, B = 1 and at A = B = 0 one DCVSL node has no conducting NMOS and rises through its keeper alone. On the comparison bench that gave 2.03 times the worst delay of sg13g2_xor2_1 with sg13g2_xnor2_1 at 1.2 V and 52 times at 0.6 V.
     - ``python -m seven_carry.sizing --study`` (Section 8 of ``doc/sizing.rst``) found that an A inverter, with A and AN selecting both nodes, turns on one NMOS on each node in every state and brings the schematic to 1.06, 0.94 and 1.33 times the pair's worst delay, mean energy and worst delay at 0.6 V, with the keeper headroom unchanged. The new schematic is not drawn yet, because the grid router of ``seven_carry/islands.py`` (then ``seven_carry/cellgen.py``) found no legal wiring for it, so the cell and its ``compare:`` rows in ``signoff/pending`` stay as they are.

   * - Shapes joined across a chain
     - The exact model first refused every pair of shapes closer than the spacing and not touching, so a pad, a jog and the gate it reaches, or a wire of three lane segments, were refused although the drawing merges them into one legal polygon.
     - Such a pair is legal on one net when the chain of segments between them is drawn on that net and what each holds outside the chain keeps the spacing from the other on the same side. A probe of the kit's deck (``tests/test_cellgen.py::test_only_a_one_sided_notch_fails_the_kit_deck``) reported Gat.b only for two pads 40 nm apart on one side of a jog, and nothing for a pad and a gate cap 136 nm apart across it, nor for Metal1 114 nm apart across a wire.
   * - Metal1 on the Metal2 tracks
     - The plan runs vertical Metal1 on every Metal2 track as well as on the lanes. The tracks (0.48 um pitch) and the lanes (0.255 um) fall as close as 30 nm apart, so a wire along a row was cut into pieces of 30 to 255 nm, and no two neighbouring pieces reached ``M1_d`` together. In one XOR2_DCVSL_1 placement at 12 sites, a probe script outside the repository routed net P alone only with the area rule left out.
     - Metal1 runs on the lanes and on one lane at each cell edge, outside the first diffusion column. A pin or a Via1 on a Metal2 track is drawn on the track and joins the row at the nearest lane, where its pad merges with the wire (``seven_carry/cellgen/catalogue.py``). Every crossing of the template's tracks stays a pin position (``test_every_pin_position_of_the_template_is_an_element``).
   * - Gate caps in the gap
     - A jog along the low poly row (0.98 to 1.11 um) met an NMOS gate whose cap ends at ``Gat_c`` (1.09 um) over less than ``Gat_a``, and a jog along the high row (1.37 to 1.50 um) missed a PMOS cap that starts at 1.39 um, so the model refused both joints.
     - The gap-side cap of every gate reaches across its poly row: 0.20 um on both bands, or the ``Gat_e`` length where that is longer (0.215 um on the 0.30 um keepers). INV_1 is drawn with these caps and passes signoff ``drc``.
   * - Trapped gates as cuts
     - Most placements that the estimate ranks first leave a gate whose poly cannot leave its column, and each such routing is proven infeasible at once, so the enumeration spent its placements on them. The cut that forbids such a pattern first named only the blocking gates, so it also forbade placements in which another PMOS gate of the trapped gate's net sits inside the span that the high jog walked and frees it.
     - ``seven_carry/cellgen/placement.py`` (``traps`` and ``Enumerator.forbid``) finds trapped gates before routing and forbids the pattern as lane offsets from the trapped gate, unless a PMOS gate of its net lies inside the walked span. ``test_forbidden_trap_keeps_the_placement_where_a_gate_of_its_net_frees_it`` holds the exception. XOR2_DCVSL_1 widths searched with the earlier cut are not counted as proven.
   * - Gate contacts beside drain wires
     - Under the exact model, a gate contact one lane from a diffusion column whose wire crosses the gap is 95 nm from that wire, under ``M1_b``. In the width runs of XOR2_DCVSL_1 on the model of fec0626 (``seven_carry.cellgen.search.width`` with its default limits, one process a width), 10 sites was proven infeasible by the placement model and the trapped-gate cuts, and at each of 11 to 17 sites the first 200 placements were routed and each routing was proven infeasible, so those widths stay undecided. Probe scripts outside the repository cut four placements at 12 to 14 sites down to a least infeasible set of nets, and in each net A could not be routed together with P or PN in the DCVSL core, where such wires and gate contacts alternate. The committed drawing widens the diffusion between such gates (0.72 um against 0.38 um), raises MPB and the keepers off the band edge, and uses no Metal2.
     - The placement model may put a spacer lane after any slot, which widens the shared diffusion there to two lanes in both bands, and the catalogue gives such a diffusion one contact on either lane (``test_widened_diffusion_is_one_terminal``), and a gate contact may turn its Metal1 end caps to the sides, so a wire on the through track passes over it (``test_through_track_passes_over_a_sideways_gate_contact``). The rest of the fix is in the next four rows.
   * - No poly off the gap's rows
     - The committed XOR2_DCVSL_1 drawing leaves the PMOS band over its DCVSL core empty and routes A, B, BN, P and PN there in poly, with gate contacts at 1.39 to 2.32 um. The model had poly only on three rows and between the gap's rows, and gate contacts in one row, so no net could cross a band.
     - Poly runs along each signal track inside a band and along each lane between the poly rows wherever it keeps ``Gat_d`` from every activ, and a gate contact sits on the through track or a band's signal track wherever its cut keeps ``Cnt_e`` from every activ (``seven_carry/cellgen/catalogue.py``, ``_field_poly``; ``test_field_poly_and_gate_contacts_keep_clear_of_every_activ``, ``test_clearance_from_activ_just_past_the_rule``).
   * - Narrow PMOS under the top row
     - A PMOS narrower than its band sat as high as a drain contact allows, so its gate cap covered the top poly row. Routing XOR2_DCVSL_1 placed as drawn, a probe script outside the repository cut the nets to VSS, PN and X: PN joins MPX to MPP along the top row, and the raised MPB between them cut the row.
     - A narrower PMOS sits as high as its gate keeps ``Gat_b`` from the top row (activ top at 2.34 um), and a poly element on its own lane joins its gate to the row where its net needs it (``test_narrow_pmos_sits_under_the_top_row_and_reaches_the_gap``). Only the PMOS as wide as their band reach the top row by themselves (``test_search_counts_the_pmos_that_reach_the_top_row``).
   * - Gate caps inside a poly row
     - The cap of a gate that ends inside a poly row, as the PMOS caps end inside the top row, was refused beside the row's next segment, since a join along a chain needed both shapes to span the chain's width.
     - A join along a chain needs both shapes to overlap the chain, with the parts outside it checked as before (``test_gate_cap_inside_the_top_row_is_joined_by_the_row``; ``test_only_a_one_sided_notch_fails_the_kit_deck`` still holds the notch rule).
   * - Area of short chain segments
     - The area rule was held on pairs: a small element needed one merged element that brought the two over the rule. Two poly segments of one lane pitch stay under ``Gat_e``, so no segment of the top row could be used beyond the first.
     - A small element may instead take two elements that merge with it, or with it and each other, and bring the three over the rule (``Catalogue.area_pairs``; ``test_three_short_segments_of_a_chain_meet_the_area_rule``).
   * - Connectivity as a count of units
     - The routing flow sent one unit to every vertex and element a net used, so a solve had to account for every shape exactly. In a probe script outside the repository, net A of XOR2_DCVSL_1 alone, in a placement near the drawing's and with the field poly of the row above, took 73 deterministic units to find a routing without the objective.
     - The flow runs from the root to the terminals and the pin only, a piece that joins nothing is left out of the result (``Router.connected``; ``test_piece_that_joins_nothing_is_left_out``), and a routing is searched without the objective before it is improved. Net A alone then took 0.39 units in the same probe. ``test_known_xor_layout_is_found`` routes XOR2_DCVSL_1 placed as drawn at 17 sites.
   * - Width search of the committed XOR2_DCVSL_1
     - In the width runs of the model of cea658c (``seven_carry.cellgen.search.width`` with its default limits, one process a width, eight at once on this machine), 1 to 9 sites are infeasible under the placement model, 10 sites was proven infeasible by the placement model and the trapped-gate cuts (7.0 deterministic units, 17.7 s CPU), and 11 to 17 sites stayed undecided. At each of 11 to 17 sites the first 200 placements were routed and none routed: every routing was proven infeasible at 11 and 12 sites (608 and 1420 units, 1915 and 3255 s CPU), and 4, 66, 121, 118 and 117 routings were left unknown after their 10 units at 13 to 17 sites (1915 to 2393 units, 3961 to 5163 s CPU a width).
     - ``test_known_xor_layout_is_found`` routes a placement after the committed drawing (``xor_as_drawn``) at 17 sites, with 7 Metal2 tracks, in 30 units (72.8 s CPU under the load of the width runs). A probe script outside the repository drew that routing and ran the kit's DRC and LVS decks on it: DRC reported only the chip-level density and latch-up rules that it reports on the committed drawing too, and the extracted netlist holds the 12 devices of the CDL, joined as in the CDL. The search's own limit is the listed miss of Section 5.
   * - Tables between points
     - Where OpenSTA interpolates between grid points, ``seven_carry.between`` on the Liberty of dd763f9 put CI to S of FA_HYB_1 7.2% and X of XOR2_DCVSL_1 11.0% off ngspice.
     - Denser grids; ``tests/test_between.py`` holds every arc within 5% or 2 ps.

3 Cases of the second review
============================

A second review read the plan and the specification and raised the cases below. Each is entered here in short with its severity, the fix now in the design, and the test or run that covers it, or the row of ``signoff/pending`` that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Row
     - Case
     - Severity
     - Fix
     - Covered by
   * - S1
     - An adder whose S and CO leave on transmission gates makes a ripple an RC line, about 10 RC over four bits against the 4 RC that four Liberty arcs add up to.
     - serious
     - No input pin conducts to an output pin. FA_TG_1 ends in static inverters fed by muxes that pass inverted signals.
     - Not built yet: ``unbuilt:FA_TG_1``, ``unbuilt:no_input_to_output_test`` and ``unbuilt:study_fa_tg_ripple``.
   * - S2
     - One edge that switches two outputs put its whole energy in both arcs, so a power tool counted it twice.
     - serious
     - ``seven_carry/characterise.py`` shares an edge's energy among the outputs that switch.
     - ``tests/test_characterise.py::test_entries_add_up_to_a_second_simulation`` sums the entries of an XOR2_DCVSL_1 edge and of an FA_HYB_1 edge that switches S and CO and compares them with a second ngspice run within 2%, on netlists made from the schematics. The same test on the extracted netlists is ``unbuilt:energy_sharing_test``.
   * - S3
     - A 30-minute limit on 8 cores let a CI run take nearly two hours on 2 cores.
     - serious
     - The watched budget is CPU time, printed by ``.ci/run``, with 15 minutes on 8 cores and a two-core run timed whenever simulation or flow work is added.
     - Every ``.ci/run`` prints its wall and CPU time, and the two-core run is timed with ``taskset -c 0,1`` and ``JOBS=2``.
   * - S4
     - Averaging sweep power over a doubling search window made the least PDP follow the window steps.
     - serious
     - The doubling only finds the settling time, and each point is run again at a period of twice its delay with power averaged over whole periods.
     - Not built yet: ``unbuilt:study_sweep``, whose row holds the rule.
   * - S5
     - Without gate areas in the LEF and a row-height diode, a long input net breaks ``Ant_b`` unseen.
     - serious
     - ``seven_carry/lef.py`` writes ANTENNAGATEAREA and ANTENNADIFFAREA from the layout. ANTENNA_1 joins the core wave.
     - ``tests/test_lef.py::test_antenna_areas_of_inverter`` (0.221 um2 on A of INV_1). The diode is ``unbuilt:ANTENNA_1`` and ``unbuilt:block_antenna``.
   * - S6
     - The antenna block could not fail, because the driver's drains count as a diode larger than ``Ant_g``.
     - serious
     - A block input port drives the long net, routed once without repair (``Ant.b`` must be reported) and once with it.
     - Not built yet: ``unbuilt:block_antenna``, whose row holds the rule.
   * - S7
     - OpenROAD counts a diode only from ANTENNADIFFAREA, which was written on outputs alone.
     - serious
     - ANTENNADIFFAREA on every pin that reaches diffusion, whatever its direction, and ANTENNA_1 of class CORE ANTENNACELL.
     - ``seven_carry/lef.py`` computes the diffusion area of every signal pin whatever its direction. ANTENNA_1 is ``unbuilt:ANTENNA_1``, whose row holds the rule.
   * - S8
     - ``routed`` needs every row cell in the block, and the core-wave block had no ANTENNA_1.
     - serious
     - The adders block holds one ANTENNA_1 on an input-port net.
     - Not built yet: ``unbuilt:block_adders``, whose row holds the rule.
   * - S9
     - An adder arc switches one output in some side states and two in others, so one shared table per arc is wrong in one of them.
     - serious
     - The adders' internal power is split by ``when`` on the side inputs, and energy is shared only in the states where both outputs switch.
     - ``tests/test_characterise.py::test_entries_add_up_to_a_second_simulation`` on an FA_HYB_1 edge where S switches alone, on netlists made from the schematics. The extracted FA_HYB_1 is ``unbuilt:energy_sharing_test``.
   * - T3
     - INV_1 cannot beat sg13g2_inv_1 in both area and drive. One finger on the row holds Wn 0.64 and Wp 1.06 um against 0.74 and 1.12 um in the kit's inverter, and a second finger makes INV_1 four sites (5.64 um2), more than the kit's 5.44 um2.
     - minor
     - INV_1 is held to area and mean energy at most the kit's and a worst delay within 10% of sg13g2_inv_1. Drives that must match the kit's take BUF_2 and INV_4, which join the comparison beside sg13g2_buf_2 and sg13g2_inv_4 when they are drawn (``unbuilt:BUF_2``, ``unbuilt:INV_4``).
     - ``doc/results/kit_comparison.rst``, Section 3.1, written by ``make compare`` in ``make check``: INV_1 has 0.778 of the area, 0.972 of the mean energy and 1.02 of the worst delay of sg13g2_inv_1 at 1.2 V, and all three targets are met.


4 Cases of the fourth review
============================

The fourth review of the plan, on the exact placer and router of its Section 4.5, raised the cases below. Each is entered here with its severity, the fix in ``seven_carry/cellgen``, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Row
     - Case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Spacing held only between nets let a same-net notch, two Via1 one 0.34 um step apart and a Metal1 shape under ``M1_d`` through.
     - serious
     - Every element is drawn as its footprint, and each pair of elements is related once from its rectangles: a clash may never be drawn, a merge only on one net, whatever the nets. Cuts keep their spacing whatever the nets. An element under a layer's area rule must merge with one that brings the pair over it.
     - ``tests/test_cellgen.py``: ``test_same_net_notch_is_refused``, ``test_two_vias_one_grid_step_apart_clash_on_one_net``, ``test_no_two_via_elements_closer_than_the_rule_go_together`` and ``test_small_merged_metal1_shape_is_refused``; signoff ``drc`` of INV_1 drawn from the model.
   * - U2
     - A grid at its own pitch misses the template's pin crossings.
     - serious
     - Pins are elements at every crossing of a template Metal1 track and a Metal2 track, each joined to the nearest lane.
     - ``test_every_pin_position_of_the_template_is_an_element`` and ``test_every_pin_position_of_the_inverter_routes``; signoff ``lef`` and ``routed``.
   * - U3
     - A column whose two gates carry different nets has no room for a gate contact, and PCells drawn beside the model escape it.
     - serious
     - A gate contact under a gate cap of another net clashes with it, gates leave such a column by jogs, and every shape is drawn from the solution with the PCells drawing only the finger sets and their contact windows.
     - ``test_mixed_column_takes_no_gate_contact`` and ``test_mixed_column_gates_leave_by_jogs``; signoff ``drc`` and ``lvs`` of INV_1. The transmission-gate and mirror cells are not drawn yet (``unbuilt:FA_MIR_1``, ``unbuilt:FA_TG_1``).
   * - U4
     - A planted fault that edits a generated cell's CDL stops at the hash check.
     - serious
     - A fault in a generated cell edits its CDL and its ``.place`` together, with the patched CDL's hash.
     - Not built yet: the keeper fault is rewritten when XOR2_DCVSL_1 is drawn from the model (``unbuilt:XOR2_DCVSL_1_model``). The faults of this change patch hand-drawn cells only.
   * - U5
     - A hash over the CDL and rules alone lets a template or generator change pass.
     - minor
     - The hash covers the CDL, every rule value, the template values, the generator version and the OR-Tools version.
     - ``test_committed_solution_replays_in_the_current_model`` and ``test_stale_missing_or_garbled_solution_stops_the_drawing``.
   * - U6
     - Re-solving repeats only on one OR-Tools build.
     - minor
     - ``ortools`` is pinned in ``requirements.txt`` and named in each header; one worker and a fixed seed.
     - ``test_inverter_solved_afresh_equals_the_committed_solution``.
   * - U7
     - The generation budget did not match the width search.
     - minor
     - At most 200 placements a width, 10 deterministic units a routing and 8 widths a cell (``seven_carry/cellgen/search.py``, ``Limits``); a placement past the limit leaves its width undecided.
     - ``test_placement_limit_just_past_leaves_the_width_undecided`` and the closing note's table of widths.
   * - U8
     - No Metal2 OBS in the plan's LEF.
     - minor
     - Every Metal2 shape inside a cell is covered by an OBS (``seven_carry/lef.py``).
     - Signoff ``lef``. INV_1 uses no Metal2.

5 Listed misses
===============

The test cases below fail today. Each stays in the suite as a strict expected failure, which does not fail CI, until its cause is fixed.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Test
     - Miss
   * - ``test_cellgen.py::test_known_xor_layout_is_found_within_the_search_limit``
     - The width search gives each placement 10 deterministic units (``search.Limits``), and the router finds the routing of XOR2_DCVSL_1 placed as drawn only after more (``test_known_xor_layout_is_found`` gives it 30). In a probe script outside the repository, on the third placement that the search routed at 17 sites, each signal net alone took 0.6 to 1.1 units to route without the objective and A and B together with the supplies 6 units, so a placement that the search leaves undecided may still route (Section 2, "Connectivity as a count of units").
   * - ``test_template.py::test_drawn_gate_contact_clear_of_through_track``
     - ``RowCell.gate_contact`` puts the Metal1 end caps of a gate contact above and below it, so the metal reaches y = 1.26 um and a wire on the through track at y = 1.47 um is 0.13 um away, under ``M1_b``. The template's budget assumes end caps to the sides. No landed cell routes another net on the through track over a gate contact.
