* kedge_ota: three-stage nested-Miller OTA of kedgesense.
* inn is X, the summing island (inverting input); inp is VCM = 0.7 V.
* Stage 1 (inverting from inp): NMOS pair folded into PMOS cascodes, NMOS mirror load (l=2u).
*   The X device's drain is the fold node f1, held by a PMOS cascode. The cascodes' gate vbf
*   comes from a replica of the pair's source (XMfr, from inp) lifted by a diode (XMfw) and
*   dropped by a replica of the cascode (XMfd): f1 sits one diode Vgs above the pair's source at
*   every corner, so the pair keeps its Vds when the thresholds fall (design review B8), and no
*   avdd-referenced device sets f1 (design review R2).
* Stage 2 (non-inverting): NMOS common source into a PMOS 1:1 mirror of short, narrow devices
*   (low gm, mirror pole kept high), sink on the weak-diode line vbnc (low gm); no fixed current
*   share (design review B1: the noise current of stage 2 reaches OUT above the crossover).
* Stage 3 (inverting): PMOS common source, NMOS current-source load from a local diode.
* Cm1: out to the stage-1 output (s1), Cm2: out to the stage-2 output (s2); cap_cmim, top plate
* (PLUS) on the stage output, bottom plate (MINUS) on out, the low-impedance node.
* Sizing: python3 -m sizing.size is quoted as "sizing" below.
* Ports: vbpc (the PMOS cascode gate of kedge_bias) is no port of this version: no device here
* uses it (design review B6).
.subckt kedge_ota inp inn out avdd avss vbn vbnc vbp
* ---- stage 1 ----
XM5   s    vbn  avss avss sg13_lv_nmos w=210u l=1u ng=21 $ tail, 21 units of kedge_bias's 10 uA NMOS source = 210 uA
XM1   f1   inn  s    avss sg13_lv_nmos w=60u l=1u ng=6 $ X device, drain on the fold node f1; 90 um2 for the offset row
XM2   f2   inp  s    avss sg13_lv_nmos w=60u l=1u ng=6 $ VCM device, matched to XM1 (separate instance, own mismatch draw)
XM3   f1   vbp  avdd avdd sg13_lv_pmos w=70u l=1u ng=7 $ fold source, 14 PMOS units = 140 uA (105 pair + 35 fold)
XM4   f2   vbp  avdd avdd sg13_lv_pmos w=70u l=1u ng=7 $ fold source, matched to XM3
XM3c  g1   vbf  f1   f1   sg13_lv_pmos w=60u l=0.3u ng=6 $ PMOS cascode, gate on vbf; own n-well tied to f1, so no body effect carries avdd into f1 (supply row)
XM4c  s1   vbf  f2   f2   sg13_lv_pmos w=60u l=0.3u ng=6 $ PMOS cascode, output side, matched to XM3c (own n-well on f2)
XM7a  g1   g1   avss avss sg13_lv_nmos w=10u l=2u ng=1 $ mirror diode at about the Vgs of XM6, so s1 and g1 sit alike; l=2u for the stage-1 gain
XM7b  s1   g1   avss avss sg13_lv_nmos w=10u l=2u ng=1 $ mirror output, matched to XM7a
* fold-cascode gate vbf (design review B8): vbf = inp - Vgs(XMfr) + Vgs(XMfw) - Vsg(XMfd), so
* f1 = vbf + Vsg(XM3c) = s + Vgs(XMfw) with XMfr at the pair's and XMfd at the cascode's density
XMfr  avdd inp  fs   avss sg13_lv_nmos w=6u l=1u ng=1 $ replica of the pair device (about 10 uA at the pair's ID/W), source fs follows s
XMfs  fs   vbn  avss avss sg13_lv_nmos w=20u l=1u ng=2 $ 2 NMOS units = 20 uA: XMfr's 10 uA and XMfw's 10 uA
XMfw  fa   fa   fs   avss sg13_lv_nmos w=6u l=1u ng=1 $ lift diode, 10 uA: its Vgs is the pair's Vds
XMfp  fa   vbp  avdd avdd sg13_lv_pmos w=10u l=1u ng=2 $ 2 PMOS units = 20 uA into fa: XMfw's and XMfd's 10 uA each
XMfd  vbf  vbf  fa   fa   sg13_lv_pmos w=16u l=0.3u ng=2 $ replica of the cascode at its ID/W (own n-well on fa), 10 uA
XMfq  vbf  vbn  avss avss sg13_lv_nmos w=10u l=1u ng=1 $ 1 NMOS unit = 10 uA out of vbf
* ---- stage 2 ----
XM6   h    s1   avss avss sg13_lv_nmos w=20u l=2u ng=2 $ stage-2 input, gm2 = gm6 (1:1 mirror)
XM8a  h    h    avdd avdd sg13_lv_pmos w=6u l=0.5u ng=1 $ mirror diode: narrow for a low gm (noise), short for a high mirror pole
XM8b  s2   h    avdd avdd sg13_lv_pmos w=6u l=0.5u ng=1 $ mirror output, 1:1
XM9   s2   vbnc avss avss sg13_lv_nmos w=4u l=3u ng=1 $ sink, 4x the weak diode of kedge_bias (w=1u l=3u at 10 uA): about 40 uA at a low gm/ID
* ---- stage 3 ----
XM10  out  s2   avdd avdd sg13_lv_pmos w=240u l=0.25u ng=24 $ driver, gm3; short l for a small C2
XM11  out  nb3  avss avss sg13_lv_nmos w=120u l=0.5u ng=12 $ load, 12x XM11d; short L keeps its Cgd from out small
XM11d nb3  nb3  avss avss sg13_lv_nmos w=10u l=0.5u ng=1 $ local diode: out's steps reach no shared bias net
XM11p nb3  vbp  avdd avdd sg13_lv_pmos w=20u l=1u ng=4  $ 4 PMOS units = 40 uA into the local diode
* ---- compensation ----
XCm1  s1   out  cap_cmim w=27.4u l=27.4u $ Cm1, top plate on s1
XCm2  s2   out  cap_cmim w=13u l=13u $ Cm2, top plate on s2
XCnb3 nb3 avss cap_cmim w=36u l=36u $ 2 pF on the local sink bias: filters the local diode's noise, which XM11 copies twelve times into OUT; top plate on nb3, bottom on avss
* ---- estimated wire loads (design review B4) ----
* Schematic only: this block goes once the OTA is drawn and extracted (its layout key in the
* sign-off configuration). Each net's strap length comes from the floorplan the layout follows
* (device rows about 100 um wide, the Miller caps beside s1, s2 and out); Metal2 0.2 um wide,
* 0.073 fF/um to the substrate by the kit's Magic extraction rules (18.2 aF/um2 of area and
* 34.8 aF/um of each edge), taken as 0.1 fF/um for the neighbouring straps.
cw_inn  inn  avss 3f    $ 30 um x 0.1 fF/um: X port to the two halves of XM1
cw_inp  inp  avss 3f    $ 30 um x 0.1 fF/um: VCM port to XM2 and the replica XMfr
cw_s    s    avss 2f    $ 20 um x 0.1 fF/um: tail node, common-centroid pair
cw_f1   f1   avss 2.5f  $ 25 um x 0.1 fF/um: XM1 drain, XM3, XM3c
cw_f2   f2   avss 2.5f  $ 25 um x 0.1 fF/um: XM2 drain, XM4, XM4c
cw_g1   g1   avss 2f    $ 20 um x 0.1 fF/um: mirror gate line XM7a/XM7b
cw_s1   s1   avss 5f    $ 50 um x 0.1 fF/um: XM4c/XM7b drains to XM6's gate and Cm1's top plate
cw_h    h    avss 1.5f  $ 15 um x 0.1 fF/um: stage-2 mirror gate line
cw_s2   s2   avss 5f    $ 50 um x 0.1 fF/um: XM8b/XM9 drains to XM10's gate row and Cm2's top plate
cw_out  out  avss 8f    $ 80 um x 0.1 fF/um: XM10/XM11 drain rows, Cm1 and Cm2 bottom plates, the port
cw_nb3  nb3  avss 2f    $ 20 um x 0.1 fF/um: local sink bias to XM11's gates and XCnb3
cw_vbf  vbf  avss 1.5f  $ 15 um x 0.1 fF/um: fold-cascode gate line
cw_fa   fa   avss 1f    $ 10 um x 0.1 fF/um
cw_fs   fs   avss 1f    $ 10 um x 0.1 fF/um
cw_vbn  vbn  avss 10f   $ 100 um x 0.1 fF/um: the bias lines run along the device rows
cw_vbnc vbnc avss 10f   $ 100 um x 0.1 fF/um
cw_vbp  vbp  avss 10f   $ 100 um x 0.1 fF/um
.ends kedge_ota
