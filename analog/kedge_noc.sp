* kedge_noc: non-overlapping two-phase generator of kedgesense (avdd domain)
*
* clk low = phi1, clk high = phi2; run low = reset (p1 = p1e = 1, p2 = p2e = 0, s4g = 0,
* srr = 1, sro = 0). run rises only while clk is low.
* Structure: a NAND latch. Phase 1 request nc = NAND(clk, run), phase 2 request c2 = not nc.
*   a = NAND(nc, fb2), fb2 = not p2: phase 1 starts only after p2 has fallen at its pin;
*   b = NAND(c2, fb1), fb1 = not p1: phase 2 starts only after p1 has fallen at its pin.
* Each side: e (early node) -> three long-channel inverters and one buffer (the lead chain,
* about 0.4 ns) -> l (late node). Outputs 1 or 2 stages after l:
*   p1b = not l1, p1 = not not l1; p1eb = NAND(e1, l1), p1e = not p1eb (falls with e1, rises
*   with l1); srob = NAND(l1, run), sro = not srob.
*   p2b, p2 likewise from e2, l2; srrb = NOR(l2, runb), srr = not srrb.
*   Phase 2's early copy: ne = NAND(e2, l2), m2e = not ne (high from l2 rising to e2 falling).
*   s4g = not((e2 and l2) or runb) (low in phi2 or reset: S4 on at avss). S4 opens as e2
*   falls, three stages ahead of the ADC's switch (design review B2: the summing island's charge
*   is frozen while the loop is still settled, before the ADC's switch or any other kicks OUT).
*   p2e = m2e through two inverters, p2eb = m2e through an always-on transmission gate (the
*   delay of one inverter) and one inverter, so the two halves of the ADC's switch turn off
*   together: both final stages drive the 96 um gates of the bench's ADC switch (about 0.2 pF each).
* Gap p1 -> p2 = fb inverter + NAND + e inverter + lead chain + output stages.
* All MOS L = 0.13 um except the lead chain. Unit gate: NMOS 0.5 um, PMOS 1 um.
*
.subckt kedge_noc clk run avdd avss p1 p1b p1e p1eb p2 p2b p2e p2eb s4g srr srrb sro srob
* ---- inputs ----
XMrbn runb run avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ runb: unit inverter
XMrbp runb run avdd avdd sg13_lv_pmos w=1u   l=0.13u ng=1 $ unit
XMncn1 nc clk nc_m avss sg13_lv_nmos w=1u l=0.13u ng=1   $ nc = NAND(clk, run): series NMOS at twice unit
XMncn2 nc_m run avss avss sg13_lv_nmos w=1u l=0.13u ng=1 $ series NMOS
XMncp1 nc clk avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1   $ unit PMOS
XMncp2 nc run avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1   $ unit PMOS
XMc2n c2 nc avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ c2 = not nc: unit inverter
XMc2p c2 nc avdd avdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ unit
* ---- latch NANDs ----
XMan1 a nc a_m avss sg13_lv_nmos w=1u l=0.13u ng=1       $ a = NAND(nc, fb2): unit NAND
XMan2 a_m fb2 avss avss sg13_lv_nmos w=1u l=0.13u ng=1   $ series NMOS
XMap1 a nc avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1      $ unit PMOS
XMap2 a fb2 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1     $ unit PMOS
XMbn1 b c2 b_m avss sg13_lv_nmos w=1u l=0.13u ng=1       $ b = NAND(c2, fb1): unit NAND
XMbn2 b_m fb1 avss avss sg13_lv_nmos w=1u l=0.13u ng=1   $ series NMOS
XMbp1 b c2 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1      $ unit PMOS
XMbp2 b fb1 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1     $ unit PMOS

