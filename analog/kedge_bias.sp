* kedge_bias: bias of the kedgesense OTA (cascode mirrors).
* A 10 uA bench current flows from avdd into ibias, two stacked NMOS diodes (a cascode reference:
* ibias is the cascode gate, vbn the source gate, and each pull copies the reference's Vds).
* Every branch is pulled or pushed by a mirror of that stack, so the bias starts from the bench
* current alone (no loop, no zero-current state). vbn is the reference diode itself: no PMOS
* (avdd-referenced) device sits in its path, so a step on avdd does not move the NMOS sources'
* currents; through the input pair's Cgs a moving tail node would put charge on X (supply row,
* design review R2). vbn/vbnc bias NMOS current sources and their cascodes (vbnc also the OTA's
* low-gm stage-2 sink); vbp biases PMOS current sources; vbpc is the cascode gate of the PMOS
* reference here, no port (the OTA uses no PMOS cascode: design review B6). Unit NMOS source: w=10u l=1u at
* 10 uA (ID/W 1 A/m, gm/ID about 14 at ss_hot, Vdsat about 0.1 V for the tail's 0.15 V at
* 1.03 V). Unit PMOS source: w=5u l=1u at 10 uA (ID/W 2 A/m, gm/ID about 7: low gm for offset
* and noise).
* Branch current: 10 uA reference + three 10 uA branches = 40 uA (budget 0.1 mA).
.subckt kedge_bias avdd avss ibias vbn vbnc vbp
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
* would take tens of ns to recharge the gate loads; supply row, design review R2). Each cap's
* bottom plate (MINUS) is on the supply it decouples to, the low-impedance side, so the plate's
* substrate capacitance loads avdd or avss and not the bias line (design review B6).
XCvbp vbp avdd cap_cmim w=25.8u l=25.8u $ 1 pF: vbp follows avdd; top plate on vbp, bottom on avdd
XCvbpc vbpc avdd cap_cmim w=12.9u l=12.9u $ 0.25 pF: the PMOS reference's cascode gate follows avdd; bottom on avdd
XCvbn vbn  avss cap_cmim w=25.8u l=25.8u $ 1 pF: vbn holds against the kicks of the NMOS sources' drains; bottom on avss
XCvbnc vbnc avss cap_cmim w=25.8u l=25.8u $ 1 pF: vbnc holds to avss; also filters the weak diode's and XMpn's noise, which the OTA's stage-2 sink XM9 copies four times (noise bench, tt, with this branch's stage-2 sink: bias term 45 uV with 0.25 pF, 30 uV with 1 pF); bottom on avss
* ---- estimated wire loads (design review B4) ----
* Schematic only; Metal2 straps at 0.1 fF/um (as in kedge_ota: the kit's Magic rules give
* 0.073 fF/um to the substrate for a 0.2 um line), lengths from the bias block's floorplan
* (two device rows and four decoupling caps, about 60 um across).
cw_ibias ibias avss 4f  $ 40 um x 0.1 fF/um: input pin to the cascode diode and the pulls' cascode gates
cw_vbn   vbn   avss 4f  $ 40 um x 0.1 fF/um: reference diode, the NMOS units, XCvbn
cw_vbnc  vbnc  avss 3f  $ 30 um x 0.1 fF/um
cw_vbp   vbp   avss 4f  $ 40 um x 0.1 fF/um
cw_vbpc  vbpc  avss 3f  $ 30 um x 0.1 fF/um
cw_n1    n1    avss 1f  $ 10 um x 0.1 fF/um
cw_n2    n2    avss 1f  $ 10 um x 0.1 fF/um
cw_np    np    avss 1f  $ 10 um x 0.1 fF/um
.ends kedge_bias
