measure parsing, failed measure that keeps its old value
va a 0 pwl(0 0 1n 1)
r1 a 0 1k
.option method=trap
.tran 10p 2n
.control
set num_threads=1
run
meas tran cross when v(a)=0.5 rise=1
meas tran cross when v(a)=2 rise=1
print cross
quit
.endc
.end
