Iglarn wake-up of the drawn core
* One wake-up: en rises at 2 us, rst falls about 33 us later, and the loop runs to 56 us, so the
* decisions of its first running cycles are checked too. The whole wakeup deck (glitch, second
* wake-up) runs on the extracted leaves; this one runs on the core's flat extraction.
.include benches/stimulus.spice

vvcm vcm_source 0 0.9
vinp inp_source 0 0.9
vinn inn_source 0 0.9
ven en_source 0 pwl(0 0 2u 0 2.002u {vdd})

* Gauge gm/ID of ota1's bias diode at its 0.4 uA, to turn the bias's band into volts on ib1
igauge vdda gauge 0.4u
xmgauge gauge gauge vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
* Read the bias on ib1, the net between ibias and int1, which every extraction keeps
save en valid clk bit xdut.rst xdut.ph1 xdut.phc xdut.v1p xdut.v1n xdut.v2p xdut.v2n xdut.ib1
+ xdut.xdac.on xdut.xdac.on_n xdut.xdac.cross xdut.xdac.cross_n
+ @m.xmgauge.msky130_fd_pr__nfet_01v8[gm] @m.xmgauge.msky130_fd_pr__nfet_01v8[id]
tran 100n 56u 0 200n
let rst = xdut.rst
let ph1 = xdut.ph1
let phc = xdut.phc
let o1p = xdut.v1p
let o1n = xdut.v1n
let o2p = xdut.v2p
let o2n = xdut.v2n
let v2p = xdut.v2p
let v2n = xdut.v2n
let bias = xdut.ib1
let gm_id = @m.xmgauge.msky130_fd_pr__nfet_01v8[gm] / @m.xmgauge.msky130_fd_pr__nfet_01v8[id]
set wr_vecnames
set wr_singlescale
wrdata wakeup.txt en valid clk rst ph1 o1p o1n o2p o2n bias gm_id
wrdata decisions.txt phc v2p v2n bit
let on = xdut.xdac.on
let on_n = xdut.xdac.on_n
let cross = xdut.xdac.cross
let cross_n = xdut.xdac.cross_n
wrdata switches.txt on on_n cross cross_n
.endc
.end
