* hv_inv_x1: 3.3 V thick-oxide inverter (frost-trip)
.SUBCKT hv_inv_x1 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos W=0.82u L=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos W=1.82u L=0.40u ng=1 m=1
.ENDS hv_inv_x1
