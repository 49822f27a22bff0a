# driverslice

driverslice is a library of KLayout PCells, written in Python with `klayout.db`, that draws the 1.2 V logic between the IHP SG13G2 I/O pads (`sg13g2_io`) and the core. Each cell is a slice exactly one pad pitch wide (80 um). You place a column of slices on the core-side edge of a pad, and the slices carry the pad's core-side signals (`c2p`, `c2p_en`, `p2c`) between the pad and the core. Slices abut the pad, each other in a column, and the slices of the neighbouring pads.

The kit is read from `$PDK_ROOT/ihp-sg13g2` at run time. Nothing of the kit is copied into the repository.

## Set-up on a fresh machine

```
make          # builds every view into build/
make check    # runs the tests and the whole sign-off
```

The first command also installs the package and pytest into the Python that `python3` runs (`pip install -e ".[test]"`), once for each clone, and records that in `build/setup.txt`. `make check` needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs `signoff run signoff/driverslice.toml` on what was just built. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists what is not met or not built yet.

`make gds PREFIX=acme_` writes every cell with the prefix (`acme_slice_inv_x4`), and `make lef verilog PREFIX=acme_` writes the CDL, LEF and Verilog under the same names. A prefix that starts with `sg13g2_`, or a name that equals a kit cell, stops the generator.

## Cells

| Slice | Function | Ports |
|---|---|---|
| `slice_inv_x4` | `Y = !A` | `A` (core edge) and `Y` (pad edge) on the `c2p` column, feedthroughs `c2p_en` and `p2c` |
| `slice_tap` | none | feedthroughs `c2p`, `c2p_en`, `p2c` |
| `slice_rail` | none | feedthroughs `c2p`, `c2p_en`, `p2c` |

Every slice has a VSS rail at the pad edge and a VDD rail at the core edge, each under a Metal3 strap that is the LEF power pin, and a VSS and a VDD Metal4 spine at x = 10 um and x = 70 um from edge to edge. The slice height is 19 tracks of 0.42 um (7.98 um). `doc/pad_edges.rst` gives the pad band that sets it, and `doc/design_review.rst` the review of the plan.

The primitives (`mos_stack`, `contact_row`, `tap_strip`, `rail_via_stack`) and the slices are registered as the KLayout library `driverslice` by `driverslice.library.register()`.

## Views

| View | Path | Made by |
|---|---|---|
| Schematic | `cells/SLICE.cdl` | written by hand |
| GDS | `build/gds/SLICE.gds` | `make gds` |
| LEF | `lef/SLICE.lef` | `make lef`, then `make views` copies it here |
| Verilog | `verilog/SLICE.v` | `make verilog`, then `make views`; functional models without delays |

A feedthrough is one wire from edge to edge. Its views declare it an input, so that the logic check drives it rather than waiting for a level from it.

The supply benches `benches/dc_tap.sp` and `benches/dc_rail.sp` print the VDD to VSS current of the two slices without logic. Magic extracts no well diode from the taps, so these benches see only a device or short between the supplies.
