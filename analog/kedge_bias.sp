* kedge_bias: bias of the kedgesense OTA (cascode mirrors).
* A 10 uA bench current flows from avdd into ibias, two stacked NMOS diodes (a cascode reference:
* ibias is the cascode gate, vbn the source gate, and each pull copies the reference's Vds).
* Every branch is pulled or pushed by a mirror of that stack, so the bias starts from the bench
* current alone (no loop, no zero-current state). vbn is the reference diode itself: no PMOS
* (avdd-referenced) device sits in its path, so a step on avdd does not move the NMOS sources'
* currents; through the input pair's Cgs a moving tail node would put charge on X (supply row,
* design review R2). vbn/vbnc bias NMOS current sources and their cascodes; vbp/vbpc bias PMOS current sources and cascodes. Unit NMOS source: w=10u l=1u at
* 10 uA (ID/W 1 A/m, gm/ID about 14 at ss_hot, Vdsat about 0.1 V for the tail's 0.15 V at
* 1.03 V). Unit PMOS source: w=5u l=1u at 10 uA (ID/W 2 A/m, gm/ID about 7: low gm for offset
* and noise).
* Branch current: 10 uA reference + three 10 uA branches = 40 uA (budget 0.1 mA).
.subckt kedge_bias avdd avss ibias vbn vbnc vbp vbpc
* reference: two stacked diodes, always on with the bench current
XMrc  ibias ibias vbn  avss sg13_lv_nmos w=10u l=0.5u ng=1 $ cascode diode: ibias = Vgs(cascode) + vbn, gate of the pulls' cascodes
XMr   vbn   vbn   avss avss sg13_lv_nmos w=10u l=1u ng=1 $ unit NMOS source at 10 uA: the reference, and vbn
* vbpc: a weak PMOS diode (|Vt| + 2 Vov below avdd) pulled 10 uA by a cascoded unit
XMwp  vbpc vbpc avdd avdd sg13_lv_pmos w=1u l=1u ng=1   $ weak diode: vbpc leaves about 0.25 V on the PMOS sources
XMn2  n2   vbn   avss avss sg13_lv_nmos w=10u l=1u ng=1 $ NMOS unit, 10 uA for the vbpc branch
XMn2c vbpc ibias n2   avss sg13_lv_nmos w=10u l=0.5u ng=1 $ its cascode, a copy of XMrc: Vds(XMn2) = Vds(XMr)
* vbp: PMOS wide-swing diode (cascode gate vbpc), pulled 10 uA by a cascoded unit
XMp   np   vbp  avdd avdd sg13_lv_pmos w=5u l=1u ng=1   $ PMOS unit at 10 uA: sets vbp
XMpc  vbp  vbpc np   avdd sg13_lv_pmos w=5u l=0.5u ng=1 $ cascode of the PMOS reference
XMn1  n1   vbn   avss avss sg13_lv_nmos w=10u l=1u ng=1 $ NMOS unit, 10 uA for the vbp branch
XMn1c vbp  ibias n1   avss sg13_lv_nmos w=10u l=0.5u ng=1 $ its cascode, a copy of XMrc: Vds(XMn1) = Vds(XMr)
* vbnc: a weak NMOS diode (Vt + 2 Vov) fed 10 uA by a PMOS unit
XMpn  vbnc vbp  avdd avdd sg13_lv_pmos w=5u l=1u ng=1   $ PMOS unit, 10 uA into the vbnc diode
XMnc  vbnc vbnc avss avss sg13_lv_nmos w=1u l=3u ng=1   $ weak diode: vbnc = Vgs(cascode) + about 0.15 V of Vds for the sources
* supply-step decoupling: PMOS gate lines ride on avdd, NMOS gate lines on avss, at once
* (a 50 mV, 1 ns step on avdd must not change any current source while the diodes' 10 uA
* would take tens of ns to recharge the gate loads; supply row, design review R2)
XCvbp avdd vbp  cap_cmim w=25.8u l=25.8u $ 1 pF: vbp follows avdd; top plate on avdd, bottom on vbp (the bias line)
XCvbpc avdd vbpc cap_cmim w=12.9u l=12.9u $ 0.25 pF: the PMOS cascode gate follows avdd
XCvbn vbn  avss cap_cmim w=25.8u l=25.8u $ 1 pF: vbn holds against the kicks of the NMOS sources' drains
XCvbnc vbnc avss cap_cmim w=12.9u l=12.9u $ 0.25 pF: the NMOS cascode gate holds to avss
.ends kedge_bias