* ======== phase 1 side ========
XMe1n e1 a avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ e1 = phase 1, early: unit (drives the chain and one NAND input)
XMe1p e1 a avdd avdd sg13_lv_pmos w=1u   l=0.13u ng=1    $ unit
XMd1an d1a e1 avss avss sg13_lv_nmos w=0.5u l=0.35u ng=1 $ lead chain: long channel sets about 0.1 ns a stage
XMd1ap d1a e1 avdd avdd sg13_lv_pmos w=1u   l=0.35u ng=1 $ lead chain
XMd1bn d1b d1a avss avss sg13_lv_nmos w=0.5u l=0.35u ng=1 $ lead chain
XMd1bp d1b d1a avdd avdd sg13_lv_pmos w=1u   l=0.35u ng=1 $ lead chain
XMd1cn d1c d1b avss avss sg13_lv_nmos w=0.5u l=0.35u ng=1 $ lead chain
XMd1cp d1c d1b avdd avdd sg13_lv_pmos w=1u   l=0.35u ng=1 $ lead chain
XMl1n l1 d1c avss avss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ l1 = phase 1, late: 3x unit for a fan-out of about 12 um of gate
XMl1p l1 d1c avdd avdd sg13_lv_pmos w=3u   l=0.13u ng=1  $ 3x unit
XMp1bn p1b l1 avss avss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ p1b driver: Sfb PMOS 6 um + shifter inb, about 25 fF
XMp1bp p1b l1 avdd avdd sg13_lv_pmos w=3u   l=0.13u ng=1 $ p1b driver
XMp1mn p1m l1 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ p1 pre-driver: unit
XMp1mp p1m l1 avdd avdd sg13_lv_pmos w=1u   l=0.13u ng=1 $ unit
XMp1n p1 p1m avss avss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ p1 driver: Sfb NMOS 6 um + S1 NMOS + shifter in, about 25 fF
XMp1p p1 p1m avdd avdd sg13_lv_pmos w=3u   l=0.13u ng=1  $ p1 driver
XMp1en1 p1eb e1 p1eb_m avss sg13_lv_nmos w=1u l=0.13u ng=1   $ p1eb = NAND(e1, l1): drives S3 PMOS 2.5 um only
XMp1en2 p1eb_m l1 avss avss sg13_lv_nmos w=1u l=0.13u ng=1   $ series NMOS
XMp1ep1 p1eb e1 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1     $ unit PMOS
XMp1ep2 p1eb l1 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1     $ unit PMOS
XMp1en p1e p1eb avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ p1e: drives S3 NMOS 0.5 um: unit
XMp1ep p1e p1eb avdd avdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ unit
XMsobn1 srob l1 srob_m avss sg13_lv_nmos w=2u l=0.13u ng=1   $ srob = NAND(l1, run): Sro PMOS 8 um, about 20 fF
XMsobn2 srob_m run avss avss sg13_lv_nmos w=2u l=0.13u ng=1  $ series NMOS
XMsobp1 srob l1 avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1     $ 2x PMOS
XMsobp2 srob run avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1    $ 2x PMOS
XMson sro srob avss avss sg13_lv_nmos w=1u l=0.13u ng=1      $ sro: Sro NMOS 8 um: 2x unit
XMsop sro srob avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1      $ 2x unit
XMfb1n fb1 p1 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ fb1 = not p1, sensed at the p1 pin: unit
XMfb1p fb1 p1 avdd avdd sg13_lv_pmos w=1u   l=0.13u ng=1     $ unit

