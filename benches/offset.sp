Iglarn offset of ota1 with int1 in reset
* rst high shorts Ci1, so ota1 sits in unity feedback and its summing nodes hold its offset.
* Read at int1's terminals only, so that the bench holds on the extracted int1.
*
* rst high also presets the CMFB (rst and en): o1p and o1n go to vcm through switches of a few kOhm.
* They load ota1's second stage so hard that its loop gain in reset is only 0.8 to 2.6, and the
* summing nodes hold 0.45 to 0.72 of the offset (20 seeds at tt; sigma 2.0 mV read, 3.6 mV after
* the correction). The bench measures that part, g = A/(1 + A), from the terminals and divides it out:
*   a current into o1p/o1n gives dvo_out = I Zout/(1 + A)
*   a current into s1p/s1n passes the reset switch Rr, so dvi - dvo = I Rr and
*   dvo_sum = dvo_out - g I Rr, hence g = (dvo_out - dvo_sum)/(dvi_sum - dvo_sum).
* For the same 20 seeds, ota1 with rst low, in a 10 MOhm unity loop with a behavioural CMFB
* (a separate deck, not kept), read within 2.7% of the corrected figure.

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

* Hold reset and phase 1 through the drivers' resistance
ven en_source 0 {vdd}
ren en_source en 1k
vrst rst_source 0 {vdd}
rrst rst_source rst 1k
vrstb rstb_source 0 0
rrstb rstb_source rstb 1k
vph1 ph1_source 0 {vdd}
rph1 ph1_source ph1 1k
vph1b ph1b_source 0 0
rph1b ph1b_source ph1b 1k
vph1d ph1d_source 0 {vdd}
rph1d ph1d_source ph1d 1k
vph1db ph1db_source 0 0
rph1db ph1db_source ph1db 1k
vph2 ph2_source 0 0
rph2 ph2_source ph2 1k
vph2b ph2b_source 0 {vdd}
rph2b ph2b_source ph2b 1k
vph2d ph2d_source 0 0
rph2d ph2d_source ph2d 1k
vph2db ph2db_source 0 {vdd}
rph2db ph2db_source ph2db 1k
vbit bit_source 0 {vdd}
rbit bit_source bit 1k
vbitb bitb_source 0 0
rbitb bitb_source bitb 1k
vphc phc_source 0 0
rphc phc_source phc 1k

* Place blocks with their real loads
xbias vdda vssa en ib1 ib2 ibr1 ibr2 ibias
xint1 inp inn d1p d1n o1p o1n o1p o1n s1p s1n c1 vcm ib1 ibr1 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ rst rstb en vdda vssa int1
xint2 o1p o1n d2p d2n o2p o2n o2p o2n s2p s2n c2 vcm ib2 ibr2 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ rst rstb en vdda vssa int2
xcomp o2p o2n phc qbit qbitb vdda vssa comp
xdac bit bitb ph2d ph2db refp refn d1p d1n d2p d2n vdda vssa refsw

* Probe currents, off at DC
iout_p 0 o1p dc 0 ac 0
iout_n 0 o1n dc 0 ac 0
isum_p 0 s1p dc 0 ac 0
isum_n 0 s1n dc 0 ac 0

.control
set num_threads=1

* Read the summing nodes in reset
op
let vsum = 1000*(v(s1p) - v(s1n))
let cm_mv = 1000*((v(o1p) + v(o1n))/2 - v(vcm))
set vsum = "$&vsum"
echo "vos_reset_mv = $&vsum"
echo "cm_error_mv = $&cm_mv"

* Drive a differential current into the outputs
alter iout_p acmag = 1
alter iout_n acmag = 1
alter iout_n acphase = 180
ac lin 1 1 1
let dvo_out = real(v(o1p) - v(o1n))
set dvo_out = "$&dvo_out"
alter iout_p acmag = 0
alter iout_n acmag = 0

* Drive it into the summing nodes
alter isum_p acmag = 1
alter isum_n acmag = 1
alter isum_n acphase = 180
ac lin 1 1 1
let dvo_sum = real(v(o1p) - v(o1n))
let dvi_sum = real(v(s1p) - v(s1n))

* Divide out the reset loop
let factor = ($dvo_out - dvo_sum)/(dvi_sum - dvo_sum)
echo "reset_loop_factor = $&factor"
if factor > 0.1 & factor < 1.1
  let vos = $vsum/factor
  echo "vos_mv = $&vos"
else
  echo "reset loop factor out of range; no offset read"
end
.endc
.end
