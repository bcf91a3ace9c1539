Iglarn ones density at +0.5 FS
.include benches/stimulus.spice

* Hold +0.4 V differential
vvcm vcm_source 0 0.9
vinp inp_source 0 1.1
vinn inn_source 0 0.7

* Enable after 2 us
ven en_source 0 pwl(0 0 2u 0 2.002u {vdd})

.control
set num_threads=1
* Save the bitstream, the release and ph2, and what the decision check reads
save clk valid dout xdut.rst xdut.ph2 xdut.phc xdut.v2p xdut.v2n bit xdut.xdac.on xdut.xdac.on_n xdut.xdac.cross xdut.xdac.cross_n
* Run 231 cycles: valid rises about 29 cycles after en, and the window is the next 200
tran 100n 904u 0 200n
let rst = xdut.rst
let ph2 = xdut.ph2
let phc = xdut.phc
let v2p = xdut.v2p
let v2n = xdut.v2n
set wr_vecnames
set wr_singlescale
wrdata density.txt clk valid dout rst ph2
wrdata decisions.txt phc v2p v2n bit
let on = xdut.xdac.on
let on_n = xdut.xdac.on_n
let cross = xdut.xdac.cross
let cross_n = xdut.xdac.cross_n
wrdata switches.txt on on_n cross cross_n
.endc
.end
