* cubic load with no conductance at 0 V, solved by gmin stepping
i1 0 n 1m
b1 n 0 i = v(n) * v(n) * v(n)
.control
set num_threads=1
op
let vn = v(n)
echo "vn = $&vn"
.endc
.end
