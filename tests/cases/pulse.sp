* clock of 0.8 GHz with 30 % duty and a 20 ps rise against an 80 ps fall
vclk a 0 pulse(0 1.2 0.1n 20p 80p 0.325n 1.25n)
rload a 0 1k
.tran 2p 12n
.control
set num_threads=1
run
write pulse.raw v(a)
.endc
.end
