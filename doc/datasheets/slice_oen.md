# slice_oen

`slice_oen` drives the pad's `c2p` pin from `A` and its `c2p_en` pin from `OE`, through two paths of the same structure that are sized for the loads of those pins (`Y = A, EN = OE`). It is one pad pitch wide and abuts the core-side edge of `sg13g2_IOPadInOut4mA`, the other slices of its column and the slices of the neighbouring pads. Its kit counterpart in the timing bench is one `sg13g2_buf_4` in each path.

![Layout of slice_oen](slice_oen.png)

![Devices of slice_oen, between x = 14 and 26 um](slice_oen_devices.png)

## Ports

| Port | Direction | Column | Edge |
|---|---|---|---|
| A | input | `c2p` | core |
| OE | input | `c2p_en` | core |
| Y | output | `c2p` | pad |
| EN | output | `c2p_en` | pad |
| p2c | input | `p2c` | pad to core |
| VDD | supply | Metal3 strap and Metal4 spine | left to right, bottom to top |
| VSS | supply | Metal3 strap and Metal4 spine | left to right, bottom to top |

## Size

| Width (um) | Height (um) | Tracks of 0.42 um | Area (um2) |
|---|---|---|---|
| 80.000 | 7.980 | 19 | 638.4 |

## Liberty

The delays are the entries of `lib/driverslice_CORNER.lib` at 0.1 ns input transition and the load nearest each output's load (`Y` on the pad's `c2p` pin, 27.6 fF in the kit's Liberty, `EN` on the pad's `c2p_en` pin, 25.3 fF in the kit's Liberty), as in the Verilog model.

| Figure | tt | ss |
|---|---|---|
| A capacitance (fF) | 4.85 | 4.69 |
| OE capacitance (fF) | 4.82 | 4.66 |
| p2c capacitance (fF) | 1.27 | 1.27 |
| A to Y rise delay (ps) | 112 | 155 |
| A to Y fall delay (ps) | 115 | 159 |
| OE to EN rise delay (ps) | 112 | 156 |
| OE to EN fall delay (ps) | 114 | 158 |
| Leakage, mean over the input states (pW) | 648 | 3387 |

## Against sg13g2_buf_4

The bench `timing_oen` drives each input of `slice_oen` and of one `sg13g2_buf_4` in each path from a driver of its own (an `sg13g2_inv_1` on `A` and an `sg13g2_inv_1` on `OE`, the same for both cells), all from one source whose edge is swept over three values (edges 1 to 3), and loads each cell with the pad's own `sg13g2_GateDecode`, `Y` on its `core` input and `EN` on its `en` input, each net with the wiring capacitance of the pad's own net (4.74 fF on `c2p` and 5.97 fF on `c2p_en`, measured on the extracted pad). The two nets then load the slice with 33.68 fF and 39.96 fF at tt, by charge over swing with both inputs switching together. The kit's `sg13g2_GateDecode` netlist draws about 7.5 fF more on each pin than the decoder in the extracted pad, so these loads are heavier than the pad's own. The input transitions are measured at the cells' inputs from 20 to 80%. Mismatch and delay change per mV run from the cell's input to the pad pin. The mean delay runs from the source, so that a cell with more input capacitance pays for it through its driver. The delay change per mV comes from runs at VDD and 10 mV above. A row of the specification takes the worst of each cell over the three edges, and a kit ratio is the slice's worst over the kit cell's worst.

Both paths of each cell switch from the one source, so the skew is the arrival of `Y` at the pad's `c2p` less the arrival of `EN` at its `c2p_en`, for the rising and for the falling edge, the larger magnitude. The kit's skew comes from two `sg13g2_buf_4` of the same size on the same two loads, so it shows what the difference between the loads alone does. Mismatch and delay change per mV are the worse of the two paths. The cell stands alone in its column, because a data slice above it would add its own delay to the data path only.

| Pin | slice_oen tt | sg13g2_buf_4 tt | slice_oen ss | sg13g2_buf_4 ss |
|---|---|---|---|---|
| A (fF) | 4.85 | 3.7 | 4.69 | 3.46 |
| OE (fF) | 4.82 | 3.7 | 4.66 | 3.46 |

The slice's input capacitance comes from `lib/driverslice_CORNER.lib` and the kit cell's from the kit's `sg13g2_stdcell` Liberty at the same corner.

At tt:

