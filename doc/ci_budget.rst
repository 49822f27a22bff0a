CI budget
=========

CI runs ``.ci/run`` on a fresh clone with an empty HOME. It installs ``make`` and GNU time where they are missing and runs ``make check``, which builds every view, runs the tests and the own checks, and then runs ``signoff run`` on ``signoff/driverslice.toml`` and on ``signoff/ring_segment.toml`` side by side, each given every core. CI must end within 60 minutes on 2 cores as well as on 8. GNU time prints the wall time and the core seconds (user and system time of the step and of every process that it waited for) of each long step, and the ``seconds`` of each check in ``build/signoff/NAME/report.json`` give its wall time inside a sign-off run.

Runs
----

Each run is ``HOME=$(mktemp -d) CI=true bash .ci/run`` on a fresh clone, with a copy of the shared folder beside it. The 2-core runs were held to two cores with ``taskset -c 0,1``. Other work ran on the remaining cores during the 2-core runs, and on none during the 8-core run.

=====  =======  ============================  ===========  =======================
Cores  Commit   State                         Wall         Core seconds
=====  =======  ============================  ===========  =======================
2      fe00e68  one 50-place array, 1 ps      52 min 21 s  not measured
2      2817f12  array in pieces, 1 ps         33 min 14 s  3,724
2      fac5933  array in pieces, chosen step  20 min 38 s  2,077
8      fac5933  array in pieces, chosen step  11 min 41 s  2,190
2      30932e7  eight slices, ten pads        28 min 42 s  2,934 in the timed steps
8      6124d5e  eight slices, ten pads        16 min 46 s  3,195 in the timed steps
8      720d3a2  nine slices, eleven pads      17 min 41 s  3,022
2      34918f9  nine slices, eleven pads      32 min 58 s  3,221
8      93aa0cb  eleven slices, eleven pads    25 min 7 s   4,466 in the timed steps
2      b55b8e5  eleven slices, eleven pads    45 min 20 s  4,572 in the timed steps
=====  =======  ============================  ===========  =======================

The run of commit fe00e68 is the one that the issue on the CI budget gives. At that commit one abutment array of 99 slices held the logic check for about 29 minutes on 2 cores, and every bench deck was simulated twice at a forced 1 ps step (the deck's control block ran the transient again after batch mode's own run). In the run of commit 2817f12 the array was in pieces but the benches were not yet changed. From commit 2de5571 on, each deck runs once, and from commit a2f1efd on, at the step that the time-step study chose (``doc/bench_resolution.rst``).

Where the time goes
-------------------

Parts of ``make check`` in the runs of commit fac5933, in seconds. The two sign-off runs overlap, so their wall times do not add up. The short steps (``make lef``, ``check-lef``, the Verilog) are not timed.

==============================================  ==========  =============  ==========  =============
Part                                            2 cores     2 cores        8 cores     8 cores
                                                wall        core seconds   wall        core seconds
==============================================  ==========  =============  ==========  =============
``make gds`` and ``signoff extract``            13          18             8           17
tests (``pytest``, 364 tests, one process)      266         271            240         247
``check-rails`` and ``check-repro``             28          28             26          26
characterisation at tt and ss (``make lib``)    66          127            22          134
demonstrator (``make demo``)                    3           3              5           5
``signoff run signoff/driverslice.toml``        769         767            224         903
``signoff run signoff/ring_segment.toml``       826         828            367         826
``check-ring``                                  14          14             15          15
``.ci/run`` as a whole                          1,238       2,077          701         2,190
==============================================  ==========  =============  ==========  =============

Inside each sign-off run the checks of one phase share the run's cores and report the phase's wall time, so the wall times below show when each check ended, not its cost. The core seconds come from separate runs of one check group each (``signoff run CONFIG --only GROUP`` under GNU time, held to four cores with ``taskset``, on commit 832645a and, for ``spec`` and the ring segment, on commit fac5933). A separate run repeats the start-up and the extraction that the whole run shares, so these add up to more than the whole run.

==============================  ==============  ==============  ==============
Check                           2 cores, wall   8 cores, wall   core seconds
==============================  ==============  ==============  ==============
library ``drc``                 147             119             58
library ``lvs`` and ``pex``     351             17              27
library ``logic``               522             119             103
library ``arcs``                518             112             27
library ``spec`` (benches)      492             154             416
library ``faults``              245             69              371
ring ``drc``                    825             365             607
ring ``lvs`` and ``pex``        309             200             273
ring ``spec`` (``ring_dc``)     667             207             154
==============================  ==============  ==============  ==============

