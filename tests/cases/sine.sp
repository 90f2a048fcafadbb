* sine of known frequency, 1.37 GHz, written as binary and ASCII raw files
vsine a 0 sin(0.6 0.6 1.37g)
rload a 0 1k
.tran 2p 20n
.control
set num_threads=1
run
write sine_binary.raw v(a)
set filetype=ascii
write sine_ascii.raw v(a)
.endc
.end