* ======== phase 2 side ========
XMe2n e2 b avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ e2 = phase 2, early: unit
XMe2p e2 b avdd avdd sg13_lv_pmos w=1u   l=0.13u ng=1    $ unit
XMd2an d2a e2 avss avss sg13_lv_nmos w=0.5u l=0.35u ng=1 $ lead chain, as phase 1
XMd2ap d2a e2 avdd avdd sg13_lv_pmos w=1u   l=0.35u ng=1 $ lead chain
XMd2bn d2b d2a avss avss sg13_lv_nmos w=0.5u l=0.35u ng=1 $ lead chain
XMd2bp d2b d2a avdd avdd sg13_lv_pmos w=1u   l=0.35u ng=1 $ lead chain
XMd2cn d2c d2b avss avss sg13_lv_nmos w=0.5u l=0.35u ng=1 $ lead chain
XMd2cp d2c d2b avdd avdd sg13_lv_pmos w=1u   l=0.35u ng=1 $ lead chain
XMl2n l2 d2c avss avss sg13_lv_nmos w=2u l=0.13u ng=1    $ l2 = phase 2, late: 4x unit for a fan-out of about 23 um of gate
XMl2p l2 d2c avdd avdd sg13_lv_pmos w=4u l=0.13u ng=1    $ 4x unit
XMp2bn p2b l2 avss avss sg13_lv_nmos w=3u l=0.13u ng=1   $ p2b driver: Sfo PMOS 40 um + shifter inb + export, about 130 fF
XMp2bp p2b l2 avdd avdd sg13_lv_pmos w=6u l=0.13u ng=1   $ p2b driver
XMp2mn p2m l2 avss avss sg13_lv_nmos w=1u l=0.13u ng=1   $ p2 pre-driver: 2x unit (fan-out 3 to the driver)
XMp2mp p2m l2 avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1   $ 2x unit
XMp2n p2 p2m avss avss sg13_lv_nmos w=3u l=0.13u ng=1    $ p2 driver: Sfo NMOS 40 um + S2 NMOS + shifter in + export, about 130 fF
XMp2p p2 p2m avdd avdd sg13_lv_pmos w=6u l=0.13u ng=1    $ p2 driver
XMp2en1 ne e2 ne_m avss sg13_lv_nmos w=2u l=0.13u ng=1     $ ne = NAND(e2, l2): drives m2e only
XMp2en2 ne_m l2 avss avss sg13_lv_nmos w=2u l=0.13u ng=1    $ series NMOS
XMp2ep1 ne e2 avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1      $ 2x PMOS
XMp2ep2 ne l2 avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1      $ 2x PMOS
XMm2en m2e ne avss avss sg13_lv_nmos w=2u l=0.13u ng=1      $ m2e = not ne: drives both ADC branches (about 30 fF)
XMm2ep m2e ne avdd avdd sg13_lv_pmos w=4u l=0.13u ng=1      $ 4x unit
XMa1n p2ea m2e avss avss sg13_lv_nmos w=3u l=0.13u ng=1     $ p2e branch, first inverter: fan-out 4 into the final stage
XMa1p p2ea m2e avdd avdd sg13_lv_pmos w=6u l=0.13u ng=1     $ 6x unit
XMa2n p2e p2ea avss avss sg13_lv_nmos w=12u l=0.13u ng=2    $ p2e (smp) driver: ADC NMOS gate 96 um, about 0.2 pF, edge about 0.1 ns
XMa2p p2e p2ea avdd avdd sg13_lv_pmos w=24u l=0.13u ng=4    $ p2e driver
XMbtn p2ebt avdd m2e avss sg13_lv_nmos w=2u l=0.13u ng=1    $ p2eb branch: always-on transmission gate, the first inverter's delay without its inversion; narrower than that inverter: smpb led smp by 24 ps at 3/6 um (noc bench, tt); at 2/4 um the skew is -1 to +7 ps over tt, ss_hot, ss_cold and ff_cold (noc bench, commit 3ffd6b7)
XMbtp p2ebt avss m2e avdd sg13_lv_pmos w=4u l=0.13u ng=1    $ its PMOS half
XMb2n p2eb p2ebt avss avss sg13_lv_nmos w=12u l=0.13u ng=2  $ p2eb (smpb) driver: ADC PMOS gate 96 um, about 0.2 pF
XMb2p p2eb p2ebt avdd avdd sg13_lv_pmos w=24u l=0.13u ng=4  $ p2eb driver
XMsrbp1 srrb_m l2 avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1   $ srrb = NOR(l2, runb): Srr PMOS 4 um, about 10 fF; series PMOS at 2x
XMsrbp2 srrb runb srrb_m avdd sg13_lv_pmos w=2u l=0.13u ng=1 $ series PMOS
XMsrbn1 srrb l2 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ unit NMOS
XMsrbn2 srrb runb avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ unit NMOS
XMsrn srr srrb avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ srr: Srr NMOS 4 um: unit
XMsrp srr srrb avdd avdd sg13_lv_pmos w=1u   l=0.13u ng=1    $ unit
XMs4n1 s4g e2 s4g_m avss sg13_lv_nmos w=2u l=0.13u ng=1     $ s4g = AOI21: not((e2 and l2) or runb); series NMOS at 4x unit: S4 closes as l2 rises
XMs4n2 s4g_m l2 avss avss sg13_lv_nmos w=2u l=0.13u ng=1     $ series NMOS
XMs4n3 s4g runb avss avss sg13_lv_nmos w=1u l=0.13u ng=1     $ 2x NMOS (reset: S4 on)
XMs4p1 s4g_p e2 avdd avdd sg13_lv_pmos w=4u l=0.13u ng=1     $ S4 opens as e2 falls: one stage after e2, three ahead of the ADC's switch
XMs4p2 s4g_p l2 avdd avdd sg13_lv_pmos w=4u l=0.13u ng=1     $ parallel PMOS
XMs4p3 s4g runb s4g_p avdd sg13_lv_pmos w=4u l=0.13u ng=1    $ series PMOS (off in reset); S4 gate 6.5 um and the dummy's inverter, about 20 fF
XMfb2n fb2 p2 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ fb2 = not p2, sensed at the p2 pin: unit
XMfb2p fb2 p2 avdd avdd sg13_lv_pmos w=1u   l=0.13u ng=1     $ unit
* ---- estimated wire capacitance (design review B4): 0.15 fF/um as in kedge_sc.sp. The generator
* lies along the bottom under the capacitor array (floorplan in kedge_top.sp); each phase line
* runs from its driver to every gate it drives, and its length is counted here, in the driver's
* leaf. Series-stack nodes share a diffusion and carry no wire. ----
cw_runb    runb   avss 0.75f  $ 5 um x 0.15 fF/um: gate-level net inside the generator
cw_nc      nc     avss 0.75f  $ 5 um x 0.15: gate-level net inside the generator
cw_c2      c2     avss 0.75f  $ 5 um x 0.15: gate-level net inside the generator
cw_a       a      avss 0.75f  $ 5 um x 0.15: gate-level net inside the generator
cw_b       b      avss 0.75f  $ 5 um x 0.15: gate-level net inside the generator
cw_e1      e1     avss 0.75f  $ 5 um x 0.15: gate-level net inside the generator
cw_d1a     d1a    avss 0.75f  $ 5 um x 0.15: gate-level net inside the generator
cw_d1b     d1b    avss 0.75f  $ 5 um x 0.15: gate-level net inside the generator
cw_d1c     d1c    avss 0.75f  $ 5 um x 0.15: gate-level net inside the generator
cw_l1      l1     avss 0.75f  $ 5 um x 0.15: gate-level net inside the generator
cw_p1m     p1m    avss 0.75f  $ 5 um x 0.15: gate-level net inside the generator
cw_fb1     fb1    avss 0.75f  $ 5 um x 0.15: gate-level net inside the generator
cw_e2      e2     avss 0.75f  $ 5 um x 0.15: gate-level net inside the generator
cw_d2a     d2a    avss 0.75f  $ 5 um x 0.15: gate-level net inside the generator
cw_d2b     d2b    avss 0.75f  $ 5 um x 0.15: gate-level net inside the generator
cw_d2c     d2c    avss 0.75f  $ 5 um x 0.15: gate-level net inside the generator
cw_l2      l2     avss 0.75f  $ 5 um x 0.15: gate-level net inside the generator
cw_p2m     p2m    avss 0.75f  $ 5 um x 0.15: gate-level net inside the generator
cw_ne      ne     avss 0.75f  $ 5 um x 0.15: gate-level net inside the generator
cw_m2e     m2e    avss 0.75f  $ 5 um x 0.15: gate-level net inside the generator
cw_p2ea    p2ea   avss 0.75f  $ 5 um x 0.15: gate-level net inside the generator
cw_p2ebt   p2ebt  avss 0.75f  $ 5 um x 0.15: gate-level net inside the generator
cw_fb2     fb2    avss 0.75f  $ 5 um x 0.15: gate-level net inside the generator
cw_clk     clk    avss 1.5f   $ 10 um x 0.15: the clk pin to the input NAND
cw_run     run    avss 2.25f  $ 15 um x 0.15: the run pin to its inverter and the NAND/AOI inputs
cw_p1      p1     avss 13.5f  $ 90 um x 0.15: to Sfb at the array's right end (50 um) and the p1 shifter at its left end (40 um)
cw_p1b     p1b    avss 13.5f  $ 90 um x 0.15: as p1
cw_p1e     p1e    avss 4.5f   $ 30 um x 0.15: up to S3 under the array's middle
cw_p1eb    p1eb   avss 4.5f   $ 30 um x 0.15: as p1e
cw_p2      p2     avss 18f    $ 120 um x 0.15: to Sfo (50 um), the p2 shifter (40 um) and the p2 pin at the right edge (30 um)
cw_p2b     p2b    avss 18f    $ 120 um x 0.15: as p2
cw_p2e     p2e    avss 12f    $ 80 um x 0.15: to the smp pin at the right edge, for the ADC
cw_p2eb    p2eb   avss 12f    $ 80 um x 0.15: to the smpb pin, as p2e
cw_s4g     s4g    avss 4.5f   $ 30 um x 0.15: up to S4 and the dummy's inverter under the array's middle
cw_srr     srr    avss 7.5f   $ 50 um x 0.15: to Srr at the array's right end
cw_srrb    srrb   avss 7.5f   $ 50 um x 0.15: as srr
cw_sro     sro    avss 7.5f   $ 50 um x 0.15: to Sro at the array's right end
cw_srob    srob   avss 7.5f   $ 50 um x 0.15: as sro
.ends kedge_noc
