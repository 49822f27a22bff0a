# slice_inv_x8

`slice_inv_x8` drives the pad's `c2p` pin with the inverse of `A` (`Y = !A`). It is one pad pitch wide and abuts the core-side edge of `sg13g2_IOPadInOut4mA`, the other slices of its column and the slices of the neighbouring pads. Its kit counterpart in the timing bench is `sg13g2_inv_8`.

![Layout of slice_inv_x8](slice_inv_x8.png)

![Devices of slice_inv_x8, between x = 11 and 23 um](slice_inv_x8_devices.png)

## Ports

| Port | Direction | Column | Edge |
|---|---|---|---|
| A | input | `c2p` | core |
| Y | output | `c2p` | pad |
| c2p_en | input | `c2p_en` | pad to core |
| p2c | input | `p2c` | pad to core |
| VDD | supply | Metal3 strap and Metal4 spine | left to right, bottom to top |
| VSS | supply | Metal3 strap and Metal4 spine | left to right, bottom to top |

## Size

| Width (um) | Height (um) | Tracks of 0.42 um | Area (um2) |
|---|---|---|---|
| 80.000 | 7.980 | 19 | 638.4 |

## Liberty

The delays are the entries of `lib/driverslice_CORNER.lib` at 0.1 ns input transition and the load nearest each output's load (`Y` on the pad's `c2p` pin, 27.6 fF in the kit's Liberty), as in the Verilog model.

| Figure | tt | ss |
|---|---|---|
| A capacitance (fF) | 25 | 24 |
| c2p_en capacitance (fF) | 1.18 | 1.18 |
| p2c capacitance (fF) | 1.27 | 1.27 |
| A to Y rise delay (ps) | 54 | 72 |
| A to Y fall delay (ps) | 50 | 66 |
| Leakage, mean over the input states (pW) | 482 | 2485 |

## Against sg13g2_inv_8

The bench `timing_inv_x8` drives each input of `slice_inv_x8` and of `sg13g2_inv_8` from a driver of its own (an `sg13g2_inv_4`, the same for both cells), all from one source whose edge is swept over three values (edges 1 to 3), and loads each cell with the pad's own `sg13g2_GateDecode`. The input transitions are measured at the cells' inputs from 20 to 80%. Mismatch and delay change per mV run from the cell's input to the pad pin. The mean delay runs from the source, so that a cell with more input capacitance pays for it through its driver. The delay change per mV comes from runs at VDD and 10 mV above. A row of the specification takes the worst of each cell over the three edges, and a kit ratio is the slice's worst over the kit cell's worst.

An inverter slice passes the enable through its `c2p_en` feedthrough, so the skew is taken from the source against an `sg13g2_buf_4` enable path behind its own `sg13g2_inv_1`, the same for both cells. It is the largest difference between a data arrival and an enable arrival over the four pairs of edges. Because the enable path is fixed, a slower cell can show less skew, so read it beside the mean delay. `slice_oen` is the slice whose two paths are matched.

| Pin | slice_inv_x8 tt | sg13g2_inv_8 tt | slice_inv_x8 ss | sg13g2_inv_8 ss |
|---|---|---|---|---|
| A (fF) | 25 | 22.5 | 24 | 21.1 |

The slice's input capacitance comes from `lib/driverslice_CORNER.lib` and the kit cell's from the kit's `sg13g2_stdcell` Liberty at the same corner.

At tt:

| Figure | edge 1 slice | edge 1 kit | edge 2 slice | edge 2 kit | edge 3 slice | edge 3 kit | worst slice | worst kit |
|---|---|---|---|---|---|---|---|---|
| Input transition, rise (ps) | 46.4 | 45 | 83.5 | 81 | 117 | 114 |  |  |
| Input transition, fall (ps) | 36.5 | 35.9 | 67.4 | 66.7 | 96.6 | 95.8 |  |  |
| Rise delay from the input (ps) | 31 | 30.8 | 40.2 | 40 | 47.4 | 47.3 |  |  |
| Fall delay from the input (ps) | 31.7 | 32.8 | 41 | 42.3 | 48.2 | 49.8 |  |  |
| Rise and fall mismatch (%) | 2.41 | 6.23 | 2.01 | 5.52 | 1.6 | 5.13 | 2.41 | 6.23 |
| Delay change, larger edge (ps/mV) | 0.0412 | 0.0422 | 0.0611 | 0.0621 | 0.0804 | 0.0816 | 0.0804 | 0.0816 |
| Mean delay from the source (ps) | 88.5 | 87.5 | 126 | 124 | 154 | 152 | 154 | 152 |
| Skew to the enable path (ps) | 58.2 | 59.8 | 54.2 | 56.8 | 51.9 | 54.1 | 58.2 | 59.8 |

At ss:

| Figure | edge 1 slice | edge 1 kit | edge 2 slice | edge 2 kit | edge 3 slice | edge 3 kit | worst slice | worst kit |
|---|---|---|---|---|---|---|---|---|
| Input transition, rise (ps) | 50.6 | 48.7 | 90.4 | 87.9 | 129 | 126 |  |  |
| Input transition, fall (ps) | 41.2 | 40.4 | 76.5 | 75.4 | 111 | 109 |  |  |
| Rise delay from the input (ps) | 43.9 | 43.5 | 55.7 | 55.5 | 66.2 | 66.1 |  |  |
| Fall delay from the input (ps) | 45.1 | 46.5 | 56.4 | 58.3 | 66.7 | 68.9 |  |  |
| Rise and fall mismatch (%) | 2.68 | 6.72 | 1.35 | 4.96 | 0.737 | 4.19 | 2.68 | 6.72 |
| Delay change, larger edge (ps/mV) | 0.0798 | 0.0803 | 0.0867 | 0.0885 | 0.11 | 0.112 | 0.11 | 0.112 |
| Mean delay from the source (ps) | 118 | 117 | 171 | 169 | 212 | 209 | 212 | 209 |
| Skew to the enable path (ps) | 94.9 | 97 | 90.6 | 93.8 | 86.6 | 90.8 | 94.9 | 97 |

| Row | Limit | tt | ss | Status |
|---|---|---|---|---|
| `inv_x8_mismatch` | at most 8 | 2.405 | 2.68 | met |
| `inv_x8_mismatch_kit` | at most 1 | 0.3863 | 0.3987 | met |
| `inv_x8_dvdd_kit` | at most 1 | 0.9854 | 0.9835 | met |
| `inv_x8_skew_kit` | at most 1 | 0.9728 | 0.9782 | met (stretch) |
| `inv_x8_delay_kit` | at most 1 | 1.016 | 1.014 | missed (stretch) |

Misses: `inv_x8_delay_kit` (mean delay of slice_inv_x8 over that of its kit counterpart in the same bench).

Every figure on this page comes from the run of `signoff run signoff/driverslice.toml` (signoff 1.6c) whose inputs equal the files of commit 371ae4b. This page was written by `driverslice.views.datasheet`.
