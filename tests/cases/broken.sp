* deck with an unknown subcircuit
v1 a 0 dc 1.8
x1 a 0 no_such_cell
.control
op
.endc
.end
