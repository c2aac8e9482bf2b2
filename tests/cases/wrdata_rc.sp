wrdata sample for the measurement tests
* Writes wrdata_rc.txt beside it: ngspice -b wrdata_rc.sp
V1 a 0 PULSE(0 1 0 100p 100p 200p 1n)
R1 a b 1k
C1 b 0 100f
.control
set num_threads=1
tran 10p 600p
wrdata wrdata_rc.txt v(a) v(b) i(v1)
.endc
.end
