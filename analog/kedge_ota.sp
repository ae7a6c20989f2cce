* kedge_ota: three-stage nested-miller ota of kedgesense
* inn is the summing island x, inp is vcm (0.7 V); cap_cmim top plates face the stage outputs
.subckt kedge_ota inp inn out avdd avss vbn vbnc vbp

* stage 1: nmos pair folded into pmos cascodes, nmos mirror load
XM5   s    vbn  avss avss sg13_lv_nmos w=210u l=1u ng=21 $ tail, 21 units of kedge_bias's 10 uA source: 222 uA sets gm1 and stage 1's slew
XM1   f1   inn  s    avss sg13_lv_nmos w=60u l=1u ng=6 $ x device: width kept small for the x island's capacitance; loop gm1 1.13 mS at ss_hot, sized 1.33 mS
XM2   f2   inp  s    avss sg13_lv_nmos w=60u l=1u ng=6 $ vcm device, own instance for its own mismatch draw
XM3   f1   vbp  avdd avdd sg13_lv_pmos w=135u l=1.5u ng=10 $ fold source, 0.75 to 0.9 of the tail: each fold branch keeps 36 uA or more through a kicked step
XM4   f2   vbp  avdd avdd sg13_lv_pmos w=135u l=1.5u ng=10 $ fold source, matched to XM3; l=1.5u halves its pull on f1 from a supply step
XM3c  g1   vbf  f1   f1   sg13_lv_pmos w=60u l=0.3u ng=6 $ fold cascode, own n-well on f1; short l for a fold pole near 680 MHz at ss_hot
XM4c  s1   vbf  f2   f2   sg13_lv_pmos w=60u l=0.3u ng=6 $ fold cascode, own n-well on f2
XM7a  g1   g1   avss avss sg13_lv_nmos w=24u l=2u ng=2 $ mirror diode: wide enough that XM7b saturates at ff_hot with s1 at 0.29 V
XM7b  s1   g1   avss avss sg13_lv_nmos w=24u l=2u ng=2 $ mirror output, matched to XM7a
XCfs  vbp  avdd cap_cmim w=40u l=40u $ 2.4 pF: the fold gates ride a supply step at the ota, bottom plate on avdd

* fold cascode gate: a follower of vcm, referred and filtered to avss
XMft  avdd inp  m1   avss sg13_lv_nmos w=40u l=0.5u ng=4 $ upper half of a self-cascode: takes the supply step off XMfr's drain
XMfr  m1   inp  vbf  avss sg13_lv_nmos w=6u l=3u ng=1 $ follower, puts f1 about 0.27 V above the tail node at ff_hot
XMfs  vbf  vbn  avss avss sg13_lv_nmos w=10u l=1u ng=1 $ one 10 uA unit, from avss: no avdd-referred current feeds vbf
XCvbf vbf  avss cap_cmim w=26u l=26u $ 1 pF to avss holds vbf against the cascodes' gate kicks, bottom plate on avss

* stage 2: non-inverting, nmos common source into a pmos mirror
XM6   h    s1   avss avss sg13_lv_nmos w=20u l=2u ng=2 $ gm2 0.37 mS at ss_hot, sized 0.38 mS
XM8a  h    h    avdd avdd sg13_lv_pmos w=4u l=0.5u ng=1 $ narrow for a low noise gm, short for its pole
XM8b  s2   h    avdd avdd sg13_lv_pmos w=4u l=0.5u ng=1 $ mirror output, 1:1
XM9   s2   vbnc avss avss sg13_lv_nmos w=4u l=3u ng=1 $ sink on the weak-diode line: a quarter of the gm of a vbn sink

* stage 3: pmos common source
XM10  out  s2   avdd avdd sg13_lv_pmos w=240u l=0.25u ng=24 $ driver, gm3 6.35 mS at ss_hot, sized 5.39 mS; short l for a small c2
XM11  out  nb3  avss avss sg13_lv_nmos w=120u l=0.5u ng=12 $ load, 12 times XM11d: stage 3's 564 uA at ss_hot; short l keeps its cgd from out small
XM11d nb3  nb3  avss avss sg13_lv_nmos w=10u l=0.5u ng=1 $ local diode: out's steps reach no shared bias net
XM11p nb3  vbp  avdd avdd sg13_lv_pmos w=20u l=1u ng=4 $ 40 uA into the local diode
XCnb3 nb3  avss cap_cmim w=36u l=36u $ 2 pF: filters the local diode's noise, which XM11 copies twelve times

* compensation
XCm1  s1   out  cap_cmim w=27.4u l=27.4u $ cm1 1.24 pF, sized 1.24 pF; top plate on s1
XCm2  s2   out  cap_cmim w=13u l=13u $ cm2 0.28 pF, sized 0.27 pF; the loop adds cgd of XM10
.ends kedge_ota
