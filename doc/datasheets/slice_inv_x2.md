# slice_inv_x2

`slice_inv_x2` drives the pad's `c2p` pin with the inverse of `A` (`Y = !A`). It is one pad pitch wide and abuts the core-side edge of `sg13g2_IOPadInOut4mA`, the other slices of its column and the slices of the neighbouring pads. Its kit counterpart in the timing bench is `sg13g2_inv_2`.

![Layout of slice_inv_x2](slice_inv_x2.png)

![Devices of slice_inv_x2, between x = 14 and 23 um](slice_inv_x2_devices.png)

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
| A capacitance (fF) | 7.31 | 7.05 |
| c2p_en capacitance (fF) | 1.18 | 1.18 |
| p2c capacitance (fF) | 1.27 | 1.27 |
| A to Y rise delay (ps) | 90 | 119 |
| A to Y fall delay (ps) | 82 | 108 |
| Leakage, mean over the input states (pW) | 125 | 655 |

## Against sg13g2_inv_2

The bench `timing_inv_x2` drives each input of `slice_inv_x2` and of `sg13g2_inv_2` from a driver of its own (an `sg13g2_inv_1`, the same for both cells), all from one source whose edge is swept over three values (edges 1 to 3), and loads each cell with the pad's own `sg13g2_GateDecode`. The input transitions are measured at the cells' inputs from 20 to 80%. Mismatch and delay change per mV run from the cell's input to the pad pin. The mean delay runs from the source, so that a cell with more input capacitance pays for it through its driver. The delay change per mV comes from runs at VDD and 10 mV above. A row of the specification takes the worst of each cell over the three edges, and a kit ratio is the slice's worst over the kit cell's worst.

An inverter slice passes the enable through its `c2p_en` feedthrough, so the skew is taken from the source against an `sg13g2_buf_4` enable path behind its own `sg13g2_inv_1`, the same for both cells. It is the largest difference between a data arrival and an enable arrival over the four pairs of edges. Because the enable path is fixed, a slower cell can show less skew, so read it beside the mean delay. `slice_oen` is the slice whose two paths are matched.

| Pin | slice_inv_x2 tt | sg13g2_inv_2 tt | slice_inv_x2 ss | sg13g2_inv_2 ss |
|---|---|---|---|---|
| A (fF) | 7.31 | 5.67 | 7.05 | 5.34 |

The slice's input capacitance comes from `lib/driverslice_CORNER.lib` and the kit cell's from the kit's `sg13g2_stdcell` Liberty at the same corner.

At tt:

| Figure | edge 1 slice | edge 1 kit | edge 2 slice | edge 2 kit | edge 3 slice | edge 3 kit | worst slice | worst kit |
|---|---|---|---|---|---|---|---|---|
| Input transition, rise (ps) | 46.2 | 42.8 | 78.7 | 73.2 | 107 | 99.6 |  |  |
| Input transition, fall (ps) | 38.1 | 35.5 | 67.4 | 63.2 | 93.7 | 87.7 |  |  |
| Rise delay from the input (ps) | 56.4 | 57.2 | 67.3 | 67.7 | 76.9 | 76.9 |  |  |
| Fall delay from the input (ps) | 55.8 | 56.2 | 67.6 | 67.9 | 77.6 | 77.6 |  |  |
| Rise and fall mismatch (%) | 1.1 | 1.81 | 0.49 | 0.278 | 0.975 | 0.937 | 1.1 | 1.81 |
| Delay change, larger edge (ps/mV) | 0.0717 | 0.0702 | 0.0865 | 0.088 | 0.107 | 0.107 | 0.107 | 0.107 |
| Mean delay from the source (ps) | 119 | 114 | 162 | 154 | 195 | 184 | 195 | 184 |
| Skew to the enable path (ps) | 27.8 | 31.6 | 19 | 26.4 | 10.7 | 21.9 | 27.8 | 31.6 |

At ss:

| Figure | edge 1 slice | edge 1 kit | edge 2 slice | edge 2 kit | edge 3 slice | edge 3 kit | worst slice | worst kit |
|---|---|---|---|---|---|---|---|---|
| Input transition, rise (ps) | 54.1 | 48.5 | 89.8 | 83.8 | 124 | 116 |  |  |
| Input transition, fall (ps) | 44.9 | 41 | 78.9 | 74.1 | 111 | 104 |  |  |
| Rise delay from the input (ps) | 82.8 | 83 | 94.4 | 95.3 | 107 | 107 |  |  |
| Fall delay from the input (ps) | 83.5 | 83 | 94.8 | 95.7 | 108 | 108 |  |  |
| Rise and fall mismatch (%) | 0.88 | 0.056 | 0.401 | 0.449 | 0.787 | 0.955 | 0.88 | 0.955 |
| Delay change, larger edge (ps/mV) | 0.153 | 0.142 | 0.135 | 0.138 | 0.158 | 0.16 | 0.158 | 0.16 |
| Mean delay from the source (ps) | 164 | 158 | 221 | 212 | 268 | 255 | 268 | 255 |
| Skew to the enable path (ps) | 49.8 | 55.1 | 41.3 | 49.9 | 31.6 | 44.2 | 49.8 | 55.1 |

| Row | Limit | tt | ss | Status |
|---|---|---|---|---|
| `inv_x2_mismatch` | at most 8 | 1.105 | 0.8804 | met |
| `inv_x2_mismatch_kit` | at most 1 | 0.611 | 0.9215 | met |
| `inv_x2_dvdd_kit` | at most 1 | 0.9973 | 0.9862 | met |
| `inv_x2_skew_kit` | at most 1 | 0.879 | 0.9036 | met (stretch) |
| `inv_x2_delay_kit` | at most 1 | 1.059 | 1.051 | missed (stretch) |

Misses: `inv_x2_delay_kit` (mean delay of slice_inv_x2 over that of its kit counterpart in the same bench).

Every figure on this page comes from the run of `signoff run signoff/driverslice.toml` (signoff 1.6c) whose inputs equal the files of commit 371ae4b. This page was written by `driverslice.views.datasheet`.
