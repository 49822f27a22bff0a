# driverslice

driverslice is a library of KLayout PCells, written in Python with `klayout.db`, that draws the 1.2 V logic between the IHP SG13G2 I/O pads (`sg13g2_io`) and the core. Each cell is a slice exactly one pad pitch wide (80 um). You place a column of slices on the core-side edge of a pad, and the slices carry the pad's core-side signals (`c2p`, `c2p_en`, `p2c`) between the pad and the core. Slices abut the pad, each other in a column, and the slices of the neighbouring pads.

The kit is read from `$PDK_ROOT/ihp-sg13g2` at run time. Nothing of the kit is copied into the repository.

## Set-up on a fresh machine

```
make          # builds every view into build/
make check    # runs the tests and the whole sign-off
```

The first command also installs the package and pytest into the Python that `python3` runs (`pip install -e ".[test]"`), once for each clone, and records that in `build/setup.txt`. `make check` needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs the tests first and then `signoff run` on `signoff/driverslice.toml` (the library) and on `signoff/ring_segment.toml` (the demonstrator) side by side, each given every core, on what was just built. Each run's output is prefixed with its name and kept in `build/logs/`, and `make check` fails when either run fails. `make check` also needs GNU time (`/usr/bin/time`), which prints the wall time and core seconds of every long step, and `doc/ci_budget.rst` gives where the time goes. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists what is not met or not built yet.

`make gds PREFIX=acme_` writes every cell with the prefix (`acme_slice_inv_x4`), the subcells of the array's pieces included, and, after a plain `make`, `make lef verilog lib PREFIX=acme_` writes the CDL, LEF, Verilog and Liberty under the same names (the Liberty from the netlists of the plain build). A prefix that starts with `sg13g2_`, or a name that equals a kit cell, stops the generator.

## Cells

| Slice | Function | Ports |
|---|---|---|
| `slice_inv_x2`, `slice_inv_x4`, `slice_inv_x8` | `Y = !A` | `A` (core edge) and `Y` (pad edge) on the `c2p` column, feedthroughs `c2p_en` and `p2c` |
| `slice_nand2_x2`, `slice_nand2_x4` | `Y = !(A & B)` | `A` (core edge) and `Y` (pad edge) on the `c2p` column, `B` on the `c2p_en` column from edge to edge, feedthrough `p2c` |
| `slice_oen` | `Y = A`, `EN = OE` | `A` (core edge) and `Y` (pad edge) on the `c2p` column, `OE` (core edge) and `EN` (pad edge) on the `c2p_en` column, feedthrough `p2c` |
| `slice_rxbuf` | `Z = PAD` | `PAD` (pad edge) and `Z` (core edge) on the `p2c` column, feedthroughs `c2p` and `c2p_en` |
| `slice_tap` | none | feedthroughs `c2p`, `c2p_en`, `p2c` |
| `slice_rail` | none | feedthroughs `c2p`, `c2p_en`, `p2c` |
| `slice_decap` | none, VDD to VSS capacitance | feedthroughs `c2p`, `c2p_en`, `p2c` |
| `slice_esd2` | none, a clamp from `padres` to VSS | `padres` on the `padres` column of `sg13g2_IOPadAnalog`, from edge to edge |

Every slice has a VSS rail at the pad edge and a VDD rail at the core edge, each under a Metal3 strap that is the LEF power pin, and a VSS and a VDD Metal4 spine at x = 10 um and x = 70 um from edge to edge. The slice height is 19 tracks of 0.42 um (7.98 um). `doc/pad_edges.rst` gives the pad band that sets it, and `doc/design_review.rst` the review of the plan.

`slice_tap` and `slice_rail` hold no pmos, so their NWell covers only their `ntap1`, because its junction to the substrate is their whole supply leakage. In `slice_tap` the `ntap1` is one contact row across the slice in an NWell of 79.38 by 0.78 um, and a second `ptap1` strip in the nmos row is strapped to the VSS rail. `slice_rail` ties its NWell with a single contact. The 0.30 um square Activ that one contact needs is under Act.d (0.09 against 0.122 um2), and `signoff` `drc` reports it, so the Activ is 0.37 by 0.33 um, the size whose NWell (0.85 by 0.81 um, NW.e all round) is the least that the rules allow. `single_tap_size` in `driverslice/primitives.py` finds it from the rule table.

The inverter slices have 2, 4 and 8 fingers like `sg13g2_inv_2`, `_4` and `_8`, with 0.80 um nmos fingers. Their pmos fingers are 1.12 um at x4 and x8 and 1.20 um at x2, sized on the timing bench's sweep at tt and ss: the wire from the drains to the `c2p` column is the same at every drive, so it weighs most on the weakest one, and with 1.12 um pmos fingers `slice_inv_x2` missed `inv_x2_mismatch_kit` (3.33 at tt, 4.31 at ss; 1.20 um gave 0.61 and 0.92 in `signoff sim` runs of the bench). `slice_inv_x8` fits the one template height, as every slice does.

The NAND2 slices are built of units of four fingers, two an input, with 0.92 um nmos and 0.90 um pmos fingers: one unit in `slice_nand2_x2` (like `sg13g2_nand2_2`), two in `slice_nand2_x4`. In each unit the A fingers sit inside the B fingers, so the A gates of a unit share a poly bar between the device rows, and all B gates share a bar above the pmos stack. The pieces of the series node are joined by a Metal2 bar low in the nmos row, and the A bars by Metal1 on their way to the `c2p` column. The nmos fingers of every slice keep pSD.j from the ptap implant, which leaves 0.92 um of the nmos row for a finger.

