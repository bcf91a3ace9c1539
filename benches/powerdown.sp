Iglarn power-down current
* Cold start with en low first, then a running modulator powered down; the clock runs throughout.
.include benches/stimulus.spice

vvcm vcm_source 0 0.9
vinp inp_source 0 1.0
vinn inn_source 0 0.8

* Enable from 20 us to 80 us
ven en_source 0 pwl(0 0 20u 0 20.002u {vdd} 80u {vdd} 80.002u 0)

.control
set num_threads=1
save vdda#branch vddd#branch vvcm#branch vrefp#branch vrefn#branch vinp#branch vinn#branch
+ xdut.xdac.on xdut.xdac.on_n xdut.xdac.cross xdut.xdac.cross_n
tran 100n 104u 0 200n

* Average one clock cycle in each state
meas tran icold avg vdda#branch from=10u to=13.90625u
meas tran iwarm avg vdda#branch from=100u to=103.90625u
let cold_na = -icold*1e9
let warm_na = -iwarm*1e9
echo "idd_cold_na = $&cold_na"
echo "idd_running_na = $&warm_na"
let worst = cold_na
if warm_na > cold_na
  let worst = warm_na
end
echo "idd_na = $&worst"

* Print every other pin's current, positive where the bench's source supplies it
meas tran iddd_cold avg vddd#branch from=10u to=13.90625u
meas tran iddd_warm avg vddd#branch from=100u to=103.90625u
let iddd_cold_na = -iddd_cold*1e9
let iddd_warm_na = -iddd_warm*1e9
echo "iddd_cold_na = $&iddd_cold_na"
echo "iddd_running_na = $&iddd_warm_na"
* Take the larger magnitude: tens of pA flow back into vddd in some states
let iddd_worst = abs(iddd_cold_na)
if abs(iddd_warm_na) > iddd_worst
  let iddd_worst = abs(iddd_warm_na)
end
echo "iddd_na = $&iddd_worst"
meas tran ivcm_cold avg vvcm#branch from=10u to=13.90625u
meas tran ivcm_warm avg vvcm#branch from=100u to=103.90625u
let ivcm_cold_na = -ivcm_cold*1e9
let ivcm_warm_na = -ivcm_warm*1e9
echo "ivcm_cold_na = $&ivcm_cold_na"
echo "ivcm_running_na = $&ivcm_warm_na"
* Take the larger magnitude: vcm may take current in either state
let ivcm_worst = abs(ivcm_cold_na)
if abs(ivcm_warm_na) > ivcm_worst
  let ivcm_worst = abs(ivcm_warm_na)
end
echo "ivcm_na = $&ivcm_worst"
meas tran irefp_cold avg vrefp#branch from=10u to=13.90625u
meas tran irefp_warm avg vrefp#branch from=100u to=103.90625u
let irefp_cold_na = -irefp_cold*1e9
let irefp_warm_na = -irefp_warm*1e9
echo "irefp_cold_na = $&irefp_cold_na"
echo "irefp_running_na = $&irefp_warm_na"
meas tran irefn_cold avg vrefn#branch from=10u to=13.90625u
meas tran irefn_warm avg vrefn#branch from=100u to=103.90625u
let irefn_cold_na = -irefn_cold*1e9
let irefn_warm_na = -irefn_warm*1e9
echo "irefn_cold_na = $&irefn_cold_na"
echo "irefn_running_na = $&irefn_warm_na"
meas tran iinp_cold avg vinp#branch from=10u to=13.90625u
meas tran iinp_warm avg vinp#branch from=100u to=103.90625u
let iinp_cold_na = -iinp_cold*1e9
let iinp_warm_na = -iinp_warm*1e9
echo "iinp_cold_na = $&iinp_cold_na"
echo "iinp_running_na = $&iinp_warm_na"
meas tran iinn_cold avg vinn#branch from=10u to=13.90625u
meas tran iinn_warm avg vinn#branch from=100u to=103.90625u
let iinn_cold_na = -iinn_cold*1e9
let iinn_warm_na = -iinn_warm*1e9
echo "iinn_cold_na = $&iinn_cold_na"
echo "iinn_running_na = $&iinn_warm_na"

set wr_vecnames
set wr_singlescale
let on = xdut.xdac.on
let on_n = xdut.xdac.on_n
let cross = xdut.xdac.cross
let cross_n = xdut.xdac.cross_n
wrdata switches.txt on on_n cross cross_n
.endc
.end
