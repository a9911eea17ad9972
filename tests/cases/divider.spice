divider with a known answer: three tenths of the corner's supply
vs top 0 {vdd}
r1 top mid 7k
r2 mid 0 3k
.control
op
let v_mid = v(mid)
print v_mid
.endc
.end