`slice_oen` drives both of the pad's core-side pins, so that the pad's output switches on and off in step with its data. Each of its two paths is a small inverter driving a large one: the data path stands left of the `c2p` column, and the enable path is drawn by the same code through a mirror at x = 20 um, right of the `c2p_en` column, so the two have the same structure and wiring and differ only in their finger widths. The first stage of each path has one finger of 0.92 um nmos and 1.50 um pmos. The output stages have four fingers, 0.80 and 1.18 um for `Y` and 0.82 and 1.16 um for `EN`, sized on the sweep of `timing_oen` at tt and ss into the loads of that bench rather than the Liberty's pin capacitances (the two load models disagree on which pin is the heavier). Two fingers of 0.80 and 1.20 um in the first stage loaded the core cell that drives the input and raised the mean delay from the source at tt. `slice_oen` stands alone in its column, because a data slice above it would add its own delay to the data path only.

`slice_rxbuf` takes the pad's `p2c`, the output of the pad's `sg13g2_LevelDown`, on `PAD` and drives it into the core on `Z`, so that the core sees a characterised driver at the pad rather than the LevelDown's inverter behind a long route. It is two inverters left of the `p2c` column, drawn by the same code as a path of `slice_oen`, with the output bar across the pmos row so that `Z` leaves at the core edge. The first stage has two fingers of 0.60 um nmos and 1.20 um pmos and the second four of 0.92 and 1.18 um, sized on the sweep of `timing_rxbuf` at tt, ss, sf and fs. The LevelDown's `p2c` rises in about 25 ps and falls in about 75 ps, so the first stage's narrow nmos fingers hold back the rise of `Z`. With 0.55 um fingers the slice met the kit at tt and ss but not at sf, where `Z` rose 4.7% later than it fell against 2.1% for `sg13g2_buf_4`.

`slice_decap` holds two stacks of gate capacitors between its rails: 22 `sg13_lv_nmos` fingers of 0.60 by 3.0 um with their gates on VDD and above them 22 `sg13_lv_pmos` fingers of 1.75 by 3.0 um with their gates on VSS. The pmos stack sits half a finger pitch to the right, so every gate has its own contact on a narrow poly neck in the gap between the rows, and the neck's Metal1 runs straight on to a source strip of the other stack, which holds the other rail. The gap is set by the rules (Gat.c and Gat.b beside the other stack's end caps, then Cnt.e, Cnt.a and Cnt.d for the neck, 0.73 um in all). The stacks run under the three feedthroughs, on Metal1 and below, and each feedthrough keeps the capacitance that it has in `slice_tap` (1.29 and 1.30 fF of wiring on `c2p` in the extracted netlists). Most of the height goes to pmos, because for the same capacitance a pmos gate leaks about a sixth of what an nmos gate leaks (77 and 476 pA/um2 of gate at tt, in ngspice runs of one 1 by 3 um device of each). The 3 um gates leave 11% of each row to the contact strips.

`slice_esd2` is a secondary clamp for the `padres` pin of `sg13g2_IOPadAnalog`, the pad node behind the pad's own `rppd` and protection diodes, for a thin-oxide input in the core. It is drawn for that pad's pin column (Metal2 from x = 57.460 to 57.750 um), so the generator draws it on the template of the analog pad, and its `padres` column runs from edge to edge. Twenty grounded-gate `sg13_lv_nmos` fingers of 0.92 by 0.13 um stand left of the column, their gates joined to their sources on a poly bar, and a `dantenna` of 4.0 by 1.04 um (Activ under `Recog.diode`) stands right of it. When `padres` falls below VSS the nmos drain acts as its source with its gate above it, so the nmos carries almost all of the clamp current, while the diode's forward current is held back by the model's series resistance. The diode keeps a clamp to VSS that does not rest on the nmos gate. Both devices are thin-oxide, so the node must stay between 0 and 1.2 V. The template of the analog pad also keeps the rail vias off that pad's wide `pad` pin (x = 26.105 to 50.875 um), so `slice_esd2` has 27 rail via stacks on each rail where the other slices have 39. The generator draws every slice for its own pad unless `--pad` names one.

The primitives (`mos_stack`, `contact_row`, `tap_strip`, `rail_via_stack`) and the slices are registered as the KLayout library `driverslice` by `driverslice.library.register()`. The generator and the library write each shape once. A box that lies wholly inside another box of its layer, such as a contact row's Metal1 under a longer source strip, is dropped after a slice is drawn, because its deletion would change no merged shape and no check could see it. Dropping it leaves every merged layer as it was.

## Abutment array

`make gds` also writes the abutment array, in which every ordered pair of the built slices, a slice beside itself included, stands side by side once and stacked once. The pieces place the slices that `make gds` has just written to `build/gds/`, read back as files, so the cells that are abutted are the ones that you get. A slice is never drawn again for the array, and a change to a built slice's GDS (a spine cut short at its upper edge, say) reaches every piece that holds it. The pairs are walked as one sequence (an Euler circuit of 122 places for 11 slices), which is cut into pieces of at most 14 places, each starting on the last place of the piece before, so that every pair of the sequence lies inside exactly one piece. Each piece is drawn as a row (`slice_array_row1` to `slice_array_row10`) and as a column (`slice_array_column1` to `slice_array_column10`), nine of 14 places and one of 5, and each is a cell of the sign-off, so the kit's DRC, LVS and the logic check run on it. The slices are placed at the pad pitch read from the kit's LEF, never at their drawn width, so a slice drawn one grid step off the pitch breaks a spacing rule in every row piece. A column piece gets its supplies only through the spines of its slices, and its schematic declares no joined port.

The array is cut because its extraction and its logic check grow faster than its length. With seven slices a single 50-place row took 55 s to extract and a 13-place row 5 s (`signoff extract` on 6 cores), and at eleven slices one row would hold 122 places. In a `signoff run` of commit be0984d limited to the layout, logic and fault checks, DRC, LVS and the logic check of all fifteen cells took 43 s, 10 s and 40 s on 8 cores.

