* from $ROOT
r1 a 0 {otrim_frozen}