The kit's DRC of the ring segment is the largest single cost, 607 core seconds for nine pads, and on 8 cores the ring segment's run is the last to end. The benches of the library cost 416 core seconds at the chosen step. In the run of commit 2817f12 they cost about 1,940, which is that library run's 2,531 core seconds less the separate costs of its other checks. The tests run in one process, so they cost the same wall time on 2 and on 8 cores.

Eight slices
------------

``slice_oen`` brought the bench ``timing_oen``, two more pieces of the abutment array (ten in all, 65 places), the fault ``oen_arcs_swapped``, whose build characterises the library again at tt, a tenth pad in the ring segment and the second run of the paired bench in the tests. The run of commit 30932e7 on 2 cores, part by part:

==============================================  ==========  =============  ==============
Part                                            wall        core seconds   at seven slices
==============================================  ==========  =============  ==============
``make gds`` and ``signoff extract``            15          21             18
tests (``pytest``, 395 tests, one process)      382         387            271
``check-rails`` and ``check-repro``             32          32             28
characterisation at tt and ss (``make lib``)    107         208            127
``signoff run signoff/driverslice.toml``        1,135       1,171          767
``signoff run signoff/ring_segment.toml``       1,114       1,093          828
``check-ring``                                  17          17             14
``.ci/run`` as a whole                          1,722       not measured   1,238
==============================================  ==========  =============  ==============

The timed steps cost 2,934 core seconds, so both cores were busy for 85% of the wall time. The library's run grew by 404 core seconds. Inside it, the benches ended at 649 s, the logic check at 747 s, and the faults check reported 386 s. The ring segment grew by 265 core seconds with its tenth pad, most of it in the kit's DRC, which ended at 1,111 s.

Nine slices
-----------

``slice_rxbuf`` brought the bench ``timing_rxbuf``, whose six decks each hold three copies of the pad's LevelDown and two flip-flops, four more pieces of the abutment array (fourteen in all, 82 places), an eleventh pad in the ring segment with a second run of ``ring_dc``, and 85 more tests. The parts below come from the 2-core run of commit 34918f9. The 8-core run of commit 720d3a2 differs from it in tests only.

==============================================  ==========  =============  ==============
Part                                            wall        core seconds   at eight slices
==============================================  ==========  =============  ==============
``make gds`` and ``signoff extract``            16          21             21
tests (``pytest``, 480 tests, one process)      540         543            387
``check-rails`` and ``check-repro``             37          36             32
characterisation at tt and ss (``make lib``)    117         228            208
``signoff run signoff/driverslice.toml``        1,221       1,294          1,171
``signoff run signoff/ring_segment.toml``       1,154       1,142          1,093
``check-ring``                                  15          15             17
``.ci/run`` as a whole                          1,978       3,221          1,722 (wall)
==============================================  ==========  =============  ==============

The tests grew most, by 156 core seconds, and they run in one process, so on 2 cores they hold one core for 9 minutes while the other idles. In a separate run on two cores of a busy machine, ``tests/test_ring.py`` alone took 269 s. The library's run grew by 123 core seconds and the ring segment's by 49. On 8 cores the run took 17 min 41 s, of which the tests were 477 s.

Eleven slices, projected at seven
---------------------------------

The projection below was made at seven slices from the core seconds above, each part scaled by what it grows with, before ``slice_rxbuf``, ``slice_decap`` and ``slice_esd2`` were built. The next section gives the measured run.

===========================  ===========  ===================================================  ===========
Part                         7 slices     Grows with                                           11 slices
===========================  ===========  ===================================================  ===========
tests                        271          the slices, about a quarter more                     340
build and own checks         180          arcs (7 to 10) and GDS cells (17 to 35)              260
library ``spec``             416          two timing benches like ``timing_nand2_x4``          670
                                          (about 120 each) and two DC benches
library ``logic``            103          placed slices of the array (99 to 243)               250
library ``drc``, ``lvs``,    85           placed slices of the array                           205
``pex``
library ``arcs``             27           arcs (7 to 10)                                       40
library ``faults``           371          the array's layout checks, and one more fault        750
ring segment                 828          pads and columns (9 to 11)                           1,010
===========================  ===========  ===================================================  ===========

The library's whole run on 2 cores cost 0.76 of the sum of its separate check runs at seven slices (767 against 1,005 core seconds), and the same share is taken at eleven, so the library's run comes to about 1,460 core seconds and the whole of CI to about 3,090. The run of commit fac5933 kept both cores busy for 84% of its wall time (2,077 core seconds in 1,238 s), so eleven slices project to about 1,840 s, 31 minutes on 2 cores. On 8 cores the one-process tests and the ring segment's run set the wall time, and eleven slices project to about 15 minutes.

