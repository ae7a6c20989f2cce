* kedge_bias: bias of the kedgesense OTA (wide-swing cascode mirrors).
* A 10 uA bench current flows from avdd into ibias, a diode-connected NMOS (through its
* wide-swing cascode). vbn/vbnc bias NMOS current sources and their cascodes; vbp/vbpc bias
* PMOS current sources and cascodes. Unit NMOS source: w=10u l=1u at 10 uA (ID/W 1 A/m,
* gm/ID about 14 at ss_hot, Vdsat about 0.1 V for the tail's 0.15 V at 1.03 V). Unit PMOS
* source: w=5u l=1u at 10 uA (ID/W 2 A/m, gm/ID about 7: low gm for offset and noise).
* Branch current: 10 uA reference + three 10 uA branches = 40 uA (budget 0.1 mA).
.subckt kedge_bias avdd avss ibias vbn vbnc vbp vbpc
Rvbn ibias vbn 1 $ vbn is the reference diode's gate (named port)
* reference: a plain diode, so the bias always starts from the bench current
XMr   ibias ibias avss avss sg13_lv_nmos w=10u l=1u ng=1 $ unit NMOS source, 10 uA: vbn = ibias
* vbnc: a weak NMOS diode (Vt + 2 Vov) fed 10 uA by a PMOS unit
XMpn  vbnc vbp avdd avdd sg13_lv_pmos w=5u l=1u ng=1    $ PMOS unit, 10 uA into the vbnc diode
XMnc  vbnc vbnc avss avss sg13_lv_nmos w=1u l=3u ng=1   $ weak diode: vbnc = Vgs(cascode) + about 0.15 V of Vds for the sources
* vbp: PMOS wide-swing diode, 10 uA pulled by a cascoded NMOS unit
XMp   np   vbp  avdd avdd sg13_lv_pmos w=5u l=1u ng=1   $ PMOS unit at 10 uA: sets vbp
XMpc  vbp  vbpc np   avdd sg13_lv_pmos w=5u l=0.5u ng=1 $ cascode of the PMOS reference
XMn1  n1   vbn  avss avss sg13_lv_nmos w=10u l=1u ng=1  $ NMOS unit, 10 uA for the vbp branch
XMn1c vbp  vbnc n1   avss sg13_lv_nmos w=10u l=0.5u ng=1 $ its cascode
* vbpc: a weak PMOS diode (|Vt| + 2 Vov below avdd) pulled 10 uA by a cascoded NMOS unit
XMwp  vbpc vbpc avdd avdd sg13_lv_pmos w=1u l=1u ng=1   $ weak diode: vbpc leaves about 0.25 V on the PMOS sources
XMn2  n2   vbn  avss avss sg13_lv_nmos w=10u l=1u ng=1  $ NMOS unit, 10 uA for the vbpc branch
XMn2c vbpc vbnc n2   avss sg13_lv_nmos w=10u l=0.5u ng=1 $ its cascode
.ends kedge_bias
