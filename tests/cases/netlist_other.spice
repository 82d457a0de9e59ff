* netlist without the cell leaf, test input
.subckt other a b
r5 a b 5k
.ends other
