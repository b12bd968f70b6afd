* switch that opens itself, then a plain operating point
v1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 a n 1k
s1 n 0 n 0 sw
c1 n 0 1f
.model sw sw vt=0.5 vh=0 ron=1 roff=1g
.control
set num_threads=1
tran 10p 10n
meas tran vn_early find v(n) at=0.5n
op
let vn = v(n)
echo "vn = $&vn"
.endc
.end
