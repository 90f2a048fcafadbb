* whole-macro fixture: supply, references, enable, test pin and loads
* Include circuits/countclock.spice ahead of it.

* control and mode settings that the decks alter
.param d = 0.8
.param enstart = vdd
.param ten = 1n
.param toff = 2
.param tgap = 100n
.param tglitch = 1
.param wglitch = 2n
.param testlevel = vdd

* supply through package and grid resistance
vsupply vddpin 0 {vdd}
rsupply vddpin vdd 0.5

* references through the bench's source impedance
vvmid vmidpin 0 {vmid}
rvmid vmidpin vmid 1k
vvctrl vctrlpin 0 {vmid + d/2}
rvctrl vctrlpin vctrl 1k

* EN sits at enstart until ten and rises in 30 ps, drops for wglitch at tglitch, falls at
* toff and rises again tgap later
ven enpin 0 pwl(0 {enstart} {ten} {enstart} {ten + 30p} {vdd} {tglitch} {vdd} {tglitch + 30p} 0
+ {tglitch + wglitch} 0 {tglitch + wglitch + 30p} {vdd} {toff} {vdd} {toff + 30p} 0
+ {toff + tgap} 0 {toff + tgap + 30p} {vdd})
ren enpin en 100
vtest testpin 0 {testlevel}
rtest testpin test 100

xdut vdd 0 en test vmid vctrl clk tout clk8 countclock

* loads: counter clock into its 50 fF, test output into a pad-side 50 fF
cclk clk 0 50f
ctout tout 0 50f

* kick the ring off its metastable point
.ic v(xdut.p1)=0
