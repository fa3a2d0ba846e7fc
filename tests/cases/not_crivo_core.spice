* not a netlist of crivo_core
.subckt other A B
R1 A B 1k
.ends other
