a deck with an element ngspice cannot read
vs top 0 {vdd}
r1 top mid 7k
q9 mid nowhere nomodel_at_all
.control
op
.endc
.end
