* handcap_cell: made-up cell for the hand estimate of pin capacitance
* ------------------------------------------------------------------
* handcap_cell.spice    Two gates on A, one on B, wiring
* ------------------------------------------------------------------
.subckt handcap_cell A B Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=1u l=1u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos w=1u l=1u
X2 Y B VSS VSS sg13_lv_nmos w=2u l=1u pre_layout=0
X3 A Y VDD VDD sg13_lv_pmos w=1u l=1u
Cw0 A B 1e-15
Cw1 VSS A 0.5f
Cw2 B Y 2e-15
.ends handcap_cell
