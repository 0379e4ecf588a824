* resistive divider with a known answer
v1 a 0 dc 1.8
r1 a mid 2k
r2 mid 0 1k
.control
op
let x = v(mid)
echo "vmid = $&x"
.endc
.end
