# slice_inv_x4

`slice_inv_x4` drives the pad's `c2p` pin with the inverse of `A` (`Y = !A`). It is one pad pitch wide and abuts the core-side edge of `sg13g2_IOPadInOut4mA`, the other slices of its column and the slices of the neighbouring pads. Its kit counterpart in the timing bench is `sg13g2_inv_4`.

![Layout of slice_inv_x4](slice_inv_x4.png)

![Devices of slice_inv_x4, between x = 14 and 23 um](slice_inv_x4_devices.png)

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
| A capacitance (fF) | 13.1 | 12.6 |
| c2p_en capacitance (fF) | 1.18 | 1.18 |
| p2c capacitance (fF) | 1.27 | 1.27 |
| A to Y rise delay (ps) | 70 | 90 |
| A to Y fall delay (ps) | 63 | 82 |
| Leakage, mean over the input states (pW) | 241 | 1243 |

## Against sg13g2_inv_4

The bench `timing_inv_x4` drives each input of `slice_inv_x4` and of `sg13g2_inv_4` from a driver of its own (an `sg13g2_inv_2`, the same for both cells), all from one source whose edge is swept over three values (edges 1 to 3), and loads each cell with the pad's own `sg13g2_GateDecode`. The input transitions are measured at the cells' inputs from 20 to 80%. Mismatch and delay change per mV run from the cell's input to the pad pin. The mean delay runs from the source, so that a cell with more input capacitance pays for it through its driver. The delay change per mV comes from runs at VDD and 10 mV above. A row of the specification takes the worst of each cell over the three edges, and a kit ratio is the slice's worst over the kit cell's worst.

An inverter slice passes the enable through its `c2p_en` feedthrough, so the skew is taken from the source against an `sg13g2_buf_4` enable path behind its own `sg13g2_inv_1`, the same for both cells. It is the largest difference between a data arrival and an enable arrival over the four pairs of edges. Because the enable path is fixed, a slower cell can show less skew, so read it beside the mean delay. `slice_oen` is the slice whose two paths are matched.

| Pin | slice_inv_x4 tt | sg13g2_inv_4 tt | slice_inv_x4 ss | sg13g2_inv_4 ss |
|---|---|---|---|---|
| A (fF) | 13.1 | 11.2 | 12.6 | 10.6 |

The slice's input capacitance comes from `lib/driverslice_CORNER.lib` and the kit cell's from the kit's `sg13g2_stdcell` Liberty at the same corner.

At tt:

| Figure | edge 1 slice | edge 1 kit | edge 2 slice | edge 2 kit | edge 3 slice | edge 3 kit | worst slice | worst kit |
|---|---|---|---|---|---|---|---|---|
| Input transition, rise (ps) | 44.7 | 43.1 | 78 | 75.5 | 108 | 105 |  |  |
| Input transition, fall (ps) | 36.3 | 35.3 | 65.4 | 64 | 92.1 | 90.3 |  |  |
| Rise delay from the input (ps) | 40.3 | 40.1 | 50.5 | 50.3 | 59 | 58.9 |  |  |
| Fall delay from the input (ps) | 40 | 41.5 | 50.6 | 52.3 | 59.1 | 61 |  |  |
| Rise and fall mismatch (%) | 0.71 | 3.38 | 0.222 | 3.89 | 0.129 | 3.64 | 0.71 | 3.89 |
| Delay change, larger edge (ps/mV) | 0.0501 | 0.0515 | 0.0693 | 0.071 | 0.0894 | 0.0909 | 0.0894 | 0.0909 |
| Mean delay from the source (ps) | 98.3 | 96.6 | 138 | 135 | 167 | 163 | 167 | 163 |
| Skew to the enable path (ps) | 48 | 50.4 | 42.4 | 46.3 | 38.9 | 42.2 | 48 | 50.4 |

At ss:

| Figure | edge 1 slice | edge 1 kit | edge 2 slice | edge 2 kit | edge 3 slice | edge 3 kit | worst slice | worst kit |
|---|---|---|---|---|---|---|---|---|
| Input transition, rise (ps) | 50.2 | 47.8 | 87.2 | 84.4 | 122 | 119 |  |  |
| Input transition, fall (ps) | 41.7 | 40.3 | 75.7 | 73.8 | 107 | 105 |  |  |
| Rise delay from the input (ps) | 57.8 | 57.3 | 70 | 69.8 | 81.7 | 81.5 |  |  |
| Fall delay from the input (ps) | 57.8 | 59.9 | 69.9 | 72.4 | 81.4 | 84.2 |  |  |
| Rise and fall mismatch (%) | 0.00045 | 4.32 | 0.263 | 3.67 | 0.347 | 3.28 | 0.347 | 4.32 |
| Delay change, larger edge (ps/mV) | 0.102 | 0.102 | 0.103 | 0.106 | 0.125 | 0.128 | 0.125 | 0.128 |
| Mean delay from the source (ps) | 133 | 131 | 187 | 183 | 230 | 225 | 230 | 225 |
| Skew to the enable path (ps) | 79.8 | 83 | 74.3 | 79.1 | 68.5 | 74.9 | 79.8 | 83 |

| Row | Limit | tt | ss | Status |
|---|---|---|---|---|
| `inv_x4_mismatch` | at most 8 | 0.7098 | 0.3473 | met |
| `inv_x4_mismatch_kit` | at most 1 | 0.1826 | 0.08041 | met |
| `inv_x4_dvdd_kit` | at most 1 | 0.9831 | 0.9721 | met |
| `inv_x4_skew_kit` | at most 1 | 0.9523 | 0.9614 | met (stretch) |
| `inv_x4_delay_kit` | at most 1 | 1.024 | 1.022 | missed (stretch) |

Misses: `inv_x4_delay_kit` (mean delay of slice_inv_x4 over that of its kit counterpart in the same bench).

Every figure on this page comes from the run of `signoff run signoff/driverslice.toml` (signoff 1.6c) whose inputs equal the files of commit 371ae4b. This page was written by `driverslice.views.datasheet`.
