Iglarn sine at -6 dBFS
* 250 Hz is bin 2 of the 2048-cycle record, so its second to fourth harmonics fall in band.
.include benches/stimulus.spice

vvcm vcm_source 0 0.9
vinp inp_source 0 sin(0.9 0.2 250 0 0 0)
vinn inn_source 0 sin(0.9 -0.2 250 0 0 0)
ven en_source 0 pwl(0 0 2u 0 2.002u {vdd})

.control
set num_threads=1
* Save the bitstream and what the decision check reads
save clk valid dout xdut.phc xdut.v2p xdut.v2n bit xdut.xdac.on xdut.xdac.on_n xdut.xdac.cross xdut.xdac.cross_n
* Stop about 4 cycles after the 2048th bit from valid, which rises at 113 us at tt
tran 100n 8.13m 0 200n
rusage all
let phc = xdut.phc
let v2p = xdut.v2p
let v2n = xdut.v2n
set wr_vecnames
set wr_singlescale
wrdata sine.txt clk valid dout
wrdata decisions.txt phc v2p v2n bit
let on = xdut.xdac.on
let on_n = xdut.xdac.on_n
let cross = xdut.xdac.cross
let cross_n = xdut.xdac.cross_n
wrdata switches.txt on on_n cross cross_n
.endc
.end
