* kedge_bias: cascode mirrors of kedgesense, fed by a 10 uA bench current into ibias
* units: nmos w=10u l=1u and pmos w=5u l=1u at 10 uA; every pull copies the reference's vds
.subckt kedge_bias avdd avss ibias vbn vbnc vbp

* reference
XMrc  ibias ibias vbn  avss sg13_lv_nmos w=10u l=0.5u ng=1 $ cascode diode: ibias is the pulls' cascode gate
XMr   vbn   vbn   avss avss sg13_lv_nmos w=10u l=1u ng=1 $ nmos unit; no avdd-referred device sets vbn

* vbpc
XMwp  vbpc vbpc avdd avdd sg13_lv_pmos w=1u l=1u ng=1 $ weak diode, leaves about 0.25 V on the pmos sources
XMn2  n2   vbn   avss avss sg13_lv_nmos w=10u l=1u ng=1 $ one unit, 10 uA for the vbpc branch
XMn2c vbpc ibias n2   avss sg13_lv_nmos w=10u l=0.5u ng=1 $ copy of XMrc

* vbp, the fold sources' gate line
XMp   np   vbp  avdd avdd sg13_lv_pmos w=20u l=1u ng=4 $ four units at 40 uA: the line recovers from a supply step four times faster than at 10 uA
XMpc  vbp  vbpc np   avdd sg13_lv_pmos w=20u l=0.5u ng=4 $ cascode of the pmos reference
XMn1  n1   vbn   avss avss sg13_lv_nmos w=40u l=1u ng=4 $ four units, the vbp line's 40 uA
XMn1c vbp  ibias n1   avss sg13_lv_nmos w=40u l=0.5u ng=4 $ copy of XMrc

* vbnc
XMpn  vbnc vbp  avdd avdd sg13_lv_pmos w=5u l=1u ng=1 $ one unit, 10 uA into the vbnc diode
XMnc  vbnc vbnc avss avss sg13_lv_nmos w=1u l=3u ng=1 $ weak diode, the ota's low-gm stage-2 sink copies it

* decoupling, bottom plates on the supply each line follows
XCvbp vbp avdd cap_cmim w=25.8u l=25.8u $ 1 pF: vbp follows a supply step at once, as the pmos sources' gates must
XCvbpc vbpc avdd cap_cmim w=12.9u l=12.9u $ 0.25 pF: the pmos reference's cascode gate follows avdd too
XCvbn vbn  avss cap_cmim w=25.8u l=25.8u $ 1 pF against the kicks of the nmos sources' drains
XCvbnc vbnc avss cap_cmim w=25.8u l=25.8u $ 1 pF: filters the noise that the stage-2 sink copies four times

* estimated wire loads, metal2 at 0.1 fF/um over a 60 um floorplan
cw_ibias ibias avss 4f
cw_vbn   vbn   avss 4f
cw_vbnc  vbnc  avss 3f
cw_vbp   vbp   avss 4f
cw_vbpc  vbpc  avss 3f
cw_n1    n1    avss 1f
cw_n2    n2    avss 1f
cw_np    np    avss 1f
.ends kedge_bias
