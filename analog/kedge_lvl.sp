* kedge_lvl: level shifter into the vrail domain for the PMOS gates of S1 and S2 (R3)
*
* in, inb: complementary avdd-domain inputs (avdd 1.08..1.32 V, either side of vrail).
* out follows in, outb follows inb; both swing avss..vrail.
* Core: cross-coupled PMOS latch (q, qb) set by NMOS pull-downs; out = not qb, outb = not q.
* Edge order: in rising pulls qb down at once (out rises fast) while q rises through the latch
* (outb falls one latch delay later), so a PMOS switch gate (outb) turns off fast and turns on
* late: the shifter widens the non-overlap at the S1/S2 PMOS gates instead of eating it.
* Power-up (R3): with avdd absent (in = inb = avss) a vrail-supplied NOR of in and inb pulls q
* down, so outb sits at vrail and neither S1 nor S2 is held on; no static current otherwise.
* All MOS L = 0.13 um unless noted.
*
.subckt kedge_lvl vrail avss in inb out outb
* ---- latch ----
XMna qb in  avss avss sg13_lv_nmos w=1.2u l=0.13u ng=1  $ pulls qb down against 0.3 um PMOS with gate at avdd 1.08 V while vrail is 1.32 V
XMnb q  inb avss avss sg13_lv_nmos w=1.2u l=0.13u ng=1  $ mirror of XMna
XMpa qb q   vrail vrail sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak: width 1:4 to the pull-down, which then wins with its gate at avdd 1.08 V and vrail 1.32 V (ss_hot)
XMpb q  qb  vrail vrail sg13_lv_pmos w=0.3u l=0.13u ng=1 $ mirror of XMpa
* ---- power-up pull-down of q when both inputs are low ----
XMr1 d  in  vrail vrail sg13_lv_pmos w=0.3u l=0.13u ng=1 $ NOR of in and inb in the vrail domain, minimum size (static node)
XMr2 d2 inb d     vrail sg13_lv_pmos w=0.3u l=0.13u ng=1 $ series PMOS of the NOR
XMr3 d2 in  avss  avss  sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NOR pull-down, holds d2 low whenever avdd is up
XMr4 d2 inb avss  avss  sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NOR pull-down
XMr5 q  d2  avss  avss  sg13_lv_nmos w=0.3u l=0.13u ng=1 $ pulls q low (outb high: switch off) with avdd absent
* ---- output inverters (vrail domain), sized for a 6 um PMOS switch gate (about 15 fF) ----
XMo1n out  qb avss  avss  sg13_lv_nmos w=1u l=0.13u ng=1 $ out falls: 3x unit; kedge_top leaves out unconnected (S1 and S2 have no NMOS half), and this inverter stays as qb's load, equal to outb's inverter on q, so the latch switches alike both ways (design review B6)
XMo1p out  qb vrail vrail sg13_lv_pmos w=2u l=0.13u ng=1 $ out rises
XMo2n outb q  avss  avss  sg13_lv_nmos w=1u l=0.13u ng=1 $ outb falls (switch closes)
XMo2p outb q  vrail vrail sg13_lv_pmos w=2u l=0.13u ng=1 $ outb rises (switch opens): one pull-down plus this stage after inb rises
* ---- estimated wire capacitance (design review B4): 0.15 fF/um as in kedge_sc.sp; each shifter
* sits under its switch (S1 or S2) at the array's left end (floorplan in kedge_top.sp) ----
cw_q    q    avss 0.6f  $ 4 um x 0.15 fF/um: latch node
cw_qb   qb   avss 0.6f  $ 4 um x 0.15: latch node
cw_d    d    avss 0.3f  $ 2 um x 0.15: NOR inner node
cw_d2   d2   avss 0.6f  $ 4 um x 0.15: NOR output to XMr5
cw_out  out  avss 0.45f $ 3 um x 0.15: the unused output's stub (it balances the latch's load)
cw_outb outb avss 3f    $ 20 um x 0.15: to the PMOS gate of S1 (S2) above
.ends kedge_lvl
