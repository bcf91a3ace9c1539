Iglarn OTA gain, unity-gain frequency and slew for the model
* The model bench writes this deck's .param lines (capacitors of this corner's netlist), the corner's
* header, the ibias cell and the ota1 and ota2 subcircuits from their own files ahead of it.

* Supplies and bias
vdda vdda 0 {vdd}
vssa vssa 0 0
ven en_source 0 {vdd}
ren en_source en 1k
venb enb_source 0 0
renb enb_source enb 1k
vcm vcm 0 0.9
* Bias the open loops from a reference of their own, so every OTA's diode takes its full current
xbias vdda vssa en ib1 ib2 ibr1 ibr2 ibias
xbias_open vdda vssa en ib1_open ib2_open ibr1_open ibr2_open ibias

* Drive the open loops' inputs and the integrators' sampling capacitors
* Each integrator's drive steps by its step_diff, as its largest step in operation asks, and back.
vac ac 0 dc 0 ac 1
eacp acp vcm ac 0 0.5
eacn acn vcm ac 0 -0.5
vdrive1 drive1 0 pwl(0 0 2u 0 2.002u {step1_diff} 12u {step1_diff} 12.002u 0)
ed1p d1p vcm drive1 0 0.5
ed1n d1n vcm drive1 0 -0.5
vdrive2 drive2 0 pwl(0 0 2u 0 2.002u {step2_diff} 12u {step2_diff} 12.002u 0)
ed2p d2p vcm drive2 0 0.5
ed2n d2n vcm drive2 0 -0.5

* Open each OTA above 0.01 Hz, loaded as in ph2
* The 1 GOhm ties close a resistive DC loop and the 1 F capacitors pass the input, so v(o)/v(s) at
* 0.1 Hz is the OTA's own DC gain, and no path through a feedback capacitor adds to its gain.
xopen1 a1p a1n b1p b1n y1p y1n e1 ib1_open ibr1_open ra1_open en enb vdda vssa ota1
cia1p acp a1p 1
cia1n acn a1n 1
rta1p b1p a1p 1g
rta1n b1n a1n 1g
cla1p b1p 0 {load1}
cla1n b1n 0 {load1}
xopen2 a2p a2n b2p b2n y2p y2n e2 ib2_open ibr2_open ra2_open en enb vdda vssa ota2
cia2p acp a2p 1
cia2n acn a2n 1
rta2p b2p a2p 1g
rta2n b2n a2n 1g
cla2p b2p 0 {load2}
cla2n b2n 0 {load2}

* Place ota1 as in ph2 for the step: Cs1 from the drive, Ci1 across, 1 GOhm ties for DC
xota1 s1p s1n o1p o1n x1p x1n c1 ib1 ibr1 ra1 en enb vdda vssa ota1
cs1p d1p s1p {cs1}
cs1n d1n s1n {cs1}
ci1p s1p o1p {ci1}
ci1n s1n o1n {ci1}
rt1p o1p s1p 1g
rt1n o1n s1n 1g
cp1p s1p 0 {cp1}
cp1n s1n 0 {cp1}
cl1p o1p 0 {cl1}
cl1n o1n 0 {cl1}

* Place ota2 likewise with Cs2a + Cs2b and Ci2
xota2 s2p s2n o2p o2n x2p x2n c2 ib2 ibr2 ra2 en enb vdda vssa ota2
cs2p d2p s2p {cs2}
cs2n d2n s2n {cs2}
ci2p s2p o2p {ci2}
ci2n s2n o2n {ci2}
rt2p o2p s2p 1g
rt2n o2n s2n 1g
cp2p s2p 0 {cp2}
cp2n s2n 0 {cp2}
cl2p o2p 0 {cl2}
cl2n o2n 0 {cl2}

* Hold the output common mode at vcm
* An ideal loop stands in for the SC CMFB, which has no DC path with the switches still. It stays
* between the rails, as the circuit does: unbounded, it let the DC solution put c below vssa,
* where the power-down switches from c to the outputs conduct.
ecm1 c1 0 vol='max(0, min(v(vdda), v(ib1) + 20*((v(o1p) + v(o1n))/2 - 0.9)))'
ecm2 c2 0 vol='max(0, min(v(vdda), v(ib2) + 20*((v(o2p) + v(o2n))/2 - 0.9)))'
ecm3 e1 0 vol='max(0, min(v(vdda), v(ib1_open) + 20*((v(b1p) + v(b1n))/2 - 0.9)))'
ecm4 e2 0 vol='max(0, min(v(vdda), v(ib2_open) + 20*((v(b2p) + v(b2n))/2 - 0.9)))'

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let cm_1 = (v(b1p) + v(b1n))/2
let cm_2 = (v(b2p) + v(b2n))/2
echo "ota1_output_cm = $&cm_1"
echo "ota2_output_cm = $&cm_2"

* Write open-loop gains at the OTA terminals
ac dec 20 0.1 100meg
let gain1 = (v(b1p) - v(b1n))/(v(a1p) - v(a1n))
let gain2 = (v(b2p) - v(b2n))/(v(a2p) - v(a2n))
wrdata model_gain.txt gain1 gain2

* Write step responses for the slew rate
tran 5n 22u 0 5n
let out1 = v(o1p) - v(o1n)
let out2 = v(o2p) - v(o2n)
wrdata model_slew.txt out1 out2
.endc
.end