| Figure | edge 1 slice | edge 1 kit | edge 2 slice | edge 2 kit | edge 3 slice | edge 3 kit | worst slice | worst kit |
|---|---|---|---|---|---|---|---|---|
| A input transition, rise (ps) | 40.9 | 38.2 | 70.3 | 65.4 | 95.6 | 89.4 |  |  |
| A input transition, fall (ps) | 34.2 | 32.4 | 61 | 58.7 | 85 | 82.4 |  |  |
| A to Y rise delay (ps) | 88 | 97.2 | 99.3 | 108 | 109 | 118 |  |  |
| A to Y fall delay (ps) | 87 | 82 | 97.1 | 92.2 | 106 | 101 |  |  |
| Rise and fall mismatch, worse path (%) | 1.54 | 16.9 | 2.66 | 16.2 | 3.06 | 15.3 | 3.06 | 16.9 |
| Delay change, worse path and edge (ps/mV) | 0.128 | 0.143 | 0.146 | 0.161 | 0.166 | 0.18 | 0.166 | 0.18 |
| Mean delay from the source, both paths (ps) | 142 | 141 | 180 | 176 | 208 | 202 | 208 | 202 |
| Skew, Y less EN arrival, larger edge (ps) | 0.202 | 0.578 | 0.291 | 0.586 | 0.36 | 0.595 | 0.36 | 0.595 |
| OE input transition, rise (ps) | 40.9 | 38.2 | 70.2 | 65.4 | 95.4 | 89.4 |  |  |
| OE input transition, fall (ps) | 34.1 | 32.4 | 60.9 | 58.7 | 84.9 | 82.4 |  |  |
| OE to EN rise delay (ps) | 88.3 | 97 | 99.7 | 108 | 109 | 118 |  |  |
| OE to EN fall delay (ps) | 86.9 | 82.6 | 97 | 92.8 | 106 | 102 |  |  |
| A to Y mismatch (%) | 1.07 | 16.9 | 2.25 | 16.2 | 2.68 | 15.3 | 2.68 | 16.9 |
| OE to EN mismatch (%) | 1.54 | 16.1 | 2.66 | 15.4 | 3.06 | 14.6 | 3.06 | 16.1 |

At ss:

| Figure | edge 1 slice | edge 1 kit | edge 2 slice | edge 2 kit | edge 3 slice | edge 3 kit | worst slice | worst kit |
|---|---|---|---|---|---|---|---|---|
| A input transition, rise (ps) | 46.3 | 42.8 | 81 | 75.9 | 112 | 105 |  |  |
| A input transition, fall (ps) | 39.6 | 37.5 | 71.8 | 69 | 102 | 97.9 |  |  |
| A to Y rise delay (ps) | 134 | 149 | 146 | 162 | 159 | 174 |  |  |
| A to Y fall delay (ps) | 132 | 124 | 144 | 137 | 156 | 149 |  |  |
| Rise and fall mismatch, worse path (%) | 1.92 | 18.2 | 2.17 | 16.9 | 2.49 | 15.9 | 2.49 | 18.2 |
| Delay change, worse path and edge (ps/mV) | 0.251 | 0.278 | 0.253 | 0.284 | 0.276 | 0.308 | 0.276 | 0.308 |
| Mean delay from the source, both paths (ps) | 205 | 204 | 257 | 252 | 298 | 291 | 298 | 291 |
| Skew, Y less EN arrival, larger edge (ps) | 0.635 | 0.929 | 0.537 | 0.934 | 0.476 | 0.943 | 0.635 | 0.943 |
| OE input transition, rise (ps) | 46.2 | 42.8 | 80.8 | 75.9 | 112 | 105 |  |  |
| OE input transition, fall (ps) | 39.5 | 37.5 | 71.7 | 69 | 101 | 97.9 |  |  |
| OE to EN rise delay (ps) | 134 | 149 | 147 | 162 | 160 | 174 |  |  |
| OE to EN fall delay (ps) | 132 | 125 | 144 | 138 | 156 | 149 |  |  |
| A to Y mismatch (%) | 1.23 | 18.2 | 1.53 | 16.9 | 1.9 | 15.9 | 1.9 | 18.2 |
| OE to EN mismatch (%) | 1.92 | 17.6 | 2.17 | 16.2 | 2.49 | 15.3 | 2.49 | 17.6 |

| Row | Limit | tt | ss | Status |
|---|---|---|---|---|
| `oen_mismatch` | at most 8 | 3.062 | 2.495 | met |
| `oen_mismatch_kit` | at most 1 | 0.1809 | 0.1369 | met |
| `oen_dvdd_kit` | at most 1 | 0.921 | 0.8964 | met |
| `oen_skew_kit` | at most 1 | 0.6056 | 0.6736 | met (stretch) |
| `oen_delay_kit` | at most 1 | 1.03 | 1.023 | missed (stretch) |
| `oen_skew` | at most 5 | 0.36 | 0.6352 | met |

Misses: `oen_delay_kit` (mean delay of slice_oen over that of its kit counterpart in the same bench).

Every figure on this page comes from the run of `signoff run signoff/driverslice.toml` (signoff 1.6c) whose inputs equal the files of commit 371ae4b. This page was written by `driverslice.views.datasheet`.
