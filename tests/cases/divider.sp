resistive divider with a known answer
.include header.spice
.include cells.spice
.include params.spice
v1 a 0 {vin}
r1 a b 3k
r2 b 0 1k
.control
set num_threads=1
op
let vb = v(b)
print vb
.endc
.end
