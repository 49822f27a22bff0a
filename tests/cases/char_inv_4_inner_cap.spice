* Extracted sg13g2_inv_4 with 10 fF from Y to VSS inside the cell
.include ../../build/extracted/sg13g2_inv_4.spice
.subckt sg13g2_inv_4_inner_cap Y A VDD VSS
xinv Y A VDD VSS sg13g2_inv_4
cinner Y VSS 10f
.ends
