* load with no operating point, then one with
.param k = 1
r1 n 0 1
b1 n 0 i = k + v(n) * v(n)
.control
set num_threads=1
op
let vn = v(n)
echo "vn = $&vn"
alterparam k = -1
reset
op
let vn = v(n)
echo "vn = $&vn"
.endc
.end