At eight slices the measured run already costs more than this projection allows for one slice in four. Tests, the ring segment and the library's run each grew by about a third, where the projection gave them a quarter for all four slices. Scaled from the run of commit 30932e7 instead, the three remaining slices add about 500 core seconds to the library's run (one timing bench, two DC benches, the array growing to about 20 pieces and its faults), about 130 to the ring segment (one more pad), about 100 to the tests and 40 to the characterisation. That gives about 3,700 core seconds, or about 36 minutes on 2 cores at the same 85%.

The routed block of the pad ring in OpenROAD is not built yet, so its share is an estimate only. The description of this kind of machine gives 1 to 3 minutes on 8 cores for a small ``ihp-sg13g2`` block through the ORFS flow, and two to three times as long on 2 cores. The kit's DRC of a bare four-sided ring of 16 pads took 405 s on 2 processes in the plan's review, and the block's sign-off adds its own DRC, LVS and timing. The routed block is estimated at 20 to 30 minutes on 2 cores, which puts CI at 56 to 66 minutes there. When a 2-core run or a projection passes 60 minutes, the row ``ci:two_cores`` in ``signoff/pending`` gives the measured time and the parts that exceed. It stands from commit 30932e7 on, because the upper end of that range passes 60 minutes. The kit's DRC of the ring segment and of the block is where the 2-core budget will be decided.

Eleven slices, measured
-----------------------

``slice_decap`` and ``slice_esd2`` brought the benches ``dc_decap`` and ``dc_esd2``, six more pieces of the abutment array (twenty in all, 122 places), ``slice_esd2`` in place of ``slice_rail`` on the analog pad of the ring segment, and 60 more tests. Neither run had the shared folder beside it, so ``lock`` was not applicable in both. The parts below come from the 2-core run of commit b55b8e5, held to cores 0 and 1 with nothing else running on them. The 8-core run of commit 93aa0cb differs from it only in a refactor that leaves every GDS byte-identical.

==============================================  ==========  =============  ==========  =============  ==============
Part                                            2 cores     2 cores        8 cores     8 cores        at nine slices,
                                                wall        core seconds   wall        core seconds   2 cores, wall
==============================================  ==========  =============  ==========  =============  ==============
``make gds`` and ``signoff extract``            25          31             17          29             16
tests (``pytest``, 540 tests, one process)      666         657            676         681            540
``check-rails`` and ``check-repro``             54          53             52          52             37
characterisation at tt and ss (``make lib``)    122         238            33          230            117
demonstrator (``make demo``)                    9           9              11          11             not timed
``signoff run signoff/driverslice.toml``        1,797       2,066          462         2,019          1,221
``signoff run signoff/ring_segment.toml``       1,561       1,497          666         1,423          1,154
``check-ring``                                  20          20             21          21             15
``.ci/run`` as a whole                          2,720       4,572          1,507       4,466          1,978
==============================================  ==========  =============  ==========  =============  ==============

The timed steps kept both cores busy for 84% of the 2-core run. The library's run grew by 772 core seconds. Its checks reported these wall times on 2 cores and on 8 (the checks of one phase share the run's cores, so each shows when it ended): ``drc`` 737 and 255 s, ``lvs`` and ``pex`` 890 and 175 s, ``logic`` 1,294 and 238 s, ``arcs`` 1,043 and 186 s, ``spec`` 1,002 and 210 s, and ``faults`` 499 and 205 s. The twenty pieces of the array set most of that growth, through their DRC, extraction and logic check. ``padres`` is held low in the array's vectors, because the kit's ``dantenna`` stalled the logic check of every piece that held ``slice_esd2`` for over 15 minutes while its bias ramped. The ring segment's run grew by 355 core seconds, which these runs do not explain, because the segment gained no pad and ``slice_esd2`` brings 21 devices where ``slice_rail`` had none. Its ``drc`` ended at 1,226 s on 2 cores. The tests grew by 114 core seconds and still run in one process, so on 2 cores they hold one core for 11 minutes while the other idles.

The library now holds all eleven slices of the plan, and CI takes 45 min 20 s on 2 cores. The routed block of the pad ring in OpenROAD is the part still to come, estimated above at 20 to 30 minutes on 2 cores, which would put CI at 65 to 75 minutes there. The row ``ci:two_cores`` in ``signoff/pending`` gives these figures.

Test time
---------

