* diode without its model
v1 a 0 1
r1 a k 1k
d1 k 0 nothere
.control
set num_threads=1
op
let vk = v(k)
echo "vk = $&vk"
.endc
.end
