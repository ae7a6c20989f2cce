* kedgesense OTA characterisation: kedge_ota with kedge_bias in an ideal amplify network
* Amplify network of phi2 without switches: Cs = 1 pF from the input plate p to X, Cf = 0.25 pF
* from X to OUT, Cr = 40 fF from X to AC ground, the OTA's own input capacitance; load 1 pF
* ADC + 0.2 pF wiring (with the Cf path about 1.4 pF). beta2 = Cf/(Cs+Cf+Cr+Cx), about 0.16
* with the OTA's input capacitance of about 0.27 pF (Cr here is 40 fF; the product's is 49 fF).
* DC bias: OUT is held at vout0 by a noiseless path from a shifted copy of OUT into X (an
* inductor of 1 GH: a short at DC, so the gate current of the input pair drops nothing across
* it, open above a few Hz, and no charge leaks onto X during a step).
* Figures: gain_db (open-loop gain at 1 Hz), ugf_mhz (open-loop unity-gain frequency),
* pm_deg and fc_mhz (amplify-loop phase margin and crossover, Tian's two injections at the
* OTA output), psrr_db (avdd to input at 1 Hz), idd_ma (OTA and bias), settle_ns (0.1% of a
* 240 mV output step, worse polarity, step of the input plate with 0.1 ns edges).
.param vout0=0.6
.param vstep=0.06
vdd avdd 0 dc {vdd} ac 0
vss avss 0 0
ib avdd ibias 10u
xb avdd avss ibias vbn vbnc vbp kedge_bias
vcm inp 0 dc 0.7 ac 0
xo inp x o avdd avss vbn vbnc vbp kedge_ota
* Tian probe between the OTA output o and the network node out
vinj out o dc 0 ac 0
iinj 0 out dc 0 ac 0
* amplify network
vp p 0 dc 0 ac 0 pulse(0 {vstep} 5n 0.1n 0.1n 1u 2u)
cs p x 1p
cf x out 0.25p
cr x 0 40f
cl out 0 1.2p
* noiseless DC path: X follows OUT shifted by 0.7 - vout0
eshift ns 0 out 0 1
vshift ns2 ns {0.7-vout0}
ldc ns2 x 1e9
.option method=gear reltol=1e-4
.control
set num_threads=1
save all
op
let idd = -i(vdd)*1000
echo "idd_ma = $&idd"
* 1: open-loop gain A = v(o)/(v(inp)-v(x)), driven differentially from the input plate
alter vp acmag=1
ac dec 20 1 10g
let amp = v(o)/(v(inp)-v(x))
let gdb = db(amp)
meas ac gain_db find gdb at=1
meas ac ugf when gdb=0 fall=1
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"
* 2: supply to output in the same loop; PSRR = A/Add
alter vp acmag=0
alter vdd acmag=1
ac dec 20 1 10g
let add = v(o) - ac1.amp*(v(inp)-v(x))
let psr = db(ac1.amp/add)
meas ac psrr_db find psr at=1
alter vdd acmag=0
* 3, 4: loop gain T by voltage and current injection
alter vinj acmag=1
ac dec 40 1k 10g
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 10g
alter iinj acmag=0
let vb1 = ac3.v(out)
let i1 = -ac3.i(vinj)
let vb2 = v(out)
let zb = vb1/i1
let za = vb2/vb1
let hh = 1 + za/zb - 1/vb1
let tl = -hh*zb/(za+zb)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let pm_deg = 180 + phc
let fc_mhz = fc/1e6
echo "pm_deg = $&pm_deg"
echo "fc_mhz = $&fc_mhz"
meas ac tdc_db find tdb at=1k
* 5, 6: 0.1% settling of a 240 mV output step, both polarities (input plate -+60 mV)
tran 10p 150n 0 20p
let vfin = v(out)[length(v(out))-1]
let err = abs(v(out)-vfin) - 0.24e-3
meas tran tlast1 when err=0 cross=last
let ts1 = (tlast1 - 5n)*1e9
echo "settle_fall_ns = $&ts1"
set tsf = "$&ts1"
alterparam vstep=-0.06
reset
tran 10p 150n 0 20p
let vfin = v(out)[length(v(out))-1]
let err = abs(v(out)-vfin) - 0.24e-3
meas tran tlast2 when err=0 cross=last
let ts2 = (tlast2 - 5n)*1e9
echo "settle_rise_ns = $&ts2"
let ts1 = $tsf
let settle_ns = ts1
if ts2 > ts1
  let settle_ns = ts2
end
echo "settle_ns = $&settle_ns"
.endc
.end
