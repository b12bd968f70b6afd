* drawn resistor
v1   top  0  1
r1   top  0  {rdraw}
.control
op
let ohms = -1 / i(v1)
print ohms
.endc
.end
