# model/: the real-number model of kedgesense

| file | what it is |
|---|---|
| kedge_model.sv | the model (SystemVerilog for Icarus, `iverilog -g2012`): its equations stand in its comments |
| kedge_model_tb.sv | the model bench's driver: clock, run and drops from a cycle list, samples and waveform out |
| extract.py | the parameters from block simulations (its header states the method) |
| vs_sizing.py | the model's block figures beside the sizing's (`make model-vs-sizing`) |
| params_tt.txt | generated: the parameter file at tt, as `make model-params` copies it from the model bench |

The command bench `benches/model.py` (rows model_settle and inl) runs the block decks
`benches/model_ac.sp` and `benches/model_net.sp` on the corner's netlist (the OTA extracted from its
layout), writes the parameter file, runs the model and the transistors' settling
(`benches/model_settle.sp`) on the same cycles, and prints the comparison. Its header lists every
figure and the columns of the two CSV files it leaves for the datasheet.

## Interface

```
kedge_model (input clk, input run, input real vrail, input real vgated, output real vout, output smp)
```
clk low is phi1 (sample, park), high phi2 (amplify); run low holds the network in reset; the sample
is vout at the fall of smp (the ADC's switch, p2e). The parameter file is named by
`+kedge_params=FILE`: lines `name value` in SI units (the phase delays `d_*` in ns from the clk
edge), `#` comments. A missing file, a missing name or a value that is not a number stops the run
with `$fatal` (exit status 1).

## What the model holds, and what it leaves out

Held: the OTA as the node equations of s1, s2 and OUT with Cm1 and Cm2 (three poles, two zeros),
stage 1's fold and mirror poles (half its signal passes the mirror), stage 2's transit (an all-pass),
the stages' largest currents (slew), the offset and the OTA's static curve; OUT's own admittance as
its capacitance c3 and two RC branches that carry no DC (below); stage 3's transconductance against
the output level (a table from the AC identification at OUT 0.36, 0.6 and 0.84 V: at ss_hot 5.96,
6.37 and 6.50 mS); the network as the
charge on the X and N islands (Cs, Cf, Cr, the island's parasitic), the OTA's input behind S4's lag,
the parking loop through Cr in phi1 and the charge S4 leaves on X (the parking level); the ADC's
1 pF joining OUT through its switch at the start of phi2 with the previous sample, the switch's
resistance against the level (a table from a DC run of the block deck: at ss_cold 440 ohm at
0.6 V, 52 ohm at 0.85 V); the input
plate's time constant; the phase delays of kedge_noc; the network's charge error against the output
level (a table); the fixture's references (VCM 0.7 V, VBASE 0.6 V).

OUT's admittance falls from 1.32 pF at 100 kHz to 0.18 pF above 300 MHz (tt). XM11's Cgd carries
OUT's moves into the sink's local bias node nb3 (2 pF), whose move XM11 returns twelve-fold: the
first branch, 638 fF through 3.5 ns at tt. Above 8 MHz the excess admittance is 7.8 mS times
v(nb3)/v(OUT) of the same AC run. nb3's source XM11p sits on vbp, and the bias lines vbp and vbn
answer over tens of ns: the second branch, 512 fF through 36 ns at tt. With vbp or vbn held by
1 F in a private copy of the block deck, the second branch vanishes and the first stays (tt).
Both are fitted to the identified admittance over 0.1 to 600 MHz (model/extract.py,
out_branches), and they slow the transistors' final approach by a few mV over 3 to 5 ns, which
the model without them lacked.

Left out, each with the reason:
- The transistors' steps are not mirror images at the hot corners, and the model's are nearly so.
  At ss_hot the transistors' fall approaches from above with a tail of about 3.7 ns (2.3 mV at
  20 ns after the clk edge) while their rise is inside 1 mV by then; the model undershoots the
  fall by 1.9 mV at 19 ns and meets the row by its return, not by the transistors' shape. At
  ff_hot the transistors' rise rings longer than their fall. A step of a tenth the size (ss_hot)
  is nearly symmetric in the transistors, so the difference is a large-signal one; stage 3's
  transconductance against the level carries part of it (docs/failures.md).
- Reset (run low) holds the model at its operating point (OUT at VBASE) instead of letting OUT run
  open-loop as the transistors do; the first cycles after run rises differ, none of the measured ones.
- Sfo's resistance is not a separate element: the island's lag taux, read at OUT 0.6 V, holds it
  at its mid-rail value (1.0 kOhm at ss_cold against 125 ohm at 0.85 V); a level-dependent Sfo lag
  was tried and not kept (docs/failures.md).
- The stages' small-signal figures other than gm3 are those at OUT 0.6 V; at 0.84 V g3 rises by
  up to 58% (ss_hot), and the static curve carries the DC part of that. OUT's branches move by
  about 5% between 0.36 and 0.84 V and are held at their 0.6 V values.

## Figures (the model bench, signoff sim signoff/kedgesense.toml model --corner C --out DIR -j 1, extracted OTA, commit b771b11)

| corner | settle_err_pct | rise model / transistors ns | fall model / transistors ns | inl_pct | model_gain |
|---|---|---|---|---|---|
| tt | 2.81 | 20.43 / 20.96 | 20.58 / 20.02 | 0.0069 | 3.9989 |
| ss_hot | 8.15 | 23.77 / 21.98 | 29.36 / 28.67 | 0.0084 | 3.9987 |
| ss_cold | 4.94 | 24.99 / 23.81 | 24.70 / 23.90 | 0.0112 | 3.9996 |
| ff_cold | 11.14 | 16.69 / 16.39 | 16.20 / 14.57 | 0.0030 | 3.9988 |
| ff_hot | 10.28 | 28.28 / 31.12 | 28.34 / 25.70 | 0.0124 | 3.9970 |
| ff_hot_wcs | 6.79 | 23.21 / 24.90 | 22.44 / 23.79 | 0.0120 | 3.9968 |

Each corner ran alone on the machine in about 3 min 35 s (tt: 3 min 33 s); the identification at
OUT 0.36 and 0.84 V adds eight AC runs to benches/model_ac.sp, about 35 s. Before the branches and
the table (commit 700c029, the same transistor runs): tt 16.87%, ss_hot 22.41%, ss_cold 17.50%,
ff_cold 18.25%, ff_hot 30.98%, ff_hot_wcs 3.25% (docs/failures.md, item 55). The margin at ss_hot
comes from the last exit of the model's fall (its return after a 1.9 mV undershoot), not from a
matched shape (above).

INL: the model's samples over drops of -60 to +60 mV in 2 mV steps, the largest distance from their
least-squares line, in % of the 480 mV output full scale.

## The model beside the sizing

`make model-vs-sizing` runs the model bench at ss_hot and sets its block figures beside
build/sizing.txt, flagging each more than 15% apart (build/model_vs_sizing.txt). The reasons for
the flagged figures of the model bench at ss_hot of `signoff run signoff/kedgesense.toml` at commit
2ffd7d5 (OTA extracted), set beside `make sizing` of the same commit by
`python3 -m model.vs_sizing` on that run's command.log:

Figures (model against sizing): gm3 6.37 / 5.39 mS, C1 375 / 301 fF, CL 1.98 / 1.40 pF,
stage-1 current 156 / 270 uA, stage-2 current 41 / 57 uA, stage-3 current 560 / 480 uA and the
settling time (29.36 / 23.55 ns, +24.7%) flagged; gm1 (-12.2%), gm2 (-14.3%), Cm1, Cm2, C2 and
beta2 within 15%.

- Settling time: the model's is its own 0.1% settling of the full-scale fall at ss_hot, which
  follows the transistors' (29.36 against 28.67 ns) with OUT's two RC branches; the sizing's is
  the linear error bound of its own sized design, which the search finds 3 ns faster than the
  netlist in its loop model (docs/failures.md item 54).
- gm3 and the stage currents: the sizing, held to the noise row's aim at tt, moves current from
  stage 3 (480 uA) to the pair (135 uA a side) and stage 2 (57 uA), and gm3 follows
  (docs/failures.md item 54). The model reads the drawn OTA.
- C1: the sizing's XM6 is 15 um wide at 57 uA, the drawn one 20 um at 44 uA; the model's C1 also
  holds the extracted wiring of s1.
- CL: the sizing's CL is the ADC's 1 pF and 0.2 pF of wiring with the Cf path; the model's cl_ff is
  every capacitance the loop sees at OUT in phi2: the OTA's own output (c3), the network's wiring
  and switches (cld), the ADC's cap and Cf (1 - beta2).
- Stage-1 current, beyond the pair's: the sizing's I1 is the tail (I1 >= SR Cm1); the model's is
  the largest current stage 1 delivers out of s1 with s1 held: the fold branch bounds it, not the
  tail.
- Stage-2 current, beyond the move: the sizing's stage 2 is raised to its slew floor
  I2 >= SR (Cm2 + C2) at its own slew rate; the model reads the drawn sink.
