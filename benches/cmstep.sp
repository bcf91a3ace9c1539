Iglarn common-mode step
.include benches/stimulus.spice

* Step vcm by 50 mV at 120 us, after valid (113 us at tt)
* Before int1 was drawn, both common modes settled within 0.1 mV in 14 cycles; the run ends
* 20 cycles after the step.
vvcm vcm_source 0 pwl(0 0.9 120u 0.9 120.002u 0.95)
vinp inp_source 0 0.9
vinn inn_source 0 0.9
ven en_source 0 pwl(0 0 2u 0 2.002u {vdd})

.control
set num_threads=1
save xdut.v1p xdut.v1n xdut.v2p xdut.v2n xdut.ph1 xdut.xdac.on xdut.xdac.on_n xdut.xdac.cross xdut.xdac.cross_n
tran 100n 200u 0 200n
let o1p = xdut.v1p
let o1n = xdut.v1n
let o2p = xdut.v2p
let o2n = xdut.v2n
let ph1 = xdut.ph1
set wr_vecnames
set wr_singlescale
wrdata cmstep.txt o1p o1n o2p o2n ph1
let on = xdut.xdac.on
let on_n = xdut.xdac.on_n
let cross = xdut.xdac.cross
let cross_n = xdut.xdac.cross_n
wrdata switches.txt on on_n cross cross_n
.endc
.end
