Iglarn active power
.include benches/stimulus.spice

* Hold +0.2 V differential
vvcm vcm_source 0 0.9
vinp inp_source 0 1.0
vinn inn_source 0 0.8

* Enable after 2 us
ven en_source 0 pwl(0 0 2u 0 2.002u {vdd})

.control
set num_threads=1
* Save the supplies and what the decision check reads
save valid vdda#branch vrefp#branch vrefn#branch vvcm#branch vdda refp_source refn_source vcm_source xdut.xdac.on xdut.xdac.on_n xdut.xdac.cross xdut.xdac.cross_n
+ xdut.phc xdut.v2p xdut.v2n bit
* Stop a few cycles after the 64th cycle from valid
tran 100n 380u 0 200n
* Average over 64 cycles from valid
meas tran tvalid when v(valid)=0.8 rise=1
let tend = tvalid + 64/256e3
let supply = -(v(vdda)*vdda#branch + v(refp_source)*vrefp#branch + v(refn_source)*vrefn#branch + v(vcm_source)*vvcm#branch)
meas tran pavg avg supply from=$&tvalid to=$&tend
let p_uw = pavg*1e6
echo "p_uw = $&p_uw"

* Print the charge that each reference supplies a cycle
meas tran irefp avg vrefp#branch from=$&tvalid to=$&tend
meas tran irefn avg vrefn#branch from=$&tvalid to=$&tend
let refp_fc = -irefp/256e3*1e15
let refn_fc = -irefn/256e3*1e15
echo "refp_charge_fc = $&refp_fc"
echo "refn_charge_fc = $&refn_fc"
let phc = xdut.phc
let v2p = xdut.v2p
let v2n = xdut.v2n
set wr_vecnames
set wr_singlescale
wrdata decisions.txt phc v2p v2n bit
let on = xdut.xdac.on
let on_n = xdut.xdac.on_n
let cross = xdut.xdac.cross
let cross_n = xdut.xdac.cross_n
wrdata switches.txt on on_n cross cross_n
.endc
.end
