# slice_nand2_x4

`slice_nand2_x4` drives the pad's `c2p` pin with `A` gated by `B`, which also runs on to the pad's `c2p_en` pin (`Y = !(A & B)`). It is one pad pitch wide and abuts the core-side edge of `sg13g2_IOPadInOut4mA`, the other slices of its column and the slices of the neighbouring pads. Its kit counterpart in the timing bench is 2 `sg13g2_nand2_2` in parallel. The kit has no cell of this drive, so the bench puts the kit cells on the same nets.

![Layout of slice_nand2_x4](slice_nand2_x4.png)

![Devices of slice_nand2_x4, between x = 11 and 23 um](slice_nand2_x4_devices.png)

## Ports

| Port | Direction | Column | Edge |
|---|---|---|---|
| A | input | `c2p` | core |
| B | input | `c2p_en` | pad to core |
| Y | output | `c2p` | pad |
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
| A capacitance (fF) | 13.3 | 12.8 |
| B capacitance (fF) | 13.7 | 13.2 |
| p2c capacitance (fF) | 1.27 | 1.27 |
| A to Y rise delay (ps) | 81 | 105 |
| A to Y fall delay (ps) | 75 | 100 |
| B to Y rise delay (ps) | 86 | 112 |
| B to Y fall delay (ps) | 77 | 107 |
| Leakage, mean over the input states (pW) | 297 | 1155 |

## Against sg13g2_nand2_2

The bench `timing_nand2_x4` drives each input of `slice_nand2_x4` and of 2 `sg13g2_nand2_2` in parallel from a driver of its own (an `sg13g2_inv_2` on `A` and an `sg13g2_inv_8` on `B`, the same for both cells), all from one source whose edge is swept over three values (edges 1 to 3), and loads each cell with the pad's own `sg13g2_GateDecode`. The input transitions are measured at the cells' inputs from 20 to 80%. Mismatch and delay change per mV run from the cell's input to the pad pin. The mean delay runs from the source, so that a cell with more input capacitance pays for it through its driver. The delay change per mV comes from runs at VDD and 10 mV above. A row of the specification takes the worst of each cell over the three edges, and a kit ratio is the slice's worst over the kit cell's worst.

In a NAND2 column the enable is `B` itself, so the skew row holds the `B` to `Y` delay, the larger of its two edges, with `A` high. `B` also carries the pad's `c2p_en` input, so it has a stronger driver than `A`. The time at which `B` reaches the pad's `c2p_en` is printed beside the kit cell's, so that a cell whose `B` is quick to switch the output but slow to arrive shows there. The runs for mismatch and delay change hold `B` high.

| Pin | slice_nand2_x4 tt | 2 sg13g2_nand2_2 tt | slice_nand2_x4 ss | 2 sg13g2_nand2_2 ss |
|---|---|---|---|---|
| A (fF) | 13.3 | 11.2 | 12.8 | 10.5 |
| B (fF) | 13.7 | 11.4 | 13.2 | 10.7 |

The slice's input capacitance comes from `lib/driverslice_CORNER.lib` and the kit cells', 2 times one cell's pin, from the kit's `sg13g2_stdcell` Liberty at the same corner.

At tt:

| Figure | edge 1 slice | edge 1 kit | edge 2 slice | edge 2 kit | edge 3 slice | edge 3 kit | worst slice | worst kit |
|---|---|---|---|---|---|---|---|---|
| Input transition, rise (ps) | 43.1 | 41.1 | 74.4 | 70.7 | 102 | 96.7 |  |  |
| Input transition, fall (ps) | 36.3 | 35.7 | 64.8 | 64.2 | 90.1 | 90.4 |  |  |
| Rise delay from the input (ps) | 49.3 | 42.7 | 59.6 | 53 | 68.6 | 61.7 |  |  |
| Fall delay from the input (ps) | 50.4 | 59.9 | 60.3 | 69.8 | 68.6 | 78.4 |  |  |
| Rise and fall mismatch (%) | 2.27 | 33.4 | 1.3 | 27.4 | 0.0739 | 23.8 | 2.27 | 33.4 |
| Delay change, larger edge (ps/mV) | 0.0709 | 0.0874 | 0.087 | 0.101 | 0.105 | 0.118 | 0.105 | 0.118 |
| Mean delay from the source (ps) | 108 | 107 | 148 | 145 | 177 | 174 | 177 | 174 |
| Skew, the `B` to `Y` delay, larger edge (ps) | 55.6 | 64 | 66.4 | 74.6 | 76 | 83.8 | 76 | 83.8 |
| B input transition, rise (ps) | 45.6 | 44.4 | 80.7 | 79.1 | 111 | 110 |  |  |
| B input transition, fall (ps) | 34.9 | 34.3 | 62.5 | 61.8 | 87.3 | 86.6 |  |  |
| B at the pad's c2p_en from the source, larger edge (ps) | 57.2 | 55.8 | 84.3 | 82.1 | 104 | 101 | 104 | 101 |

At ss:

| Figure | edge 1 slice | edge 1 kit | edge 2 slice | edge 2 kit | edge 3 slice | edge 3 kit | worst slice | worst kit |
|---|---|---|---|---|---|---|---|---|
| Input transition, rise (ps) | 48.7 | 46 | 84.4 | 80.7 | 118 | 112 |  |  |
| Input transition, fall (ps) | 42 | 40.7 | 75.5 | 74.4 | 106 | 106 |  |  |
| Rise delay from the input (ps) | 71.9 | 61.6 | 83.8 | 74 | 95.6 | 85.8 |  |  |
| Fall delay from the input (ps) | 74.6 | 90 | 85.5 | 101 | 96.3 | 112 |  |  |
| Rise and fall mismatch (%) | 3.67 | 37.5 | 2.05 | 30.7 | 0.707 | 26.2 | 3.67 | 37.5 |
| Delay change, larger edge (ps/mV) | 0.143 | 0.174 | 0.142 | 0.172 | 0.16 | 0.191 | 0.16 | 0.191 |
| Mean delay from the source (ps) | 149 | 148 | 202 | 200 | 245 | 241 | 245 | 241 |
| Skew, the `B` to `Y` delay, larger edge (ps) | 80.8 | 96.6 | 93.3 | 109 | 106 | 121 | 106 | 121 |
| B input transition, rise (ps) | 50.1 | 48.2 | 89 | 86.8 | 126 | 124 |  |  |
| B input transition, fall (ps) | 39.9 | 39.3 | 72.8 | 71.8 | 103 | 102 |  |  |
| B at the pad's c2p_en from the source, larger edge (ps) | 74 | 72.4 | 114 | 111 | 143 | 139 | 143 | 139 |

| Row | Limit | tt | ss | Status |
|---|---|---|---|---|
| `nand2_x4_mismatch` | at most 8 | 2.266 | 3.671 | met |
| `nand2_x4_mismatch_kit` | at most 1 | 0.06778 | 0.09792 | met |
| `nand2_x4_dvdd_kit` | at most 1 | 0.8916 | 0.8398 | met |
| `nand2_x4_skew_kit` | at most 1 | 0.9066 | 0.8748 | met (stretch) |
| `nand2_x4_delay_kit` | at most 1 | 1.022 | 1.016 | missed (stretch) |

Misses: `nand2_x4_delay_kit` (mean delay of slice_nand2_x4 over that of its kit counterpart in the same bench).

Every figure on this page comes from the run of `signoff run signoff/driverslice.toml` (signoff 1.6c) whose inputs equal the files of commit 371ae4b. This page was written by `driverslice.views.datasheet`.
