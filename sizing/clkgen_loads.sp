Iglarn clock generator loads, measured
* int1, int2, refsw and comp from their schematic files with ibias, running at vcm, their phases
* driven by ideal sources in the macro's sequence. Each phase's load is the charge that its source
* delivers on an edge of the second cycle over the rail: benches/clkgen.sp loads each phase with
* the larger of its rising and falling figure. Run it with signoff sim on a configuration that lists
* those five cells with their schematics and this deck as its bench.

* Supplies and references
vdda vdda 0 {vdd}
vssa vssa 0 0
vref_p refp 0 1.3
vref_n refn 0 0.5
vcm vcm 0 0.9
vinp inp 0 0.9
vinn inn 0 0.9
ven en 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}

* Drive the phases: 20 ns non-overlap, delayed phases 4 ns late, phc 7 ns from ph2d falling
.param t=3.90625u e=1n
vph1 ph1 0 pulse(0 {vdd} 0 {e} {e} {t/2-25n} {t})
vph1b ph1b 0 pulse({vdd} 0 0 {e} {e} {t/2-25n} {t})
vph1d ph1d 0 pulse(0 {vdd} 0 {e} {e} {t/2-21n} {t})
vph1db ph1db 0 pulse({vdd} 0 0 {e} {e} {t/2-21n} {t})
vph2 ph2 0 pulse(0 {vdd} {t/2} {e} {e} {t/2-25n} {t})
vph2b ph2b 0 pulse({vdd} 0 {t/2} {e} {e} {t/2-25n} {t})
vph2d ph2d 0 pulse(0 {vdd} {t/2} {e} {e} {t/2-21n} {t})
vph2db ph2db 0 pulse({vdd} 0 {t/2} {e} {e} {t/2-21n} {t})
vphc phc 0 pulse(0 {vdd} {t-14n} {e} {e} 6n {t})

* Place the blocks as the macro does
xbias vdda vssa en ib1 ib2 ibr1 ibr2 ibias
xint1 inp inn d1p d1n v1p v1n v1p v1n s1p s1n c1 vcm ib1 ibr1 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ rst rstb en vdda vssa int1
xint2 v1p v1n d2p d2n v2p v2n v2p v2n s2p s2n c2 vcm ib2 ibr2 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ rst rstb en vdda vssa int2
xcomp v2p v2n phc bit bitb vdda vssa comp
xdac bit bitb ph2d ph2db refp refn d1p d1n d2p d2n vdda vssa refsw

.control
set num_threads=1
save vph1#branch vph1b#branch vph1d#branch vph1db#branch vph2#branch vph2b#branch vph2d#branch vph2db#branch vphc#branch
tran 0.1n 8u 0 0.5n
* Integrate each source's charge over a window round each edge of the second cycle
* Print the charge of each edge, rising then falling, in C
meas tran q_on_ph1 integ i(vph1) from=3.89u to=3.93u
meas tran q_off_ph1 integ i(vph1) from=5.82u to=5.85u
echo ph1 $&q_on_ph1 $&q_off_ph1
meas tran q_on_ph1b integ i(vph1b) from=3.89u to=3.93u
meas tran q_off_ph1b integ i(vph1b) from=5.82u to=5.85u
echo ph1b $&q_on_ph1b $&q_off_ph1b
meas tran q_on_ph1d integ i(vph1d) from=3.89u to=3.93u
meas tran q_off_ph1d integ i(vph1d) from=5.82u to=5.85u
echo ph1d $&q_on_ph1d $&q_off_ph1d
meas tran q_on_ph1db integ i(vph1db) from=3.89u to=3.93u
meas tran q_off_ph1db integ i(vph1db) from=5.82u to=5.85u
echo ph1db $&q_on_ph1db $&q_off_ph1db
meas tran q_on_ph2 integ i(vph2) from=5.85u to=5.88u
meas tran q_off_ph2 integ i(vph2) from=7.77u to=7.80u
echo ph2 $&q_on_ph2 $&q_off_ph2
meas tran q_on_ph2b integ i(vph2b) from=5.85u to=5.88u
meas tran q_off_ph2b integ i(vph2b) from=7.77u to=7.80u
echo ph2b $&q_on_ph2b $&q_off_ph2b
meas tran q_on_ph2d integ i(vph2d) from=5.85u to=5.88u
meas tran q_off_ph2d integ i(vph2d) from=7.77u to=7.80u
echo ph2d $&q_on_ph2d $&q_off_ph2d
meas tran q_on_ph2db integ i(vph2db) from=5.85u to=5.88u
meas tran q_off_ph2db integ i(vph2db) from=7.77u to=7.80u
echo ph2db $&q_on_ph2db $&q_off_ph2db
meas tran q_on_phc integ i(vphc) from=7.795u to=7.802u
meas tran q_off_phc integ i(vphc) from=7.802u to=7.812u
echo phc $&q_on_phc $&q_off_phc
.endc
.end
