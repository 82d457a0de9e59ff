* inner
.include $ROOT/cells/leaf.spice
r1 a b 1k
