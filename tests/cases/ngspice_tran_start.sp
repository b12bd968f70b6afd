* transient with no starting point, then one with
.param k = 1
r1 n 0 1
c1 n 0 1p
b1 n 0 i = k + v(n) * v(n)
.control
set num_threads=1
tran 1n 10n
meas tran vn_first find v(n) at=5n
alterparam k = -1
reset
tran 1n 10n
meas tran vn_second find v(n) at=5n
.endc
.end