`driverslice/array.py` writes every piece's CDL and Verilog from the sequence, never from the layout, and `make views` copies them to `cells/` and `verilog/`. `make array-config` writes the pieces' ports and input vectors to `signoff/array.toml`, which `signoff/driverslice.toml` includes. Each vector names every input: the enables (`B`, `OE` and the `c2p_en` feedthroughs) high with the other inputs low and high, then the enables low. In a column, the `EN` of a `slice_oen` drives the `c2p_en` net of the slices below it, and the `Z` of a `slice_rxbuf` drives the `p2c` net of the slices above it. In a row every NAND2 then sees all four input pairs. In a column the NAND2s share one enable net and most take `A` from the slice above, so a NAND2 below another NAND2 never sees `A` = 0 with the enable low, and only the rows show the four pairs. The generator prints the pairs that each NAND2 instance sees, and it stops when a NAND2 slice has no row instance that sees all four. With the enables high, each column's chain passes both levels from its top. The walk deals the slices without logic between the logic slices, because in the registry's order the pairs among the four slices without logic follow one another for 17 places, and a piece that holds no output gives the logic check nothing to judge. `driverslice.array` stops when a piece holds no slice with an output. In the build of commit fba3ba3 all 24 row NAND2 instances see the four pairs, and 14 of the 24 column instances do.

## Demonstrator

`make demo` runs `demo/ring_segment.py`, a `klayout.db` script that places eleven kit pads edge to edge and abuts a column of slices on the core-side edge of each. It writes `build/demo/ring_segment.gds` and `build/demo/pad_row.gds`, the same pads without slices. Only the InOut pads have pins on the logic slices' columns, so each logic slice stands on an InOut pad of its own. The analog pad holds `slice_esd2`, which is drawn for its `padres` pin, and the other columns hold only slices without logic.

