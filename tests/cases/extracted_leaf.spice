* extracted netlist of the cell leaf, test input
.SUBCKT leaf a b
r9 a b 2k
.ENDS leaf
