* schematic with an unterminated subcircuit, test input
.subckt leaf a b
r0 a b 1k
