* kedge_top: the kedgesense front end, wiring level only (no devices of its own).
* Leaves: kedge_bias, kedge_ota, kedge_sc, kedge_noc and two kedge_lvl (docs/blocks.md).
* The ADC's sampling switch and its 1 pF load belong to the benches, not to this level:
* the front end exports smp/smpb (= p2e/p2eb) and p2/p2b for it (design review R7).
*
* Nets inside: p, n, x, f, r  the plates of the switched-capacitor network (architecture)
*              p1 .. srob     the avdd-domain phases of kedge_noc
*              s1p/s1pb       the p1 phase shifted to the vrail domain (S1's PMOS gate = s1pb)
*              s2p/s2pb       the p2 phase shifted to the vrail domain (S2's PMOS gate = s2pb)

.subckt kedge_top avdd avss vrail vgated vcm vbase ibias clk run vout smp smpb p2 p2b

* bias from the 10 uA bench current into ibias
xbias avdd avss ibias vbn vbnc vbp kedge_bias

* OTA: non-inverting input at VCM, inverting input on the X island, output = OUT
xota  vcm x vout avdd avss vbn vbnc vbp kedge_ota

* switches and capacitors: Cs, Cf, Cr and S1 .. Srr
xsc   p n x f r vout vrail vgated vcm vbase p1 p1b p1e p1eb p2 p2b s4g srr srrb sro srob
+     s1pb s2pb avdd avss kedge_sc

* non-overlapping phases; p2e/p2eb leave as smp/smpb for the ADC's sampling switch
xnoc  clk run avdd avss p1 p1b p1e p1eb p2 p2b smp smpb s4g srr srrb sro srob kedge_noc

* vrail-domain gate drive of the input switches (off level = vrail, design review R3)
xlvl1 vrail avss p1 p1b s1p s1pb kedge_lvl
xlvl2 vrail avss p2 p2b s2p s2pb kedge_lvl

.ends kedge_top
