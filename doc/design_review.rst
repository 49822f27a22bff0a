Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan, and the plan was changed after their findings. A second review later added three more cases, and a review of the revised plan added the cases of the swept benches, the NAND2 skew and the energy rule. The case of the deleted tap contact was found by a random draw of layout changes, not by a review. When the swept benches and the characteriser's energy rule were built, three passages of the plan changed (the energy rule, the drivers of the benches, and the source edges with the band of input transitions), and one reviewer who had no part in them got the specification and the plan with those passages. The last rows of the table are that reviewer's findings, each worked with ngspice runs on the kit's own cells. When CI neared its budget at seven slices, three passages of the plan changed (the array cut into pieces, the benches' time step set by a study with a cost cap, and the CI budget recorded check by check), and one reviewer who had no part in them got the specification and the plan. The four rows after the reviewer's of the swept benches are that review's findings, worked from the measured check times and the Euler sequences of 7 and 11 slices. When ``slice_rxbuf`` was built, the plan gained the drive of its bench (a copy of the pad's LevelDown whose protection diodes are capacitors), its core load and the release of ``p2c`` from the core's transition range, and one reviewer who had no part in them got the specification and those passages. The last five rows are that reviewer's findings, worked with ngspice runs on the kit's LevelDown, ``sg13g2_buf_1``, ``sg13g2_buf_4`` and ``sg13g2_buf_8``. When ``slice_decap`` and ``slice_esd2`` were built, four passages were new: the two slices with their benches, the kit's antenna diode as a capacitor in the characteriser's transient runs, and ``padres`` held low in the array's vectors. One reviewer who had no part in them got the specification and those passages. The last five rows are that reviewer's findings, worked with ngspice runs on the kit's models and schematic devices. After a probe placed nine slices in a routed south row in OpenROAD, five passages changed: the pad ring in OpenROAD (every column fed from its own pad, antenna figures in the LEF, the block's sign-off), the array's pieces built of the shipped slices, the NWell of ``slice_tap`` and ``slice_rail``, the benches at five corners, and a budget row for the routed block. One reviewer who had no part in them got the specification and the whole plan, read the probe, the kit's LEF, the ORFS IHP platform and the junction model, and ran nothing. The last five rows are that reviewer's findings. The reviewer found no fault in building the pieces from the shipped slices, because every built slice is one flat cell.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - ``slice_oen`` is stacked on ``slice_inv_x4``. The upper VDD strap can reach the pad's Metal3 ``vdd`` (pad y = 160 to 178 um) only across the full-width Metal3 VSS strap of the lower slice, and the pad's Metal4 at that edge is ``vss``. The upper VDD floats and LVS of the pair fails.
     - high
     - Every slice has a Metal4 VDD spine and a Metal4 VSS spine at fixed x from the lower to the upper edge, each tied to its strap by Via3, so stacked slices join their supplies by abutment. The spines are drawn by ``driverslice/template.py``.
     - ``signoff`` ``lvs`` on the column pieces of the abutment array (``slice_array_column1`` to ``slice_array_column5``), which stack 14, 14, 14, 14 and 13 of the eight built slices, ``slice_oen`` among them, with no ``joined`` port, so that each piece gets its supplies only through the spines of its slices. A ``signoff run`` of commit 974323b passed them.
   * - A 12-track slice is placed beside a 20-track one. A rail that runs to x = 80 um then meets inner shapes or the other supply's rail of the neighbour (M1.b, or a VDD to VSS short).
     - high
     - Every slice has the same height, with the rails and straps at fixed heights (``driverslice/template.py``).
     - ``signoff`` ``drc`` and ``lvs`` on the row and column pieces of the abutment array, which hold every ordered pair of the built slices side by side once and stacked once.
   * - A whole ``sg13g2_IOPadInOut4mA`` as the bench load does not finish. Driven by ``sg13g2_buf_2`` and ``sg13g2_inv_4`` with ``c2p_en`` high, the run reached 0.76 ns of 2.5 ns after 540 s at a time step near 10 fs. With ``c2p_en`` low the operating point failed at tt and ss. ``sg13g2_GateDecode`` alone finished in 2 s.
     - high
     - The timing benches load ``c2p`` and ``c2p_en`` with ``sg13g2_GateDecode`` (``sub!`` on VSS, ``iovdd`` from the corner) and drive ``slice_rxbuf`` from a copy of ``sg13g2_LevelDown``. A run with the whole pad as the load is planned under ``make corners`` and is not written yet (``unbuilt:bench:whole_pad`` in ``signoff/pending``), so the whole pad is not simulated anywhere today.
     - The seven timing benches (``timing_inv_x2``, ``_x4``, ``_x8``, ``timing_nand2_x2``, ``_x4``, ``timing_oen`` and ``timing_rxbuf``) in ``signoff run`` at tt and ss, each with six ngspice runs.
   * - A plain bench deck that includes the pad stops with "no .subckt sg13g2_IOPadInOut4mA", because ``signoff`` removes every ``sg13g2_`` subcircuit from such a deck and supplies only the standard cells.
     - high
     - Timing benches are command benches. Their script writes the deck with ``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST``, the extracted netlist of the kit cell and the pad subcircuits. The first bench is run with ``signoff sim`` before the others are written.
     - ``signoff sim`` of ``timing_inv_x4`` at tt, then ``signoff run`` with both timing benches.
   * - A merged GDS that holds whole kit pads cannot pass. A bare ``sg13g2_IOPadInOut4mA`` gives M1.d (2), M1.e (6), LU.d (2) and LU.d1 (2) in the kit's DRC. In LVS, Magic extracts none of its 8 ``sg13_hv_nmos``, its diodes or its ``rppd``, and finds ``iovdd`` and ``iovss`` open.
     - high
     - The demonstrator has a separate sign-off configuration (kind analog). The markers and LVS gaps of the pads stand as pending rows with the measured reason. The project's pad-junction check gates instead. It allows no marker outside the pads or within 2 um of a slice, and requires every slice pin and spine to connect to its pad pin or supply.
     - ``make check-ring`` and the rows ``ring_segment:lvs:ring_segment`` and ``ring_segment:lvs:pad_row`` in ``signoff/pending``. In the ``signoff run`` of the demonstrator on this machine, the kit's DRC found no marker in ``ring_segment`` or ``pad_row``, and Magic extracted the pads' devices. LVS of both cells failed only on three antenna diodes inside the pads, whose areas differ between the kit's ``sg13g2_io.spi`` and its layout.
   * - A signed figure passes or fails by its sign. At tt the delay falls by 0.063 ps per mV of VDD, so a signed ``dvdd_ps_per_mv`` meets a lone maximum only by being negative, which ``signoff`` fails. A signed mismatch ratio can change sign and pass any maximum.
     - medium
     - Every figure is a magnitude, and the worst edge is the one with the larger magnitude.
     - ``tests/test_timing_bench.py``, with the worst-edge picker and the kit ratio in both orders, a negative slope, and one ``dvdd_ps_per_mv`` against a hand calculation.
   * - A via stack deleted in the template goes unnoticed when the rail-via check takes its expected count from the template, because the expected and the drawn count fall together.
     - medium
     - The expected counts come from a committed table in ``tests/cases/``, never from the generator. The check counts Via1, Via2 and Via3.
     - The ``rail_via_deleted`` fault, caught by ``make check-rails`` against ``tests/cases/rail_vias.csv``, and ``tests/test_rail_vias.py`` with one cut fewer and one cut more than the table.
   * - Reading the pitch from every macro of the kit's LEF stops every generation, because the fillers are 1 to 50 um wide and the corner is 180 um wide, so the macros never agree.
     - medium
     - The pitch comes only from the ``CLASS PAD INPUT``, ``OUTPUT``, ``INOUT`` and ``POWER`` macros. The demonstrator places pads edge to edge, and filler slots are left to a later release.
     - ``tests/test_pads.py``. Its test ``test_kit_pitch_ignores_fillers_and_corner`` reads the kit's LEF and finds the pitch from the pad classes only. Other tests there cover a missing pad, a garbled LEF, pads that disagree on the pitch and the kit name ``nokit``.
   * - ``sg13g2_IOPadIn`` has ``p2c`` at x = 39.975 um, not 59.975 um, so the default ``slice_rxbuf`` meets no pad metal there, and a slice redrawn for that pad would take the name of the default one.
     - medium
     - The library is drawn for the pin columns of the InOut pads. A slice drawn for another pad takes that pad's columns, a name suffix and its own views.
     - The cell-name check and the net trace of ``make check-ring``, in which the slice columns on ``sg13g2_IOPadIn`` meet no pad pin. The name suffix is not built yet. The cell-name check (``driverslice/names.py``, ``tests/test_names.py``) compares written names with the kit's cell names only.
   * - A secondary clamp on ``p2c`` protects nothing. The node is driven by a 1.2 V inverter inside ``sg13g2_LevelDown``, behind the pad's ``rppd`` and diodes, so no ESD event reaches it, and an undershoot of 0.8 V is a state that this inverter cannot produce.
     - medium
     - ``slice_esd2`` clamps the ``padres`` column of ``sg13g2_IOPadAnalog``, after the kit's ``rppd``, and states a signal range of 0 to 1.2 V.
     - The ``dc_esd2`` bench. Not built yet, and neither is ``slice_esd2``.
   * - The planted case of a prefix that recreates a kit cell name cannot be built. No name among the 1,736 cells of the kit's four GDS libraries ends in a name that the generator writes.
     - medium
     - The cell-name check also refuses a prefix that starts with ``sg13g2_``, ignoring letter case, and the fault plants that prefix instead. The check is in ``driverslice/names.py``, with tests in ``tests/test_names.py``.
     - The ``prefix_kit_name`` fault, caught by the cell-name check in ``make gds``. The literal case is a miss, because no kit cell name ends in a name that the generator writes.
   * - The demonstrator's schematic keeps ``iovss`` and ``vss`` apart, but both tap the same substrate, so Magic extracts one net where the schematic has two.
     - medium
     - The schematic joins ``iovss`` to ``vss``, as the kit's gallery netlist does, and gives the reason.
     - The demonstrator's LVS run, in which every net of the slices, the ties and the pads matches, ``iovss`` and ``vss`` included. Only the three antenna diodes of the kit's pads differ.
   * - A signal short between a slice and its pad would pass. The ring's LVS stands as pending, the pad-junction check looked only for opens, and ``ring_dc`` observes only ``c2p``.
     - high
     - The pad-junction check must also fail when any two different signal or supply nets of the merged metal are joined. The only permitted join is ``iovss`` to ``vss``.
     - ``make check-ring``, with the planted short of ``tests/test_ring.py``.
   * - The data-to-enable skew, measured against the enable path of ``slice_oen`` in a separate bench, describes a column that cannot be built. ``slice_oen`` also buffers the ``c2p`` column, so a data slice above it is in series with its data path.
     - medium
     - The skew is measured where it arises, from the core pins to the pad's ``c2p`` and ``c2p_en`` in one deck, through a column that can be built. ``slice_oen`` drives both pad pins, so it stands alone in its column, with ``Y`` into the ``core`` input and ``EN`` into the ``en`` input of one ``sg13g2_GateDecode``. The kit reference is two ``sg13g2_buf_4``, one in each path, with the same loads in the same deck.
     - ``timing_oen``, in the ``signoff run`` of commit 974323b at tt and ss: the skew of ``slice_oen`` is 0.36 ps at tt and 0.64 ps at ss against 0.60 and 0.94 ps for the two ``sg13g2_buf_4``. An inverter slice passes the enable through its ``c2p_en`` feedthrough, so its skew is still taken against an ``sg13g2_buf_4`` enable path that is the same for the slice and the kit cell, and the datasheets say so.
   * - ``slice_oen`` sized for the Liberty's pin capacitances (``c2p`` 27.6 fF above ``c2p_en`` 25.3 fF) is judged on ``sg13g2_GateDecode``, whose ``en`` input draws about 34 fF and ``core`` about 29 fF (charge runs at tt). At 0.58 to 0.72 ps/fF the bench then shows 5 to 6 ps of skew against a 5 ps limit, and a slice tuned to the bench skews the other way on the real pad.
     - high
     - One load model. Each net is the ``sg13g2_GateDecode`` input plus the wiring capacitance of the pad's own extracted net, 4.74 fF on ``c2p`` and 5.97 fF on ``c2p_en`` (``python3 -m driverslice.characterise.pad_load``, AC and charge runs on the extracted ``sg13g2_IOPadInOut16mA`` that agree within 0.6%). With both inputs switching together the nets load the slice with 33.7 and 40.0 fF at tt. The output stages were sized on the sweep of ``timing_oen`` at tt and ss, never on the Liberty. The kit's ``sg13g2_GateDecode`` netlist draws about 7.5 fF more on each pin than the decoder of the extracted pad, so both loads are heavier than the pad's own by about the same amount.
     - ``timing_oen``, in the ``signoff run`` of commit 974323b: ``oen_skew`` 0.36 ps at tt and 0.64 ps at ss, and by hand in ``signoff sim`` with the other corners added 0.35 ps at sf, 0.37 ps at fs and 0.26 ps at ff (at ff from the bench's six decks, because its span check stops the bench there). ``tests/test_timing_second.py`` holds the bench's skew and mean delay at the first edge to a second run written apart from it.
   * - A prefixed build gives views whose cell names disagree. The GDS cells carry the prefix, but the hand-written CDL, the Liberty and the Verilog do not.
     - medium
     - The prefix is applied to the cell names of every delivered view, including a renamed copy of the CDL. A test builds with ``acme_`` and compares the names across the views.
     - ``tests/test_prefix.py``, which builds with ``acme_``, compares the names of the GDS cells (the array's subcells too), the CDL, the LEF and the Verilog, and runs ``make check-rails`` and ``make check-lef`` on that build.
   * - One contact of the ``ptap1`` strip under the VSS rail of ``slice_inv_x4`` is deleted (random layout change, seed 7101). No rule of the kit asks for that contact, so the kit's DRC and LVS both pass.
     - low
     - The rail-via check also counts the contacts of every tap strip against the committed table.
     - The ``tap_contact_deleted`` fault, caught by ``make check-rails``, and the deleted-contact case in ``tests/test_rail_vias.py``.
   * - The kit ratios of the timing benches held only at the one input edge of the bench. With one ``sg13g2_buf_2`` driving every cell, the bench gave ``slice_inv_x4`` a mismatch of 1.7% against 7.0% for ``sg13g2_inv_4``. A second simulation with each cell behind its own ``sg13g2_buf_2`` gave 4.6% against 0.6%, and the project's Liberty at 27.6 fF gives ``slice_inv_x4`` 24% at 0.01 ns input transition and 6% at 0.45 ns. The slices had been balanced at one edge.
     - high
     - Each cell has its own driver, the source edge is swept over three values, and each figure of a cell is the worst over the sweep. A kit ratio is the slice's worst over the kit cell's worst, never a ratio taken edge by edge.
     - ``timing_inv_x4`` and ``timing_nand2_x2`` in ``signoff run`` at tt and ss. ``tests/test_timing_bench.py`` holds the worst picker and the kit ratio with the worsts at different edges, in both orders. ``tests/test_timing_second.py`` compares the first edge of ``timing_inv_x4`` with a second run of the same circuit measured apart from the bench. Swept, ``slice_nand2_x2`` with 1.00 um pmos fingers missed ``nand2_x2_mismatch`` at ss (9.99%), and its pmos fingers are now 0.90 um.
   * - Delays taken from the source through an ``sg13g2_buf_2`` carry the buffer's own rise and fall difference. At a 2.5 ns source edge the buffer adds 34 ps between the edges, so the slice's path mismatch reads 6.4% where its own is 9 to 11%, and the delay change per mV is mostly the buffer's. A two-stage buffer also hands on an edge set by its load, 0.031 to 0.105 ns over the kit's whole source range, so a sweep of the source does not reach the cell.
     - high
     - A single-stage ``sg13g2_inv_2`` drives each cell. The source edge is swept over 170, 400 and 650 ps, which gives 27 to 122 ps from 20 to 80% at the cells' inputs at tt and ss, and the bench stops when a measured input transition lies outside 25 to 135 ps. Mismatch and delay change per mV run from the cell's own input, and only the delay ratio from the source.
     - The swept benches, which print the transition at every cell input. ``tests/test_timing_bench.py`` has a transition just inside and just outside each end of the range and a missing transition measure, each of which must stop the bench.
   * - In a NAND2 column the enable is ``B``. Switching the enable one buffer after ``A`` makes the skew the NAND2's ``B`` to ``Y`` fall delay (121 ps for ``sg13g2_nand2_2``), and a mismatch taken from that deck reads about 58% for the slice and the kit cell alike.
     - medium
     - The skew of a NAND2 slice is its ``B`` to ``Y`` delay with ``A`` high, the larger of the two edges, and the datasheet labels it so. The runs for mismatch and delay change hold ``B`` high. ``B`` also carries the pad's ``c2p_en`` input, so its driver is an ``sg13g2_inv_8``, which gives it the edge range of ``A``.
     - ``timing_nand2_x2`` and its datasheet. ``tests/test_timing_bench.py`` holds the ``B`` to ``Y`` skew against a hand calculation and checks that the deck keeps ``B`` high while ``A`` switches.
   * - The first energy rule (rise: supply energy less C V squared; fall: supply energy) gives negative fall energies, because charge flows back into VDD as the input rises. For ``sg13g2_inv_4`` at 1 fF it gave 13.7 and -5.6 fJ against the kit's 5.18 and 4.50 fJ, while the sum still agreed, so ``signoff``'s check of the arcs, which takes the sum, did not see it.
     - medium
     - The plan's second rule took, on each edge, the charge through the rail that carries the load's charge, less C V squared. Characterised on the extracted ``sg13g2_inv_4`` at 0.0966 ns and 1 fF, it gave 14.09 and 14.27 fJ against the kit's 5.55 and 4.54 fJ, because it also counts the charge that the switching input moves through the cell's gate capacitance, which a power tool already charges to the net that drives the pin. The rule is now the mean of the charge drawn from VDD and the charge into VSS, less half C V times the measured swing of the load, which returns to the bench's ground. A held input's source counts with the rail it is held at. A negative edge stops the characteriser. This rule gives 5.29 and 5.48 fJ at that point.
     - ``tests/test_characterise.py``: a hand calculation of both edges and of the mean leakage, negative edges that must stop, and the extracted ``sg13g2_inv_4`` and ``sg13g2_nand2_2`` (both arcs) against the kit's Liberty within 35% on each edge.
   * - The comparison with the kit cannot catch a swapped edge, because the kit's two edges of ``sg13g2_inv_4`` lie within 22% of each other, and ``signoff`` re-simulates only the sum of the two.
     - medium
     - A hand calculation of the edges: 10 fF added from ``Y`` to VSS inside ``sg13g2_inv_4`` must raise the rise edge by C V squared (14.4 fJ at 1.2 V) and leave the fall edge.
     - ``tests/test_characterise.py``, in which the rise grows by 14.36 fJ and the fall by 0.03 fJ. With the edges swapped on purpose the test failed.
   * - On an arc with a held side input, the rule took the held input's Miller charge as an input's, although that net never toggles. On the B arc of ``sg13g2_nand2_2`` at 18.6 ps and 1 fF it gave 5.48 and 4.77 fJ against the kit's 3.84 and 7.81 fJ.
     - low
     - The charge through a held input's source counts with the rail that it is held at. The extracted ``sg13g2_nand2_2`` now gives 3.60 and 7.58 fJ there.
     - The ``sg13g2_nand2_2`` arcs of the kit comparison in ``tests/test_characterise.py``, and the held-input hand calculation.
   * - The end of the energy window was not defined well enough. At ss, on the B arc of ``sg13g2_nand2_2`` with 0.36 pF, a window ending 5.4 ns after the edge gave 3.47 fJ against 4.84 fJ settled, and at 0.6 pF -24 fJ.
     - low
     - The load term takes the measured swing of the output, and the output must lie within 0.01% of VDD of its rails at both ends of the window, or the characteriser stops. Over the tables of every corner the largest offset is 2.5e-5 of VDD. The rise of the NAND2's B arc at 160 fF and ss still reads about 2.5% low, because a stack node charges by subthreshold current and never settles. The README says so.
     - ``tests/test_characterise.py``, with the output just off and just within its rail at each end of both edges, and a swing short of VDD.
   * - A fixed ``sg13g2_inv_2`` driver does not fit every input. On the input of ``sg13g2_inv_8`` (about 22 fF), the counterpart of ``slice_inv_x8``, the 650 ps source edge gives 152.6 ps at tt and 167.1 ps at ss, so a correct bench fails the band. On the light inputs the sweep does not reach the top of the range (the NAND2's ``A`` 29 to 76 ps at tt, the enable path's input 26 to 71 ps).
     - high
     - Each input has a driver sized for its load, the same for the slice and its kit counterpart: ``sg13g2_inv_2`` on ``A`` of ``slice_inv_x4``, ``sg13g2_inv_1`` on ``A`` of ``slice_nand2_x2`` and on the enable path, ``sg13g2_inv_8`` on ``B``. The drive variants followed the same rule: ``sg13g2_inv_1`` on ``A`` of ``slice_inv_x2``, ``sg13g2_inv_4`` on ``A`` of ``slice_inv_x8``, ``sg13g2_inv_2`` on ``A`` and ``sg13g2_inv_8`` on ``B`` of ``slice_nand2_x4``.
     - The swept benches, whose transitions at every input of the five benches run from 32 to 117 ps at tt and 37 to 129 ps at ss (``signoff run`` of commit 116db4a; ``A`` of ``sg13g2_inv_8`` 36 to 117 ps and 40 to 129 ps), and the band and span checks of ``benches/timing.py``, which stop a bench whose input leaves the range.
   * - The band of 25 to 135 ps passes edges outside 30 to 120 ps (the enable path's input at 26.3 ps at tt) and fails a correct bench at ff (23.5 ps), and it says nothing of whether an input's edges cover the range.
     - medium
     - The bench also stops when an input's transitions over the sweep do not reach below 50 ps and above 85 ps. The band stays a guard with its values stated. The timing benches run at tt and ss, the corners of the specification, and ff stands under ``unbuilt:corners``.
     - ``tests/test_timing_bench.py``, with a span just reaching both ends, one short of each end in both orders, and a run with no transition, which must stop.
   * - With the enable path fixed, a slower inverter slice shows less skew. An ``sg13g2_inv_2`` standing in for ``slice_inv_x4`` gives a skew ratio of 0.76 at tt.
     - medium
     - None in the bench, because the skew rows are the specification's and an inverter column takes its enable through a feedthrough. The datasheet prints the mean delay from the source beside the skew, with its own stretch row, and ``slice_oen`` is the slice whose two paths are matched.
     - ``timing_inv_x4`` and its datasheet.
   * - The NAND2's ``B`` to ``Y`` skew can be bought with ``B`` input capacitance. A NAND2 with larger ``B`` devices (17.0 fF against 6.6 fF) has a skew ratio of 0.72, and its ``c2p_en`` arrives about 11 ps later, which no figure showed.
     - medium
     - The bench prints when ``B`` reaches the pad's ``c2p_en`` from the source, for the slice and the kit cell, and the datasheet prints it beside the skew with the input capacitance of ``B``.
     - ``timing_nand2_x2`` and its datasheet, and ``tests/test_timing_bench.py``.
   * - The plan said that the ``sg13g2_inv_8`` gives ``B`` the edge range of ``A``, which was false with ``A`` on an ``sg13g2_inv_2`` (``B`` 32 to 104 ps, ``A`` 29 to 76 ps at tt).
     - low
     - ``A`` now has an ``sg13g2_inv_1``, and the README gives the measured range of every input.
     - ``signoff sim`` of ``timing_nand2_x2`` at tt and ss.
   * - The inverter skew paired only the data and enable edges that one source edge makes, which go in opposite directions. The other pairs can be larger (``sg13g2_inv_4`` 47.8 ps against 49.5 ps at tt).
     - low
     - The skew is the largest difference over the four pairs of data and enable edges.
     - ``tests/test_timing_bench.py``, with the four pairs in three orders.
   * - Running the two sign-off configurations side by side with a fixed share of one core each breaks the budget on 2 cores. The library costs about 58 core-minutes at seven slices and the ring segment at most 14, so the ring's core idles after 14 minutes and the library takes about 58 on the other, about 66 minutes of CI against about 46 with the runs one after the other.
     - high
     - ``make check`` runs the tests first and then both configurations side by side, each given every core, with a log of its own, and fails when either fails. ``signoff run`` starts one bench run a core, so each timing bench's pool of ngspice runs takes its share of the cores, one worker while the bench runs outnumber the cores.
     - The 2-core and 8-core runs of commit fac5933 in ``doc/ci_budget.rst`` (20 min 38 s and 11 min 41 s), and the pool tests at 2 and 8 cores in ``tests/test_timing_bench.py``.
   * - At eleven slices the 2-core budget does not close. 84 decks at 42 s are 58.8 core-minutes, the arcs about 13 and the logic check of 262 placed slices 4 to 17.5, so the sign-off alone takes 38 to 45 minutes on 2 cores and CI 55 to 65 before the routed block.
     - high
     - A deck may cost at most 20 s of one core, and the cheapest time step that passes the study is used. A deck had also been simulated twice, once by batch mode and once by its control block, and now runs once. The chosen step costs at most 13.8 core seconds a deck. ``doc/ci_budget.rst`` records each part and projects eleven slices, and a row ``ci:two_cores`` stands in ``signoff/pending`` whenever the 2-core run or the projection passes 60 minutes. No check is dropped.
     - ``doc/bench_resolution.rst``, and ``doc/ci_budget.rst``, which projects eleven slices at about 31 minutes on 2 cores from the runs of commit fac5933 and estimates the routed block at 20 to 30 minutes more.
   * - The study's tolerance was not tied to the printed figures. With delays near 100 ps, 0.02 ps on each moves a 0.4 ps rise and fall difference by 10%, so a kit ratio of two 0.40 ps mismatches can read 1.22. An adaptive deck's two runs 10 mV apart take different time points, so their errors no longer cancel. A reference at the default ``reltol`` cannot judge a tighter candidate.
     - medium
     - Every candidate is judged against one fixed reference, the same deck at a largest step of 0.25 ps with ``reltol=1e-5``. Every printed figure, at every edge and as the worst of the sweep, must lie within 1% of the reference's figure, or within 1% of its row's bar where that is larger (8% for a mismatch, 1.0 for a kit ratio), in all five benches at tt and ss. The benches use an adaptive step up to 20 ps with ``reltol=1e-5`` and ``trtol=0.1``, whose largest error is 0.514 of its tolerance. A forced 2 ps step fails at 1.54, and the adaptive deck with default tolerances at 82.
     - ``benches/step_study.py`` and its page ``doc/bench_resolution.rst`` (run of commit 832645a), and ``tests/test_step_study.py`` with a figure just inside and just past 1%, the bar taking over, the largest error picked in both orders, a missing figure and a garbled value.
   * - "Each NAND2 sees all four input pairs" is false in the columns. A column's NAND2s share one enable net and take ``A`` from the slice above, so with the enable low a NAND2 below another NAND2 sees ``A`` = 1 only. At seven slices 12 of the 16 column NAND2 instances miss (0, 0), and the project's test skipped NAND2s whose inputs were not array inputs.
     - low
     - Four pairs are claimed for the rows only. ``driverslice.array`` prints the pairs that each NAND2 instance of every piece sees, and stops when a NAND2 slice has no row instance that sees all four.
     - ``tests/test_array.py``, in which vectors that never give the only row NAND2 (0, 0) stop the generator, a NAND2 below another misses a pair, and every row NAND2 of the seven slices sees all four. ``make gds`` prints the pairs; in the build of commit be0984d the 15 row instances see all four and 11 of the 15 column instances see only three.
   * - The ``slice_rxbuf`` column drives no pad pin, so a bench that reads the pad's ``c2p`` there reads a node that only the bench's own tie holds, and a ``slice_rxbuf`` with ``Z`` cut passes.
     - medium
     - In that column ``ring_dc`` holds ``c2p_en`` high, drives ``c2p`` through the feedthroughs and reads ``Z``, so the level loops out through the pad's driver and back through its pad node, ``sg13g2_LevelDown`` and ``p2c``.
     - The rows ``rxbuf_high`` and ``rxbuf_low`` of ``ring_dc`` in the ``signoff run`` of the ring segment on commit 479ec59: ``Z`` over VDD is 0.9999996, 0.9999991 and 0.9999997 high and 3.9e-8, 5.0e-7 and 3.8e-8 low at tt, ss and ff. ``make check-ring`` traces ``PAD`` to the pad's ``p2c`` and ``Z`` to the column's core edge, and ``tests/test_ring.py`` cuts each.
   * - The delay ratio taken from the pad node is mostly the LevelDown's own fall. From the pad's 50% point to ``p2c``'s the fall takes 403 to 590 ps at tt and the rise 60 to -1 ps, so ``sg13g2_buf_1`` in place of the slice, 1.73 times ``sg13g2_buf_4`` on its own delay, reads only 1.106 at tt and 1.135 at ss.
     - medium
     - The delays and arrivals of both cells run from the ``p2c`` of a third LevelDown copy that carries the pad's wiring alone, so the shared LevelDown delay drops out while a cell's input capacitance still slows its own copy.
     - ``timing_rxbuf`` in the ``signoff run`` of commit 479ec59, and ``tests/test_timing_bench.py`` and ``tests/test_timing_second.py``, whose second run takes the same reference. A planted slice whose rise alone is 10% slower, which the review proposed, is not built.
   * - The skew of a receive buffer against the fixed enable path repeats the delay row, since the enable arrival is a constant of the deck, and it passes or fails exactly as the delay row does.
     - low
     - The skew runs from the same reference ``p2c`` and stays a stretch row. The datasheet says that a receive buffer has no enable of its own, so the row is its delay against a fixed arrival and a faster cell shows more skew.
     - ``timing_rxbuf`` and the datasheet of ``slice_rxbuf``. In the run of commit 479ec59 the faster slice misses the stretch row ``rxbuf_skew_kit``.
   * - The demonstrator's DC loop cannot tell ``Z`` from ``c2p``, because ``Z`` equals ``c2p`` at both points. A ``Z`` joined to the ``c2p`` column, or ``Z`` wired straight to ``p2c``, gives the same 1.000 and 0.000.
     - medium
     - A second run of ``ring_dc`` forces that column's pad node through 1 ohm to the level opposite to ``c2p``, against the pad's own driver, and the post script takes the pair ``rxbuf_forced_high_frac`` and ``rxbuf_forced_low_frac`` among the columns of the rows ``columns_high`` and ``columns_low``.
     - ``ring_dc`` in ``signoff sim`` of commit ebfec0f and the ``signoff run`` of commit 479ec59 (the forced pad node at 3.28 and 0.02 V at tt, ``Z`` 0.9999996 and 3.9e-8 of VDD). A planted ``Z`` joined to ``c2p``, which the review proposed, is not built.
   * - The Verilog delay of ``Z`` is the table entry at 0.05 pF, where the core load is 0.0535 pF, which reads ``sg13g2_buf_4`` 2.0 to 2.5 ps fast at tt and 3.3 to 3.9 ps at ss.
     - low
     - None. Every Verilog delay of the library is one table entry, never interpolated, so that it lies within its table's range, and the Liberty holds the tables.
     - The rule is stated in ``driverslice/views/verilog.py`` and in the datasheets, which name the load.
   * - Once ``p2c`` is released from the core's transition range nothing bounds it. Ten times the ``p2c`` load moves the edges from 23.7 and 73.7 ps to 68.0 and 105.8 ps and no figure fails.
     - low
     - Each cell's ``p2c`` transition must stay within twice the reference copy's of the same edge. At tt the slice's are 1.24 (rise) and 1.10 (fall) times the reference's.
     - ``tests/test_timing_bench.py``, with each cell just past and just within twice the reference, in both orders, and a reference of zero.
   * - A transient with the kit's ``dantenna`` cannot serve as the reference for its substitute. A 0 to 1.2 V ramp on a 4 by 1.04 um diode at 25 C returns 41.7 fC up to 3 ns and 74.2 fC up to 5 ns, against a depletion charge of 4.18 fC from AC runs integrated over the swing, because the model's soft breakdown (``nbv`` = 48.9) makes the current jump 470 times between 75 and 80 mV of reverse bias and the series resistance then rings at femtosecond steps. At 125 C the run had not ended after 900 s.
     - high
     - The substitute is held to AC runs of the kit's diode across its reverse bias, integrated over the swing, at tt and ss. The transient comparison was removed, and the README says why. ``signoff``'s Liberty check of ``slice_esd2`` ran without a stall.
     - ``tests/test_diode_decks.py`` (3.459 against 3.486 fF at tt, 3.501 against 3.869 fF at ss). The ``signoff run`` of commit fba3ba3 passed ``liberty`` (109 of 109 items) and ``logic`` on every piece that holds ``slice_esd2``.
   * - ``slice_esd2`` leaks 122 nA into ``padres`` at 1.2 V with fast silicon at 125 C (130 nA with 1.32 V on ``padres``), above the 100 nA of ``esd2_leakage``. No corner of the specification puts fast silicon at 125 C. With 16 fingers the leakage falls to 97.7 nA, but the clamp current at ss and -40 C falls to 1.84 mA.
     - medium
     - None to the slice. No finger count meets both 100 nA at ff and 125 C and 2 mA at ss and -40 C, and neither corner is one of the specification's. The datasheet and the README give the hot fast leakage.
     - An ngspice run of the extracted netlist of commit fba3ba3 (122 nA at ``mos_ff``, 125 C; 29 nA at ``mos_tt``, 125 C; 2.30 mA at ``mos_ss``, -40 C), and the datasheet of ``slice_esd2``.
   * - The clamp test is an undervoltage, and the ``dantenna`` adds nothing to it: at -0.8 V the diode carries 1.2 uA of 3.46 mA. Above the supply the slice conducts 1.9 nA at +2.0 V in the models, while the SG13G2 Process Specification gives ``BVDSSN013`` as at least 2.0 V and the pad's own secondary protection holds ``padres`` only near ``iovdd`` plus a diode drop.
     - medium
     - The bench and the datasheet name the case 0.8 V below VSS and credit the current to the nmos. The datasheet states the breakdown margin and that the positive event is not simulated. No +2.0 V figure is printed, because models without snapback would read a few nA there and suggest a protection that they cannot show.
     - ``tests/test_dc_benches.py`` (the diode alone against the whole cell at -0.8 V) and the datasheet of ``slice_esd2``.
   * - The substitute capacitance is taken at the models' nominal temperature. For the 0 to 1.08 V swing at 125 C it stands 9.6% below ngspice's own junction, which puts ``padres`` about 0.37 fF (1.8%) low at ss.
     - low
     - None. The shortfall is stated in ``driverslice/characterise/decks.py`` and in the README with its size.
     - ``tests/test_diode_decks.py``, which holds the substitute within 12% at ss and 1.5% at tt.
   * - The 3 um gates of ``slice_decap`` stop decoupling well above about 1 GHz, and nothing can see it. A pmos finger of 1.75 by 3.0 um has 32.8 kOhm of channel at ss, which with about 70 fF gives RC/12 near 0.19 ns, a roll-off near 0.85 GHz, against about 7 GHz for a 1 um finger of ``sg13g2_decap_8``. The models are quasi-static, so the AC figure is flat to 10 GHz.
     - low
     - The datasheet says that the figure is the 10 MHz capacitance and gives the hand estimate. The gates stay 3 um long, because shorter gates give more of each row to contact strips: by gate length per row the density ratio would fall to about 1.00 with 1.5 um gates and 0.91 with 1 um gates.
     - The datasheet of ``slice_decap``.
   * - The budget row for the routed block gave no number, so no run could fail it. At nine slices the 2-core CI took 32 min 58 s in one run and 20 min 55 s in another. With ``slice_decap`` and ``slice_esd2`` about 8 to 10 minutes more, 17 to 30 minutes are left for the block, and the probe's kit DRC alone took 533 s of one core. The pads are black boxes in the block's sign-off, but spacing and shorts to their metal are still checked, so that saving is not established.
     - high
     - The row gives 15 minutes of wall time on 2 cores for ``make block`` and the block's sign-off together, measured and recorded, and ``make check`` starts ``make block`` beside the tests, which leave one of two cores idle for 6 to 9 minutes.
     - Not built yet. No filed issue builds the routed block; issue 27 builds the OpenROAD columns on small cases only.
   * - With no corner in its limits an IHP block is timed at slow, typical and fast, but CI characterises the slices at tt and ss only. At fast the sign-off finds no slice Liberty, and a flow that repairs typical and slow never repairs hold at fast.
     - high
     - The block is timed at the kit's three corners, CI characterises the slices at ff as well once the block is in CI, and the flow repairs at slow and fast (``CORNERS = slow fast``).
     - Not built yet. Issue 28 adds the ff Liberty and benches under ``make corners``; no filed issue builds the block or puts ff into CI.
   * - The probe's merged GDS broke M2.d 18 times at pins of kit core cells (9 in ``sg13g2_dfrbp_1``, 5 in ``sg13g2_buf_1``) on the 0.48 by 0.42 um tracks with no router violation, so the block's ``drc`` would fail on a rule outside the slices.
     - medium
     - The cause is found and removed in the flow before the block's sign-off enters CI, and until then a pending row gives the count.
     - Not built yet. No filed issue builds the routed block.
   * - The kit's well junction model has no sidewall current, so the tap and rail leakage follows the NWell area alone (15.4 pA/um2 at ss). ``rail_leakage`` allows 0.65 um2, which a single-contact ``ntap1`` in a 0.78 um square NWell meets (0.61 um2, 9.4 pA) and two contacts (0.87 um2, 13.4 pA) do not. A strip across the slice (61.9 um2, 0.95 nA) misses ``rail_leakage`` 95 times while meeting ``tap_leakage`` by 4.8%. The template still called for an ``ntap1`` strip in every slice.
     - medium
     - A strip in every slice that holds pmos, one contact row in ``slice_tap`` and a single contact in ``slice_rail``. ``driverslice.characterise.well`` checks the areas.
     - ``dc_tap`` and ``dc_rail`` in ``signoff sim`` of commit aedf457. ``slice_tap``, with an NWell of 61.92 um2 around its ntap row, leaks 0.950 nA at ss and meets ``tap_leakage``. ``slice_rail`` leaks 0.0106 nA at ss and misses ``rail_leakage``, because the plan's single contact (an Activ of 0.30 um square) is under Act.d, and the least Activ that meets Act.d takes an NWell of 0.85 by 0.81 um (0.6885 um2). The row ``driverslice:spec:rail_leakage`` in ``signoff/pending`` gives the figures. ``make check-well`` holds each deck's well diode to the built NWell (``tests/test_well.py``).
   * - The plan said that OpenROAD's extraction gives no wire to a net that joins a pad only through an abutting feedthrough, but in the probe the router patched every junction with Metal2 and the SPEF held every net that touches a slice. What the timing leaves out is the metal inside the slice, which only the Liberty's pin capacitance carries.
     - low
     - The example compares, for one feedthrough net, the capacitance that the timing uses with that of the net in the extracted merged GDS.
     - Not built yet. No filed issue builds the example block.
