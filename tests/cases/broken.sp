deck with an unknown subcircuit
.include header.spice
.include cells.spice
.include params.spice
x1 a 0 no_such_cell
v1 a 0 1
.control
set num_threads=1
op
.endc
.end
