# slice_nand2_x2

`slice_nand2_x2` drives the pad's `c2p` pin with `A` gated by `B`, which also runs on to the pad's `c2p_en` pin (`Y = !(A & B)`). It is one pad pitch wide and abuts the core-side edge of `sg13g2_IOPadInOut4mA`, the other slices of its column and the slices of the neighbouring pads. Its kit counterpart in the timing bench is `sg13g2_nand2_2`.

![Layout of slice_nand2_x2](slice_nand2_x2.png)

![Devices of slice_nand2_x2, between x = 14 and 23 um](slice_nand2_x2_devices.png)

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
| A capacitance (fF) | 7.15 | 6.91 |
| B capacitance (fF) | 7.91 | 7.66 |
| p2c capacitance (fF) | 1.27 | 1.27 |
| A to Y rise delay (ps) | 108 | 147 |
| A to Y fall delay (ps) | 100 | 141 |
| B to Y rise delay (ps) | 112 | 153 |
| B to Y fall delay (ps) | 103 | 147 |
| Leakage, mean over the input states (pW) | 148 | 578 |

## Against sg13g2_nand2_2

The bench `timing_nand2_x2` drives each input of `slice_nand2_x2` and of `sg13g2_nand2_2` from a driver of its own (an `sg13g2_inv_1` on `A` and an `sg13g2_inv_8` on `B`, the same for both cells), all from one source whose edge is swept over three values (edges 1 to 3), and loads each cell with the pad's own `sg13g2_GateDecode`. The input transitions are measured at the cells' inputs from 20 to 80%. Mismatch and delay change per mV run from the cell's input to the pad pin. The mean delay runs from the source, so that a cell with more input capacitance pays for it through its driver. The delay change per mV comes from runs at VDD and 10 mV above. A row of the specification takes the worst of each cell over the three edges, and a kit ratio is the slice's worst over the kit cell's worst.

In a NAND2 column the enable is `B` itself, so the skew row holds the `B` to `Y` delay, the larger of its two edges, with `A` high. `B` also carries the pad's `c2p_en` input, so it has a stronger driver than `A`. The time at which `B` reaches the pad's `c2p_en` is printed beside the kit cell's, so that a cell whose `B` is quick to switch the output but slow to arrive shows there. The runs for mismatch and delay change hold `B` high.

| Pin | slice_nand2_x2 tt | sg13g2_nand2_2 tt | slice_nand2_x2 ss | sg13g2_nand2_2 ss |
|---|---|---|---|---|
| A (fF) | 7.15 | 5.59 | 6.91 | 5.27 |
| B (fF) | 7.91 | 5.71 | 7.66 | 5.34 |

The slice's input capacitance comes from `lib/driverslice_CORNER.lib` and the kit cell's from the kit's `sg13g2_stdcell` Liberty at the same corner.

At tt:

| Figure | edge 1 slice | edge 1 kit | edge 2 slice | edge 2 kit | edge 3 slice | edge 3 kit | worst slice | worst kit |
|---|---|---|---|---|---|---|---|---|
| Input transition, rise (ps) | 44.7 | 41.6 | 75.7 | 70.8 | 103 | 95.9 |  |  |
| Input transition, fall (ps) | 37.6 | 35.8 | 66.4 | 63.7 | 91.8 | 88.5 |  |  |
| Rise delay from the input (ps) | 72.2 | 60.4 | 82.7 | 70.9 | 92.2 | 80.2 |  |  |
| Fall delay from the input (ps) | 72.4 | 87.3 | 83 | 97.4 | 92.1 | 106 |  |  |
| Rise and fall mismatch (%) | 0.393 | 36.5 | 0.315 | 31.5 | 0.133 | 27.9 | 0.393 | 36.5 |
| Delay change, larger edge (ps/mV) | 0.106 | 0.13 | 0.118 | 0.143 | 0.135 | 0.158 | 0.135 | 0.158 |
| Mean delay from the source (ps) | 134 | 131 | 176 | 170 | 208 | 200 | 208 | 200 |
| Skew, the `B` to `Y` delay, larger edge (ps) | 84.9 | 84.2 | 95.3 | 94.9 | 104 | 104 | 104 | 104 |
| B input transition, rise (ps) | 43 | 42 | 76.5 | 75.1 | 106 | 105 |  |  |
| B input transition, fall (ps) | 33.5 | 32.9 | 60 | 59 | 83.6 | 82.4 |  |  |
| B at the pad's c2p_en from the source, larger edge (ps) | 54.6 | 53.2 | 80.1 | 77.8 | 98 | 95.1 | 98 | 95.1 |

At ss:

| Figure | edge 1 slice | edge 1 kit | edge 2 slice | edge 2 kit | edge 3 slice | edge 3 kit | worst slice | worst kit |
|---|---|---|---|---|---|---|---|---|
| Input transition, rise (ps) | 52 | 47.3 | 87.3 | 81.7 | 120 | 113 |  |  |
| Input transition, fall (ps) | 44.4 | 41.5 | 77.9 | 74.8 | 109 | 105 |  |  |
| Rise delay from the input (ps) | 106 | 88 | 118 | 100 | 130 | 112 |  |  |
| Fall delay from the input (ps) | 109 | 133 | 119 | 143 | 131 | 155 |  |  |
| Rise and fall mismatch (%) | 2.69 | 40.6 | 1.59 | 35.4 | 0.865 | 31.5 | 2.69 | 40.6 |
| Delay change, larger edge (ps/mV) | 0.214 | 0.258 | 0.201 | 0.253 | 0.22 | 0.271 | 0.22 | 0.271 |
| Mean delay from the source (ps) | 188 | 185 | 243 | 238 | 289 | 281 | 289 | 281 |
| Skew, the `B` to `Y` delay, larger edge (ps) | 124 | 128 | 137 | 140 | 149 | 152 | 149 | 152 |
| B input transition, rise (ps) | 46.8 | 45.4 | 84.6 | 82.8 | 120 | 118 |  |  |
| B input transition, fall (ps) | 38.4 | 37.7 | 70.1 | 69 | 99.1 | 97.6 |  |  |
| B at the pad's c2p_en from the source, larger edge (ps) | 71.1 | 69.5 | 109 | 106 | 136 | 132 | 136 | 132 |

| Row | Limit | tt | ss | Status |
|---|---|---|---|---|
| `nand2_x2_mismatch` | at most 8 | 0.3926 | 2.687 | met |
| `nand2_x2_mismatch_kit` | at most 1 | 0.01076 | 0.0661 | met |
| `nand2_x2_dvdd_kit` | at most 1 | 0.8525 | 0.8094 | met |
| `nand2_x2_skew_kit` | at most 1 | 1.001 | 0.9758 | missed (stretch) |
| `nand2_x2_delay_kit` | at most 1 | 1.04 | 1.031 | missed (stretch) |

Misses: `nand2_x2_skew_kit` (data-to-enable skew magnitude of slice_nand2_x2 over that of its kit counterpart; in a NAND2 column the enable is B, so the skew is the B to Y delay); `nand2_x2_delay_kit` (mean delay of slice_nand2_x2 over that of its kit counterpart in the same bench).

Every figure on this page comes from the run of `signoff run signoff/driverslice.toml` (signoff 1.6c) whose inputs equal the files of commit 371ae4b. This page was written by `driverslice.views.datasheet`.
