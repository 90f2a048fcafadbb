* wake_vmid: the wake deck with decoupling on the VMID pin, behind the bench's 1 kohm
.include circuits/countclock.spice
.include benches/macro.spice

.param d = 0.7

* The macro's VMID current steps from about 14 uA to 7 uA as EN rises, so the
* pin settles with the source's resistance times this capacitor.
cvmidbypass vmid 0 {vmidbypass}

.control
set num_threads=1

* from power-up: EN low from the start and up at 1 ns
alterparam enstart = 0
reset
tran 20p 370n
write wake_first.raw v(tout)

* after a disable: running from the operating point, EN low from 10 ns to 110 ns
alterparam enstart = vdd
alterparam toff = 10n
reset
tran 20p 480n
write wake_second.raw v(tout)

* settled reference: EN high throughout
alterparam toff = 2
reset
tran 20p 360n
write wake_settled.raw v(tout)
rusage totcputime
.endc
.end
