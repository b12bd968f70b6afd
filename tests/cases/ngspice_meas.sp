* RC step with every meas form that prints fields
v1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 a n 1k
c1 n 0 1p
.control
set num_threads=1
tran 10p 10n
meas tran m_trig trig v(n) val=0.2 rise=1 targ v(n) val=0.8 rise=1
meas tran m_when when v(n)=0.5 rise=1
meas tran m_find find v(n) at=3n
meas tran m_min min v(n) from=2n to=8n
meas tran m_max max v(n) from=2n to=8n
meas tran m_pp pp v(n) from=2n to=8n
meas tran m_avg avg v(n) from=2n to=8n
meas tran m_rms rms v(n) from=2n to=8n
meas tran m_integ integ v(n) from=2n to=8n
meas tran m_min_at min_at v(n) from=2n to=8n
meas tran m_max_at max_at v(n) from=2n to=8n
.endc
.end
