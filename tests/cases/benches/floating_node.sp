* floating gate: the node g touches only capacitors and a gate
vdd vdd 0 1.8
rload vdd d 10k
cin in g 1p
cgnd g 0 1p
vin in 0 0.5
m1 d g 0 0 nmos w=1u l=1u
.model nmos nmos level=1
.control
set num_threads=1
op
print v(d)
.endc
.end
