# kedgesense blocks: ports and control signals

One block a file in analog/, hand-written SPICE. The port orders below are the contract between
the blocks; kedge_top wires them. Logic levels of the avdd domain are avss (0) and avdd (1).

## Phases and control signals (made by kedge_noc, avdd domain)
clk low = phi1 (sample, reset Cf, park OUT); clk high = phi2 (amplify). run low = reset.

| signal | high (closed) when | drives |
|---|---|---|
| p1, p1b | phi1, or reset | S1 NMOS gate (p1), Sfb TG |
| p1e, p1eb | phi1 with an early fall (about 0.4 ns before p1), or reset | S3 TG (bottom-plate switch, opens first) |
| p2, p2b | phi2 and not reset | S2 NMOS gate (p2), Sfo TG; exported for the ADC |
| p2e, p2eb | phi2 with an early fall (about 0.4 ns before p2), not reset | smp, smpb: the ADC's sampling switch |
| s4g | low when phi2 or reset (S4 is PMOS only: on with its gate at avss) | S4 gate |
| srr, srrb | phi2, or reset | Srr TG (R - VBASE) |
| sro, srob | phi1 and not reset | Sro TG (R - OUT) |

p1 and p2 never overlap (gap about 0.6 ns at tt, at least 0.2 ns at ff_cold). The p2 family and
the p1 family are built from one NAND latch, so s4g, srr and sro follow the same non-overlap.

## Level shifters (kedge_lvl, vrail domain)
The PMOS gates of S1 and S2 swing avss..vrail (off level = vrail, R3). One kedge_lvl each:
in = p1 (p2), inb = p1b (p2b); out follows in, outb follows inb, both in the vrail domain.
S1's PMOS gate = outb of the p1 shifter (s1pb); S2's = outb of the p2 shifter (s2pb).

## Port orders
```
.subckt kedge_bias avdd avss ibias vbn vbnc vbp
.subckt kedge_ota  inp inn out avdd avss vbn vbnc vbp
.subckt kedge_sc   p n x f r out vrail vgated vcm vbase p1 p1b p1e p1eb p2 p2b s4g srr srrb sro srob s1pb s2pb avdd avss
.subckt kedge_lvl  vrail avss in inb out outb
.subckt kedge_noc  clk run avdd avss p1 p1b p1e p1eb p2 p2b p2e p2eb s4g srr srrb sro srob
.subckt kedge_top  avdd avss vrail vgated vcm vbase ibias clk run vout smp smpb p2 p2b
```
kedge_top: OTA inp = vcm, inn = x, out = out = vout; smp = p2e, smpb = p2eb.
ibias takes a 10 uA bench current from avdd into the bias block (a diode-connected NMOS).
