main line
.include $ROOT/benches/inner.sp
.end