| Pad | Column, from the pad edge up |
|---|---|
| `sg13g2_IOPadInOut4mA` | `slice_inv_x4` (its `Y` drives the pad's `c2p`), `slice_tap` |
| `sg13g2_IOPadIn` | `slice_tap`, `slice_rail` |
| `sg13g2_IOPadAnalog` | `slice_esd2` (its `padres` is the pad's `padres`, clamped to VSS) |
| `sg13g2_IOPadVdd` | `slice_tap` |
| `sg13g2_IOPadVss` | `slice_rail` |
| `sg13g2_IOPadInOut16mA` | `slice_nand2_x2` (its `Y` drives the pad's `c2p`, and its `B` is the pad's `c2p_en`), `slice_tap` |
| `sg13g2_IOPadInOut16mA` | `slice_inv_x2`, `slice_tap` |
| `sg13g2_IOPadInOut16mA` | `slice_inv_x8`, `slice_tap` |
| `sg13g2_IOPadInOut16mA` | `slice_nand2_x4` (its `B` is the pad's `c2p_en`), `slice_tap` |
| `sg13g2_IOPadInOut16mA` | `slice_oen` (its `Y` drives the pad's `c2p` and its `EN` the pad's `c2p_en`), `slice_tap` |
| `sg13g2_IOPadInOut16mA` | `slice_rxbuf` (its `PAD` takes the pad's `p2c`, and the pad's `c2p` and `c2p_en` run through its feedthroughs), `slice_tap` |

Every InOut pad of the kit loads `c2p` and `c2p_en` with the same `sg13g2_GateDecode`, so a slice sees the same load on each. The new columns stand on `sg13g2_IOPadInOut16mA` rather than `sg13g2_IOPadInOut30mA`: in a trial run of `signoff run signoff/ring_segment.toml` with two 30mA columns, DRC reported 12 `metal1_pin_Offgrid` markers on each 30mA pad, in the bare `pad_row` as in `ring_segment`, from three Metal1 pin boxes off the 5 nm grid inside the pad's clamps (`sg13g2_Clamp_N15N15D` at 2.427, 13.781 to 4.005, 14.069 um, and two in `sg13g2_Clamp_P15N15D`). The kit's 30mA pad therefore fails the kit's own DRC on its own, and a ring that uses it carries those markers whatever stands above it. The nets of a column are named after its pad (`inout16ma_pad`), and a pad that appears again adds its count (`inout16ma_2_pad`, `inout16ma_4_c2p`).

Each column is tied to the pads' supply bands in the 2 um below the pad edge. The VSS spine runs down onto the pad's Metal4 `vss` band, which ends at pad y = 178 um. The VDD spine stops M4.b short of that band and drops to the Metal3 `vdd` band through eight Via3 cuts. No other supply reaches the slices. `slice_esd2` meets the analog pad's core-side `padres` pin by abutment, because its own `padres` column runs from its lower edge to its upper edge, and the column offers that net to the core as the port `analog_padres`. `make check-ring` traces `padres` of `slice_esd2` to the pad's `padres` pin and to the column's core edge, and its short check covers that net as it covers every other. The trace follows labels, so a cut between the clamp's drain bar and its `padres` column would pass it, as would the cuts inside `slice_rxbuf` that the test file lists. Such a cut would leave the nmos off `padres` in the slice's own LVS and `dc_esd2`, but no planted case shows it.

![The ring segment](doc/ring_segment.png)

![The junction of the InOut column and its pad](doc/ring_segment_junction.png)

`make picture` renders both pictures with KLayout. `signoff/ring_segment.toml` (kind analog) checks `ring_segment` and `pad_row` in one run. Its bench `benches/ring_dc.sp` holds `A` of the six logic columns that drive `c2p` at 0 V and then at VDD from one source, with `c2p_en` of every InOut column at VDD (in the `slice_oen` column through its `OE`), so that both NAND2 slices pass `A` and every InOut pad's driver is enabled. `slice_oen` does not invert, so its column is high at the second point and low at the first, and the bench also prints its `EN` at both points. `slice_rxbuf` drives no pad pin, so in its column the same source drives the pad's `c2p` through the feedthroughs, with `c2p_en` high, and the bench reads `Z` at the column's core edge. The level then loops out through the pad's driver and back through its pad node, `sg13g2_LevelDown` and `p2c`, so a `slice_rxbuf` with `Z` or `PAD` cut fails. Because `Z` then equals `c2p` at both points, a second run forces that column's pad node through 1 ohm to the level opposite to `c2p`, against the pad's own driver, and `Z` must follow the pad node. The post script takes that run's pair among the columns. Every supply is fed through the pads' pins. The bench prints each pad's `c2p` net over VDD, and its post script `benches/ring_dc_post.py` prints the least of the high fractions and the greatest of the low ones over the logic columns.

| Figure | Column | Rows of `signoff/ring_segment.limits.toml` |
|---|---|---|
| `y_high_frac`, `y_low_frac` | `slice_inv_x4` | `data_high`, `data_low` |
| `nand2_high_frac`, `nand2_low_frac` | `slice_nand2_x2` | none |
| `inv_x2_high_frac`, `inv_x2_low_frac` | `slice_inv_x2` | none |
| `inv_x8_high_frac`, `inv_x8_low_frac` | `slice_inv_x8` | none |
| `nand2_x4_high_frac`, `nand2_x4_low_frac` | `slice_nand2_x4` | none |
| `oen_high_frac`, `oen_low_frac` | `slice_oen` | none |
| `rxbuf_high_frac`, `rxbuf_low_frac` (`Z`, not `c2p`) | `slice_rxbuf` | `rxbuf_high`, `rxbuf_low` |
| `rxbuf_forced_high_frac`, `rxbuf_forced_low_frac` (`Z`, with the pad node forced opposite to `c2p`) | `slice_rxbuf` | through the post script |
| `least_high_frac`, `greatest_low_frac` | every logic column | `columns_high`, `columns_low` |

The schematics `demo/ring_segment.cdl` and `demo/pad_row.cdl` include the kit's `sg13g2_io.spi` and join `iovss` to `vss`, because both tap the same substrate. LVS of both cells fails on fifteen antenna diodes inside the kit's pads, the gate diodes of the clamps of the InOut pads and of the `nclamp` of `sg13g2_IOPadVdd`, whose areas differ between the kit's netlist and its layout. The kit's `sg13g2_io.cdl` gives the layout's areas, but it writes each `rppd` as an R element with `$[res_rppd]`, which `signoff` refuses as an ideal element, so the schematics keep the `.spi`. These items stand in `signoff/pending`, and `make check-ring` checks the pad junctions in their place.

## Own checks

| Command | Fails when |
|---|---|
| `make check-rails` | a strap crossing (Metal3 strap over a Metal1 rail, or Metal4 spine over a Metal3 strap, of the same net) or a tap strip of any slice or piece of the array holds a Via1, Via2, Via3 or Cont count other than `tests/cases/rail_vias.csv` gives |
| `make check-lef` | a power pin is on a layer other than Metal3, a signal pin is off its pin column, or the size is not the pitch by the library's height |
| `make check-repro` | two generations into two folders give GDS files that are not byte-identical, the demonstrator's too |
| `make check-well` | the well diode of `benches/dc_tap.sp` or `benches/dc_rail.sp` differs in area or perimeter from the NWell of the built slice, or that NWell grows past the one contact row of `slice_tap` or the single contact of `slice_rail` |
| `make check-ring` | a DRC marker of `ring_segment` has no twin in `pad_row` or lies within 2 um of a slice, a slice pin or supply misses its pad pin or band, an open pin of a column's top slice misses the column's core edge, or the merged metal joins two different nets (`iovss` to `vss` is the only permitted join) |
| `make gds` | the prefix starts with `sg13g2_`, or a written name equals a cell of `sg13g2_stdcell`, `sg13g2_io`, `sg13g2_pr` or `sg13g2_sram` |

`make checks` runs the first four, and `make check` runs them between the tests and the sign-off. `make check-ring` reads the report of the last `signoff run signoff/ring_segment.toml`, so `make check` runs it last. The rail-via check also reads the merged ring from 2 um below the pad edge up, against `tests/cases/ring_vias.csv`, so the Via3 cuts of the supply ties are counted too. Activ under `Recog.diode` is a diode (the `dantenna` of `slice_esd2`) and not a tap, and any other Activ without a gate that is neither a ptap nor an ntap stops the check. The table of expected cuts was written by `python3 -m driverslice.checks.rail_vias --write` from a clean build, and its counts must never be taken from the template. After a change that moves a via or a tap on purpose, you write it again and read the change in the diff. `make check-rails RAIL_TABLE=FILE` reads the slices and pieces against another table of the same form, as the prefix tests do for a build of three slices. The planted faults of `tests/faults/` are listed as `[[fault]]` in `signoff/driverslice.toml`, and `signoff run` applies each to a copy of the project.

## Views

| View | Path | Made by |
|---|---|---|
| Schematic | `cells/SLICE.cdl` | written by hand, except the array's pieces (`slice_array_row1.cdl` and so on), which `make gds` writes from the pair sequence |
| GDS | `build/gds/SLICE.gds` | `make gds` |
| LEF | `lef/SLICE.lef` | `make lef`, then `make views` copies it here |
| Liberty | `lib/driverslice_tt.lib`, `lib/driverslice_ss.lib` | `make lib` (own ngspice characterisation), then `make views` |
| Verilog | `verilog/SLICE.v` | `make verilog` from the CDL and the committed typical Liberty, then `make views` |

`make lib` characterises every slice with the project's own ngspice runs on the netlists that `signoff extract` writes, at tt (`mos_tt`, 1.20 V, 25 C) and ss (`mos_ss`, 1.08 V, 125 C). `make corners` adds ff, sf and fs. The tables are 7 by 7, over input transitions of 0.01 to 1.0 ns and loads of 2 to 160 fF, with the delay and slew thresholds of the kit's `sg13g2_stdcell` Liberty (50% delay, 20 to 80% slew). Each ngspice run is one process with one thread and its own folder, on a pool of workers that defaults to the core count. A run covers one arc at one input transition and sweeps the seven loads, so the two corners take 176 runs for the nine slices. The library also holds the pin capacitances, the leakage of every input state and the internal energy of every arc.

The power figures follow the kit's `sg13g2_stdcell` Liberty, so that a power report treats a slice and a kit cell alike. `cell_leakage_power` is the mean over the input states, and a cell without logic inputs gets its one operating point and no `leakage_power` group. The internal energy of an output edge is the supply voltage times the mean of the charge drawn from VDD and the charge that flows into VSS over the edge's window, each beyond its standing current, less half C V of the load times the output's swing. An input that is held during the arc counts with the rail at its level, so `A` on the `B` arc of `slice_nand2_x2` counts with VDD and a feedthrough held at 0 V counts with VSS. Its source moves charge through the gate capacitance while the output switches, and no power tool pays for that charge elsewhere, because the held net never toggles. The load's charge passes through VDD on a rise and through VSS on a fall, so the mean holds half of it on either edge, and the two edges add up to the cycle's supply energy less C V squared. The swing is measured at both ends of the window, and the output must lie within 0.01% of VDD of its rails there, because the standing current is read at the window's end. A stack node that charges by subthreshold current never settles, and it leaves the rise of the `B` arc of `slice_nand2_x2` at ss about 0.1 fJ (2.5%) below a run with a 30 ns window. A negative edge stops the run, because it points to a broken measure.

`tests/test_characterise.py` characterises the kit's `sg13g2_inv_4` at 0.0966 ns and 1 and 93.6 fF, and both arcs of `sg13g2_nand2_2` at 0.0186 ns and 1 and 46.8 fF, and holds each edge within 35% of the kit's table. It also adds 10 fF from `Y` to VSS inside `sg13g2_inv_4`, which must raise the rise edge by C V squared (14.4 fJ, within 5%) and move the fall edge by less than 1 fJ, so that a swapped edge fails. These tests read `build/extracted`, so `make test` runs `make extract` first.

The Verilog models carry `specify` delays taken from the typical Liberty. Each is the table entry at the input transition nearest 0.1 ns and the load nearest the `c2p` pin of `sg13g2_IOPadInOut4mA` in the kit's typical `sg13g2_io` Liberty (27.6 fF), because that pin is what a slice drives. The entry is never interpolated.

A feedthrough is one wire from edge to edge. Its views declare it an input, so that the logic check drives it rather than waiting for a level from it.

## Timing benches and datasheets

`benches/timing.py` is a command bench that `signoff run` starts at every corner for `timing_inv_x2`, `timing_inv_x4`, `timing_inv_x8`, `timing_nand2_x2`, `timing_nand2_x4` and `timing_oen`. Its deck holds the slice's extracted netlist beside the extracted netlist of its kit counterpart (`sg13g2_inv_2`, `sg13g2_inv_4`, `sg13g2_inv_8`, `sg13g2_nand2_2`, and for `slice_nand2_x4` two `sg13g2_nand2_2` in parallel on the same nets, because the kit has no NAND2 of that drive; the deck and the bench's output say so). Each input of each cell has a driver of its own, the same for the slice and its kit counterpart, all drivers take one source, and each cell drives the pad's own `sg13g2_GateDecode` from the kit's `sg13g2_io.spi`, with its `iovdd` at 3.3 V (tt) or 3.0 V (ss). The whole pad is not the load, because ngspice stalls on its output stage.

The source edge is swept over 170, 400 and 650 ps (0 to 100%), and each driver is sized for the input that it drives, so that every input sees 20 to 80% transitions of about 30 to 130 ps at tt and ss, the range that a core cell gives a pad-side input. The table gives the least and greatest transition of each input over the sweep, slice and kit counterpart together, in the `signoff run signoff/driverslice.toml` whose inputs equal the files of commit b8d79cd.

| Input | Driver | Transitions at tt (ps) | Transitions at ss (ps) |
|---|---|---|---|
| `A` of `slice_inv_x2` and `sg13g2_inv_2` | `sg13g2_inv_1` | 35 to 107 | 41 to 124 |
| `A` of `slice_inv_x4` and `sg13g2_inv_4` | `sg13g2_inv_2` | 35 to 108 | 40 to 122 |
| `A` of `slice_inv_x8` and `sg13g2_inv_8` | `sg13g2_inv_4` | 36 to 117 | 40 to 129 |
| `A` of `slice_nand2_x2` and `sg13g2_nand2_2` | `sg13g2_inv_1` | 36 to 103 | 42 to 120 |
| `B` of `slice_nand2_x2` and `sg13g2_nand2_2`, with the pad's `c2p_en` | `sg13g2_inv_8` | 33 to 106 | 38 to 120 |
| `A` of `slice_nand2_x4` and two `sg13g2_nand2_2` | `sg13g2_inv_2` | 36 to 102 | 41 to 118 |
| `B` of `slice_nand2_x4` and two `sg13g2_nand2_2`, with the pad's `c2p_en` | `sg13g2_inv_8` | 34 to 111 | 39 to 126 |
| `A` of the enable path's `sg13g2_buf_4` | `sg13g2_inv_1` | 32 to 89 | 38 to 105 |
| `A` and `OE` of `slice_oen` and `A` of each of its two `sg13g2_buf_4` (run of commit 974323b) | `sg13g2_inv_1` | 32 to 96 | 38 to 112 |
| `PAD` of `slice_rxbuf` and `A` of `sg13g2_buf_4`, each on the `p2c` of its own LevelDown copy (run of commit 479ec59) | the pad's `sg13g2_LevelDown` | 23 to 32 rising, 73 to 76 falling | 34 to 45 rising, 115 to 119 falling |

The bench prints every input transition. It stops when one lies outside 25 to 135 ps, or when an input's transitions over the sweep do not reach below 50 ps and above 85 ps. Mismatch and delay change per mV run from each cell's own input to the pad pin, so that the driver's own rise and fall difference stays out of them. The mean delay runs from the source, so that a cell with more input capacitance pays for it through its driver. Each figure is a magnitude, the delay change per mV comes from runs at VDD and 10 mV above it, and each row of the specification takes the worst of each cell over the three edges. A kit ratio is the slice's worst over the kit cell's worst, because a ratio taken at one edge can be tuned to that edge.

An inverter slice passes the enable through its `c2p_en` feedthrough, so its skew is taken from the source against an `sg13g2_buf_4` enable path, the same for both cells. It is the largest difference between a data arrival and an enable arrival over the four pairs of edges. Because the enable path is fixed, a slower cell can show less skew, so the datasheet prints the mean delay beside it. In a NAND2 column the enable is `B` itself, so the skew of a NAND2 slice is its `B` to `Y` delay with `A` high, the larger of the two edges. `B` also carries the pad's `c2p_en` input (about 34 fF), and the bench prints when `B` reaches it, so that a cell whose `B` switches the output quickly but arrives late shows there. The runs for mismatch and delay change hold `B` high. Each bench makes six ngspice runs, one thread each. `signoff run` starts one bench run a core, up to the bench runs of the configuration (8 together on 8 cores and 2 on 2 cores, seen in sign-off runs of commits fe00e68 and be0984d), so a bench's pool defaults to its share of the cores, which is one worker while the runs outnumber the cores (`--workers` sets it).

Each deck runs its transient once, with the settings that the time-step study chose: ngspice lengthens its step up to 20 ps between edges, with `reltol=1e-5` and `trtol=0.1` (`.tran 1p STOP 0 20p`). The study (`python3 benches/step_study.py --workers 4 --fetch`, written to `doc/bench_resolution.rst`) runs every bench at tt and ss with each candidate setting and compares every printed figure with a reference deck at a largest step of 0.25 ps and `reltol=1e-5`. A figure must lie within 1% of the reference's figure, or within 1% of its row's bar where that is larger (8% for a mismatch, 1.0 for a kit ratio). The chosen setting keeps every figure within 0.51 of its tolerance, and its dearest deck costs 13.8 core seconds (`timing_nand2_x4` at tt). A forced 1 ps step also passes but costs up to 40 s a deck, and a forced 2 ps step fails on the kit ratio of two small mismatches (`mismatch_kit_ratio` of `timing_inv_x2`, 1.54 times its tolerance). Up to commit 2de5571 the deck's control block ran the transient a second time after batch mode's own run, which doubled the cost of every deck.

| Slice against its kit counterpart, worst of three edges at tt | Mismatch (%) | Delay change (ps/mV) | Mean delay from the source (ps) | Skew (ps), for a NAND2 its `B` to `Y` delay |
|---|---|---|---|---|
| `slice_inv_x2` / `sg13g2_inv_2` | 1.10 / 1.81 | 0.107 / 0.107 | 195 / 184 | 27.8 / 31.6 |
| `slice_inv_x4` / `sg13g2_inv_4` | 0.71 / 3.89 | 0.089 / 0.091 | 167 / 163 | 48.0 / 50.4 |
| `slice_inv_x8` / `sg13g2_inv_8` | 2.41 / 6.23 | 0.080 / 0.082 | 154 / 152 | 58.2 / 59.8 |
| `slice_nand2_x2` / `sg13g2_nand2_2` | 0.39 / 36.5 | 0.135 / 0.158 | 208 / 200 | 104 / 104 |
| `slice_nand2_x4` / two `sg13g2_nand2_2` | 2.27 / 33.4 | 0.105 / 0.118 | 177 / 174 | 76.0 / 83.8 |
| `slice_oen` / one `sg13g2_buf_4` a path (run of commit 974323b) | 3.06 / 16.9 | 0.166 / 0.180 | 208 / 202 | 0.36 / 0.60 |
| `slice_rxbuf` / `sg13g2_buf_4`, from the reference `p2c` (run of commit 479ec59) | 2.45 / 3.85 | 0.193 / 0.219 | 105 / 117 | 103 / 90.4 |

These figures come from the `signoff run signoff/driverslice.toml` whose inputs equal the files of commit b8d79cd, the run of the datasheets, which also give ss. Every binding row of the five slices is met at tt and ss; the closest are `inv_x2_dvdd_kit` (0.997 at tt), `inv_x8_dvdd_kit` (0.985) and `inv_x4_dvdd_kit` (0.983), and `inv_x2_mismatch_kit` at ss (0.921). The stretch rows `inv_x2_delay_kit` (1.059 at tt), `inv_x4_delay_kit` (1.024), `inv_x8_delay_kit` (1.016), `nand2_x2_delay_kit` (1.040), `nand2_x4_delay_kit` (1.022) and `nand2_x2_skew_kit` (1.001) are missed, which the datasheets print. The slices' inputs carry more capacitance than the kit cells' (`A` of `slice_nand2_x2` 7.15 fF in the project's Liberty against 5.59 fF in the kit's at tt), and their drivers pay for it in the mean delay. The slices take the kit cells' structure with other widths. The inverter slices have 0.80 um nmos fingers where the kit's inverters have 0.74 um, and the NAND2 slices 0.92 um nmos and 0.90 um pmos fingers where `sg13g2_nand2_2` has 0.72 and 1.12 um, so that rise and fall are balanced over the sweep. With 1.00 um pmos fingers, `slice_nand2_x2` missed `nand2_x2_mismatch` at ss (9.99% against 8%, in a `signoff sim` of the bench with a 150 ps first edge). `make datasheets` writes `doc/datasheets/SLICE.md` for the seven logic slices and for `slice_decap` and `slice_esd2` from the last sign-off run, with every bench figure at each edge beside the kit counterpart's, the input capacitances, the specification rows with their status and pictures of the layout. The pages of the logic slices now committed come from the run of commit 479ec59, and each page names its run.

`timing_oen` puts `slice_oen` alone into one `sg13g2_GateDecode`, `Y` on its `core` input and `EN` on its `en` input, and each net also carries the wiring capacitance of the pad's own net: 4.74 fF on `c2p` and 5.97 fF on `c2p_en`. `make pad-load` (`python3 -m driverslice.characterise.pad_load`) measured them at tt on the extracted `sg13g2_IOPadInOut16mA` with its driver disabled, by AC runs at 10 MHz and 1 GHz and by a charge run, as the pad less the same netlist without that net's capacitors. The methods agree within 0.6%, and the `sg13g2_IOPadInOut4mA` gives the same. With both inputs switching together, a net then loads the slice with 33.7 fF (`c2p`) and 40.0 fF (`c2p_en`) at tt, by charge over swing. The kit's `sg13g2_GateDecode` netlist draws about 7.5 fF more on each pin than the decoder of the extracted pad, whose devices carry no allowance for layout, so both loads are heavier than the pad's own by about the same amount. Its kit counterpart is one `sg13g2_buf_4` in each path on the same loads in the same deck. Both paths of each cell take drivers from the one source, so the skew is the arrival of `Y` less the arrival of `EN`, rising and falling, the larger magnitude, and mismatch and delay change are the worse path's. In the `signoff run` of commit 974323b the skew is 0.36 ps at tt and 0.64 ps at ss against 0.60 and 0.94 ps for the two `sg13g2_buf_4`, which see the difference of the loads alone. A `signoff sim` with the other corners added to a scratch configuration gave 0.35 ps at sf and 0.37 ps at fs. At ff the bench stops at its span check, because the sweep's input transitions run only from 31 to 80 ps there, and the skew from the same six decks is 0.26 ps. The stretch row `oen_delay_kit` is missed (1.030 at tt), because `slice_oen`'s inputs carry 4.85 fF against 3.70 fF for `sg13g2_buf_4`. The chosen time step was checked on `timing_oen` too, by `python3 benches/step_study.py --workers 4 --benches timing_oen --candidates tmax_20ps_reltol_1e-5_trtol_0p1 --fetch` on commit f421e7d with its page written outside the repository, so that `doc/bench_resolution.rst` keeps the study of the five other benches: its largest error share is 0.477 and its dearest deck costs 5.7 core seconds.

`timing_rxbuf` drives `PAD` of `slice_rxbuf` and `A` of `sg13g2_buf_4` each from its own copy of the pad's `sg13g2_LevelDown`, whose pad node takes the source at the corner's pad supply (3.3 V at tt, 3.0 V at ss), so the sweep is that of the pad node. Each copy's `p2c` carries 5.14 fF, the wiring of the pad's own `p2c` net, which `make pad-load` measured on both extracted InOut pads by AC runs at both pad levels and by the charge through a probe on the net's capacitors, all within 0.3% of the net's extracted capacitors. The kit's LevelDown netlist draws 1.1 to 1.6 fF more at `p2c` than the extracted pad's own devices. Each cell drives the `D` input of an `sg13g2_dfrbp_1` behind 51.92 fF, a 300 um route at the signal wire capacitance of the OpenROAD flow's ihp-sg13g2 platform (0.173072 fF/um), lumped at the output. A pad's input net runs from the ring across the core's margin to a synchroniser, about that far in a small core. The same load, 53.5 fF with `D`, sets the Verilog delay of `Z`, read at the 50 fF grid point.

In every copy of the LevelDown each diode of the pad's `sg13g2_SecondaryProtection` is replaced by its depletion capacitance, charge over swing from 0 V to the pad supply of reverse bias, computed from the kit's diode model cards by `driverslice/characterise/leveldown.py` (1.47 fF for the `dantenna` and 2.19 fF for the `dpantenna` at 3.3 V). With the kit's diodes, ngspice stops with "Timestep too small" about 0.6 ns after every fall of the pad node, at every tolerance, integration method and largest step that was tried, because the `dantenna` area model combines a 0.7 us transit time, a series resistance and a soft breakdown. The IHP Open PDK's issue "SG13G2_IOPad ngspice transient trouble with diode instance" reports the same failure. The diodes stay reverse-biased while the pad node stays within its rails, and the copy leaves out their leakage and about 6% of the `dantenna`'s charge, which ngspice adds by the transit time on reverse bias. A third copy with the wiring alone gives the reference `p2c`, from which the mean delay and the skew run, so that the LevelDown's own delay, which both cells share, stays out of the kit ratios. Taken from the pad node, the delay ratio of `sg13g2_buf_1` in place of the slice read 1.11, where its own delay is 1.73 times that of `sg13g2_buf_4`. The `p2c` edges follow the LevelDown's output stage rather than the source, so they are held within twice the reference's instead of the core's range. Mismatch and delay change per mV run from `p2c` to `Z`. A receive buffer has no enable of its own, so its skew against the fixed enable path is its delay against a fixed arrival, and the faster slice misses the stretch row `rxbuf_skew_kit` (1.14 at tt, 1.18 at ss). Every other row is met at tt and ss: `rxbuf_mismatch` 2.45% and 4.45%, `rxbuf_mismatch_kit` 0.637 and 0.833, `rxbuf_dvdd_kit` 0.879 and 0.874, and the stretch row `rxbuf_delay_kit` 0.892 and 0.891. `signoff sim` of the bench on commit 1580a13, before the reference copy, with sf and fs added in a scratch configuration gave mismatch kit ratios of 0.757 at sf and 0.688 at fs. At ff the bench stops at its span check, because the enable path's input transitions run only from 29 to 75 ps there.

`PAD`'s Liberty capacitance is the charge that a copy of the LevelDown hands into it over its swing, its pad node on the same ramp as the other pins at the pad's swing. At tt it is 6.11 fF, and an ideal ramp on the pin gives 6.11 fF too (`tests/test_rxbuf_pins.py`).

`tests/test_timing_second.py` runs the inverter bench at tt and, apart from it, the same circuit at the first edge with its waveforms measured in Python. The two agree within 0.1 ps on every delay and transition and within 10% on the delay change per mV. It does the same for `timing_oen`, whose skew and mean delay at the first edge agree with the second run within 0.1 and 0.2 ps, and for `timing_rxbuf`, whose delays from `p2c` and from the reference agree within 0.1 ps for both cells.

The supply benches `benches/dc_tap.sp` and `benches/dc_rail.sp` print the VDD to VSS current of the two slices without logic. Magic extracts no well diode, so each bench adds the junction of the slice's NWell (at VDD) over the substrate (at VSS) with the kit's `dsub_2kv_mod`, the model that the kit's own `diodevdd_2kv` uses for that junction, sized by the merged NWell area and perimeter that `python3 -m driverslice.characterise.well` measures on the slice's GDS (61.9164 um2 and 160.32 um for `slice_tap`, 0.6885 um2 and 3.32 um for `slice_rail`). `make check-well` and `tests/test_supply_benches.py` hold both decks to the built GDS, and the test also holds the current to a hand calculation from the model's saturation current. The model has no sidewall current, so the leakage follows the area alone, 15.35 pA/um2 at ss. The decks lower gmin to 1e-18 S, because ngspice's default puts 1.2 pA across the junction at 1.2 V, 155 times the current of `slice_tap` at tt. In `signoff sim` runs of the decks of commit aedf457, `dc_tap` prints 7.74e-6 nA at tt and 0.950 nA at ss, within `tap_leakage` (at most 1 nA). `dc_rail` prints 8.72e-8 nA at tt, of which gmin's 1e-18 S carries 1.4%, and 0.0106 nA at ss, which misses `rail_leakage` (at most 0.01 nA, or 0.65 um2 of NWell) and stands in `signoff/pending`. The extracted netlists of the logic slices hold no well diode either, so their Liberty leakage leaves this junction out.

`benches/dc_decap.py` is a command bench that puts the extracted `slice_decap` and `sg13g2_decap_8` in one deck, each on its own supply source at the corner's VDD. Magic extracts no well diode, so each cell gets its NWell over the substrate in the kit's `dsub_2kv_mod`, which the bench sizes from the merged NWell that `driverslice.characterise.well` measures on the built GDS and on the kit's standard-cell GDS (232.5834 and 9.2928 um2). Each cell's area comes from its LEF SIZE, so `make test` builds the LEF first. The capacitance is the susceptance of an AC run at 10 MHz, which reads the same from 100 kHz to 1 GHz, and the leakage comes from an operating point. The bench prints each cell's capacitance, density, leakage and leakage per pF, then the two kit ratios. In `signoff sim` runs of the bench at tt `slice_decap` gives 1957 fF (3.07 fF/um2) and 29.5 nA, and `sg13g2_decap_8` gives 36.2 fF (2.85 fF/um2) and 0.65 nA. `decap_density_kit` reads 1.076 at tt and 1.075 at ss (at least 1.0), and `decap_leakage_kit` 0.834 and 0.682 (at most 1.0). `tests/test_dc_benches.py` holds both capacitances to 0.80 to 1.00 of Cox times the gate area, with the gate oxides of the SG13G2 Process Specification, 2.16 Layer Thickness Values (2.65 nm for nmos and 2.45 nm for pmos). They come to 0.913 and 0.925, because the kit's model adds a quantum correction and poly depletion in series with the oxide.

`benches/dc_esd2.sp` is a plain deck that holds the extracted `slice_esd2` with VDD at the corner's supply. It sets `padres` to 1.2 V and prints `leakage_na`, the current into `padres`, then sets `padres` 0.8 V below VSS and prints `clamp_ma`, the current that the cell returns into the pad node. Both figures are signed, so a reversed sense reads negative. The deck lowers gmin to 1e-18 S, because ngspice's default puts 1 pS across each of the dantenna's three junctions, which adds 3.6 pA at 1.2 V, about 3% of the leakage at ff. In `signoff sim` runs the leakage is 0.508 nA at tt and 4.11 nA at ss (at most 100 nA), and the clamp current is 3.44 mA at tt and 4.70 mA at ss (at least 2 mA). With the ff corner (`mos_ff`, 1.32 V, -40 C) added in a scratch configuration they are 0.121 nA and 4.42 mA. The grounded-gate nmos carries almost the whole clamp current, because the dantenna alone carries 1.2 uA at the same bias. `tests/test_dc_benches.py` holds the dantenna's forward current at 0.45 V and 27 C within 3% of a hand calculation from the kit's saturation currents (3.195e-11 A simulated against 3.155e-11 A). The positive event is not simulated, because a grounded-gate nmos conducts above its supply only by snapback, which the kit's models do not hold, and `signoff` does not judge voltages across devices.

The kit's `dantenna` stops ngspice in transients that ramp its reverse bias (on `slice_esd2`'s pin ramp at ss, 125 C, under every integration method and tolerance that was tried). The characteriser therefore puts each kit antenna diode of a cell into its transient decks as its depletion capacitance over the run's swing, computed from the model cards as for the pad's LevelDown copy, and keeps the diode in the leakage runs. A transient with the kit's diode is no reference either. The design review found that one which does finish returns a charge that depends on its window and reaches ten times the depletion charge, because the model's soft breakdown makes the diode's current jump 470 times between 75 and 80 mV of reverse bias. `tests/test_diode_decks.py` therefore holds the capacitor to AC runs of the kit's diode across its reverse bias, integrated over the swing. The capacitor is taken at the models' nominal temperature and comes to 3.459 fF against 3.486 fF at tt and 3.501 fF against 3.869 fF at ss (125 C), where ngspice also scales the junction and adds the transit-time capacitance of the hotter diode. `padres` is written with 20.8 fF at tt and 21.2 fF at ss, so the shortfall at ss is about 0.37 fF, 1.8% of the pin. For the same reason the array's vectors hold every `padres` net at 0 V, while its other inputs switch. `padres` feeds no logic, and LVS joins it from slice to slice.
