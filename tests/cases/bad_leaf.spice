* A leaf cell with four faults: an ideal resistor, a copied device, zero areas, a subcircuit of our own
.subckt bad_leaf A Y VDD VSS
xp1 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2
xn1 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0
r1 Y VSS 1k
xu1 A Y VDD VSS kt_inverter
.ends
