* hardcopy to a device type that ngspice does not have
v1 a 0 1
r1 a k 1k
r2 k 0 1k
.control
set num_threads=1
op
let vk = v(k)
echo "vk = $&vk"
set hcopydevtype=nosuch
hardcopy plot.out v(k)
.endc
.end
