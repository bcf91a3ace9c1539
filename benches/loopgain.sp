Iglarn loop gain of both integrators, switches held
.param ph1on=1

* Take the blocks from their schematics
* Where a configuration lists them as cells, signoff replaces these with its own copies; a drawn
* integrator's configuration lists that block alone, so its row is judged on its extraction only.
.include design/ibias.spice
.include design/int1.spice
.include design/int2.spice
.include design/comp.spice
.include design/refsw.spice

* Supplies and bench references
vdda vdda 0 {vdd}
vssa vssa 0 0
vcm vcm_source 0 0.9
rvcm vcm_source vcm 100
cvcm vcm 0 10p
vrefp refp_source 0 1.3
rrefp refp_source refp 100
crefp refp 0 10p
vrefn refn_source 0 0.5
rrefn refn_source refn 100
crefn refn 0 10p
vinp inp_source 0 0.9
rinp inp_source inp 1k
vinn inn_source 0 0.9
rinn inn_source inn 1k

* Hold the phases through the drivers' resistance
ven en_source 0 {vdd}
ren en_source en 1k
vrst rst_source 0 0
rrst rst_source rst 1k
vrstb rstb_source 0 {vdd}
rrstb rstb_source rstb 1k
vph1 ph1_source 0 {vdd*ph1on}
rph1 ph1_source ph1 1k
vph1b ph1b_source 0 {vdd*(1-ph1on)}
rph1b ph1b_source ph1b 1k
vph1d ph1d_source 0 {vdd*ph1on}
rph1d ph1d_source ph1d 1k
vph1db ph1db_source 0 {vdd*(1-ph1on)}
rph1db ph1db_source ph1db 1k
vph2 ph2_source 0 {vdd*(1-ph1on)}
rph2 ph2_source ph2 1k
vph2b ph2b_source 0 {vdd*ph1on}
rph2b ph2b_source ph2b 1k
vph2d ph2d_source 0 {vdd*(1-ph1on)}
rph2d ph2d_source ph2d 1k
vph2db ph2db_source 0 {vdd*ph1on}
rph2db ph2db_source ph2db 1k
vbit bit_source 0 {vdd}
rbit bit_source bit 1k
vbitb bitb_source 0 0
rbitb bitb_source bitb 1k
vphc phc_source 0 0
rphc phc_source phc 1k

* Place blocks with their real loads
xbias vdda vssa en ib1 ib2 ibr1 ibr2 ibias
xint1 inp inn d1p d1n o1p o1n f1p f1n s1p s1n c1 vcm ib1 ibr1 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ rst rstb en vdda vssa int1
xint2 o1p o1n d2p d2n o2p o2n f2p f2n s2p s2n c2 vcm ib2 ibr2 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ rst rstb en vdda vssa int2
xcomp o2p o2n phc qbit qbitb vdda vssa comp
xdac bit bitb ph2d ph2db refp refn d1p d1n d2p d2n vdda vssa refsw

* Break each loop between o and f with Tian probes
vp1p f1p o1p dc 0 ac 0
vp1n f1n o1n dc 0 ac 0
ip1p 0 o1p dc 0 ac 0
ip1n 0 o1n dc 0 ac 0
vp2p f2p o2p dc 0 ac 0
vp2n f2n o2n dc 0 ac 0
ip2p 0 o2p dc 0 ac 0
ip2n 0 o2n dc 0 ac 0

* Give the summing and CMFB nodes a DC point
* 10 MOhm, not 1 TOhm: switch leakage through 1 TOhm pulled int1's outputs to 0.28 V at tt.
rs1p s1p vcm 10meg
rs1n s1n vcm 10meg
rs2p s2p vcm 10meg
rs2n s2n vcm 10meg
* Tie each CMFB node to the SC CMFB's own steady state, vbias + vocm - vcm, through one resistor,
* so that the common-mode error read here is the circuit's, not a divider's.
ec1 c1ref 0 vol='v(ib1) + (v(o1p) + v(o1n))/2 - v(vcm)'
rc1 c1 c1ref 10meg
ec2 c2ref 0 vol='v(ib2) + (v(o2p) + v(o2n))/2 - v(vcm)'
rc2 c2 c2ref 10meg

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach phase 1 2
  if $phase = 2
    alterparam ph1on = 0
    reset
  end
  op
  let cm1 = 1000*abs((v(o1p) + v(o1n))/2 - v(vcm))
  let cm2 = 1000*abs((v(o2p) + v(o2n))/2 - v(vcm))
  echo "cm1_error_ph{$phase}_mv = $&cm1"
  echo "cm2_error_ph{$phase}_mv = $&cm2"
  * Read the margin only at the intended common mode
  if cm1 < 10 & cm2 < 10
    alter vp1p acmag = 1
    alter vp1n acmag = 1
    alter vp1n acphase = 180
    ac dec 20 1k 1g
    let vx = v(o1p) - v(o1n)
    let vy = v(f1p) - v(f1n)
    wrdata loopgain_ph{$phase}_int1_voltage.txt vx vy
    alter vp1p acmag = 0
    alter vp1n acmag = 0
    alter ip1p acmag = 1
    alter ip1n acmag = 1
    alter ip1n acphase = 180
    ac dec 20 1k 1g
    let iy = vp1n#branch - vp1p#branch
    wrdata loopgain_ph{$phase}_int1_current.txt iy
    alter ip1p acmag = 0
    alter ip1n acmag = 0
    alter vp2p acmag = 1
    alter vp2n acmag = 1
    alter vp2n acphase = 180
    ac dec 20 1k 1g
    let vx = v(o2p) - v(o2n)
    let vy = v(f2p) - v(f2n)
    wrdata loopgain_ph{$phase}_int2_voltage.txt vx vy
    alter vp2p acmag = 0
    alter vp2n acmag = 0
    alter ip2p acmag = 1
    alter ip2n acmag = 1
    alter ip2n acphase = 180
    ac dec 20 1k 1g
    let iy = vp2n#branch - vp2p#branch
    wrdata loopgain_ph{$phase}_int2_current.txt iy
    alter ip2p acmag = 0
    alter ip2n acmag = 0
    alter ip2n acphase = 0
    alter vp1n acphase = 0
    alter ip1n acphase = 0
    alter vp2n acphase = 0
  else
    echo "output common mode more than 10 mV from vcm in phase $phase; no margin read"
  end
end
.endc
.end
