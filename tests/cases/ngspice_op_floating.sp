* node held only by capacitors, no plain operating point
v1 a 0 1
r1 a k 1k
r2 k 0 1k
c1 k f 1p
r3 f g 1k
c2 g 0 1p
.control
set num_threads=1
op
let vk = v(k)
echo "vk = $&vk"
.endc
.end
