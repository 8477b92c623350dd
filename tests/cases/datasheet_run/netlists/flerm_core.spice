* flerm_core, extracted by the project
.subckt flerm_core VDD VSS
.ends