The tests run in one process, so their time counts in full on 2 cores as on 8. At eleven slices (commit bd15a98) they took 745 s, and three files held 607 s of it. Each case of ``tests/test_ring.py`` traced the whole ring of eleven pads, four cases of ``tests/test_rail_vias.py`` each counted every crossing of the whole build with its array pieces, and one case of ``tests/test_prefix.py`` built and checked the whole library with a prefix. At nine slices (commit 9318d22) they had taken 469 s on the machine that first timed them, and the aim is at most half of that, with no case dropped.

From commit 8f32550 on, the ring trace extracts the merged metal in the ring's hierarchy, so each kit pad is extracted once, and it tells a net inside a pad by the pad's instance. It prints the same lines as the flat trace on the clean ring and on every edited ring of the tests, in 9 s instead of 19 s for the whole ring. The rail-via check counts the cuts on flat copies of the extracted layers and prints the same report, in 12 s instead of 61 s for the whole build and 10 s instead of 27 s for the ring. These times come from one run each.

The tests build the demonstrator once for the session and hand one template to every trace. The ring cases of columns 0, 5 and 9 trace the first two, six and ten columns. The other ring cases still trace all eleven columns, because they name column 10 or count the columns. The rail-via cases that edit a cell read ``slice_inv_x4`` alone against its rows of the committed table, and only the clean case builds the whole library and checks it against the whole table (18 s). The prefix cases share one build of ``slice_inv_x4``, ``slice_tap`` and ``slice_esd2`` with their two array pieces.

Both runs below were made at the same time on one machine with ``python3 -m pytest --durations=0 tests``, each held to a core of its own with ``taskset``. Separate runs on the same machine took 863 s for commit bd15a98 and 340 s for commit 8f32550, so the machine's load moves these figures by up to a sixth.

================================  =========  =========
File                              bd15a98    8f32550
================================  =========  =========
``tests/test_ring.py``            256        135
``tests/test_rail_vias.py``       237        24
``tests/test_prefix.py``          114        32
``tests/test_timing_second.py``   50         58
the other files                   88         91
all tests, in seconds             745        341
================================  =========  =========

The second runs of the timing benches ran the whole bench, six decks, to compare the figures of its first edge. From commit fbef3af on they run only the bench's two decks of that edge, at the supply and 10 mV above it, through the bench's own deck and figure code.

Because the machine's load moves single runs so much, the aim is judged by two runs made side by side on this machine, each held to a core of its own with ``taskset``: commit 9318d22 at nine slices took 689 s (480 passed, 2 expected failures), and commit 4966cb5 at eleven slices took 315 s (575 passed, 2 expected failures), which is 46% of it. The ring tests took 256 and 115 s, the rail-via tests 168 and 22 s, the second runs of the timing benches 119 and 64 s, and the prefix tests 78 and 25 s. The ring tests still trace the whole ring in ten cases, at about 7 s each.

After the repair of the abutment array
--------------------------------------

The array's pieces now place the built slices, ``slice_tap`` and ``slice_rail`` carry a smaller NWell, and the tests take less than half of their former time. The two runs below are ``.ci/run`` on clean clones of commit bdf270f with an empty HOME, one held to cores 0 and 1 and the other to cores 2 to 7 with ``taskset``. They ran side by side, so for the 20 minutes of the shorter run neither had the machine to itself.

==============================================  ==========  =============  ==========  =============
Part                                            2 cores     2 cores        6 cores     6 cores
                                                wall        core seconds   wall        core seconds
==============================================  ==========  =============  ==========  =============
``make gds`` and ``signoff extract``            18          25             12          24
tests (``pytest``, 577 tests, one process)      330         336            333         336
``check-rails`` and ``check-repro``             44          43             42          42
characterisation at tt and ss (``make lib``)    127         238            47          235
demonstrator (``make demo``)                    10          10             8           8
``signoff run signoff/driverslice.toml``        1,350       1,502          547         1,798
``signoff run signoff/ring_segment.toml``       1,224       1,183          715         1,327
``check-ring``                                  8           8              10          9
``.ci/run`` as a whole                          1,914       not summed     1,192       not summed
==============================================  ==========  =============  ==========  =============

CI took 31 min 54 s on 2 cores, against 45 min 20 s at commit b55b8e5. The tests account for 5.5 minutes of the saving, and the two sign-off runs for most of the rest, although neither changed its checks. The earlier 2-core run had the machine to itself, so these figures do not separate the tests' share from the load. With the routed block estimated above at 20 to 30 minutes on 2 cores, CI would take 52 to 62 minutes there, and the row ``ci:two_cores`` in ``signoff/pending`` stands for the upper end.
