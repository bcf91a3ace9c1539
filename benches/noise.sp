Iglarn OTA noise, output pole and nulling zero
* Each OTA is placed from its own schematic file, so the figures inside it hold once int1 is drawn.
.include design/int1.spice
.include design/int2.spice

* Supplies and bias
vdda vdda 0 {vdd}
vssa vssa 0 0
ven en_source 0 {vdd}
ren en_source en 1k
venb enb_source 0 0
renb enb_source enb 1k
vcm vcm 0 0.9
xbias vdda vssa en ib1 ib2 ibr1 ibr2 ibias

* Drive both OTAs differentially from one source
vin in 0 dc 0 ac 1
einp inp vcm in 0 0.5
einn inn vcm in 0 -0.5

* Open the loops above a few microhertz
* The inductors hold each OTA at its DC point in unity feedback; the 1 F capacitors pass the input.
cin1p inp s1p 1
cin1n inn s1n 1
lfb1p o1p s1p 1e12
lfb1n o1n s1n 1e12
cin2p inp s2p 1
cin2n inn s2n 1
lfb2p o2p s2p 1e12
lfb2n o2n s2n 1e12

* Place the OTAs
xota1 s1p s1n o1p o1n x1p x1n c1 ib1 ibr1 ra1 en enb vdda vssa ota1
xota2 s2p s2n o2p o2n x2p x2n c2 ib2 ibr2 ra2 en enb vdda vssa ota2

* Hold the output common mode at vcm
* An ideal loop stands in for the SC CMFB, which has no DC path with the switches still. It stays
* between the rails, as the circuit does: unbounded, it let the DC solution put c below vssa,
* where the power-down switches from c to the outputs conduct.
ecm1 c1 0 vol='max(0, min(v(vdda), v(ib1) + 20*((v(o1p) + v(o1n))/2 - 0.9)))'
ecm2 c2 0 vol='max(0, min(v(vdda), v(ib2) + 20*((v(o2p) + v(o2n))/2 - 0.9)))'

* Load each output with about its phase-2 load
* Only the unity-gain frequency reads this load; the post script takes each phase's load from the schematics.
cl1p o1p 0 1.2p
cl1n o1n 0 1.2p
cl2p o2p 0 0.6p
cl2n o2n 0 0.6p

* Size two reference MIMs for the capacitor model of the corner
vref reference 0 0
xreference_small reference 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xreference_large reference 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op

* Print operating point
let gm6_1 = 10*@m.xota1.xm6p1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds8_1 = @m.xota1.xm8p.msky130_fd_pr__pfet_01v8_lvt[gds]
let i6_1 = 10*@m.xota1.xm6p1.msky130_fd_pr__pfet_01v8_lvt[id]
let cgg_1 = 4*@m.xota1.xm1p1.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cc_1 = @c.xota1.xccp1.c1[capacitance] + @c.xota1.xccp2.c1[capacitance] + @c.xota1.xccp3.c1[capacitance]
let cm_1 = (v(o1p) + v(o1n))/2
let gm6_2 = 4*@m.xota2.xm6p1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds8_2 = @m.xota2.xm8p.msky130_fd_pr__pfet_01v8_lvt[gds]
let i6_2 = 4*@m.xota2.xm6p1.msky130_fd_pr__pfet_01v8_lvt[id]
let cgg_2 = @m.xota2.xm1p.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cc_2 = @c.xota2.xccp.c1[capacitance]
let cm_2 = (v(o2p) + v(o2n))/2
let m8_gate_1 = v(ibr1)
let va_1 = v(ra1)
let m8_gate_2 = v(ibr2)
let va_2 = v(ra2)
let small = @c.xreference_small.c1[capacitance]
let large = @c.xreference_large.c1[capacitance]
echo "ota1_gm6 = $&gm6_1"
echo "ota1_gds8 = $&gds8_1"
echo "ota1_i6 = $&i6_1"
echo "ota1_cgg_pair = $&cgg_1"
echo "ota1_cc = $&cc_1"
echo "ota1_output_cm = $&cm_1"
echo "ota2_gm6 = $&gm6_2"
echo "ota2_gds8 = $&gds8_2"
echo "ota2_i6 = $&i6_2"
echo "ota2_cgg_pair = $&cgg_2"
echo "ota2_cc = $&cc_2"
echo "ota2_output_cm = $&cm_2"
echo "ota1_m8_gate = $&m8_gate_1"
echo "ota1_va = $&va_1"
echo "ota2_m8_gate = $&m8_gate_2"
echo "ota2_va = $&va_2"
echo "mim_small = $&small"
echo "mim_large = $&large"

* Write open-loop gains
ac dec 20 100 100meg
let gain1 = v(o1p) - v(o1n)
let gain2 = v(o2p) - v(o2n)
wrdata noise_gain.txt gain1 gain2

* Write input-referred noise densities
noise v(o1p, o1n) vin dec 20 2 2meg
setplot noise1
let density = inoise_spectrum
wrdata noise_ota1.txt density
setplot const
noise v(o2p, o2n) vin dec 20 2 2meg
setplot noise3
let density = inoise_spectrum
wrdata noise_ota2.txt density
.endc
.end
