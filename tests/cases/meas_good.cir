measure parsing, good run
.include params.spice
va a 0 pwl(0 0 1n 1)
r1 a b 1k
r2 b 0 1k
.option method=trap
.tran 10p 2n
.meas tran half when v(a)=level rise=1
.meas tran vb find v(b) at=0.5n
.meas tran rise trig v(a) val=0.25 rise=1 targ v(a) val=0.75 rise=1
.control
set num_threads=1
set wr_singlescale
run
wrdata table.txt v(a) v(b)
quit
.endc
.end
