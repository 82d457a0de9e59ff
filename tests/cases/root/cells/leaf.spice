.subckt leaf a b
* kept under $ROOT/cells
r0 a b 1k
.ends
