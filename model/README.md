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
the stages' largest currents (slew), the offset and the OTA's static curve; the network as the
charge on the X and N islands (Cs, Cf, Cr, the island's parasitic), the OTA's input behind S4's lag,
the parking loop through Cr in phi1 and the charge S4 leaves on X (the parking level); the ADC's
1 pF joining OUT through its switch at the start of phi2 with the previous sample, the switch's
resistance against the level (a table from a DC run of the block deck: at ss_cold 440 ohm at
0.6 V, 52 ohm at 0.85 V); the input
plate's time constant; the phase delays of kedge_noc; the network's charge error against the output
level (a table); the fixture's references (VCM 0.7 V, VBASE 0.6 V).

Left out, each with the reason:
- OUT's own admittance is not a capacitance: below about 40 MHz (tt) XM11's Cgd reaches the sink's
  local bias node nb3, whose current the mirror returns twelve times, so the capacitance the AC
  identification reads at OUT falls from 1.34 pF at 100 kHz to 0.17 pF at 800 MHz (tt). The model
  keeps one capacitance, read over 20 to 200 MHz (c3). An RC branch fitted to the whole curve
  (0.75 pF through 3.9 ns at tt) was tried and dropped: the model's settling then departed further
  from the transistors' (tt: rise +6%, fall +22%; ff_cold rise +26%; ss_hot rise -21%), because in
  the full-scale steps nb3 does not answer OUT linearly (docs/failures.md).
- The transistors' final approach after a full-scale step is slower than their own small-signal
  loop at the same corner, most at the crossing ff_hot_wcs, where model_settle misses (the table
  below; there the transistors overshoot and return with about 4.7 ns, and their stage 1 slews
  on a starved fold branch, docs/failures.md item 34's mechanism; the changes tried are in the
  model's notes of docs/failures.md): at ss_hot the last 20 mV decay with about 2.7 ns in the transistors and
  2.0 ns in the model, while the model's closed-loop response from the AC identification matches the
  transistors' within 1% in magnitude and 1 degree in phase up to 50 MHz (ss_hot). Some part of the
  OTA recovers slowly from the step (a large-signal effect); the model has none.
- Reset (run low) holds the model at its operating point (OUT at VBASE) instead of letting OUT run
  open-loop as the transistors do; the first cycles after run rises differ, none of the measured ones.
- Sfo's resistance is not a separate element: the island's lag taux, read at OUT 0.6 V, holds it
  at its mid-rail value (1.0 kOhm at ss_cold against 125 ohm at 0.85 V); a level-dependent Sfo lag
  was tried and not kept (docs/failures.md).
- The stages' small-signal figures are those at OUT 0.6 V; at 0.36 and 0.84 V gm3 moves by -6% and
  +2% and g3 by up to +50% (ss_hot), and the static curve carries the DC part of that.

## Figures (the model bench, signoff sim signoff/kedgesense.toml model --corner C --out DIR -j 1, commit 8e3f8a4)

| corner | settle_err_pct | rise model / transistors ns | fall model / transistors ns | inl_pct | model_gain | bench time |
|---|---|---|---|---|---|---|
| tt | 10.91 | 18.65 / 19.60 | 19.22 / 17.33 | 0.0067 | 3.9992 | 3 min 2 s |
| ss_hot | 3.89 | 25.39 / 26.42 | 26.59 / 26.61 | 0.0084 | 3.9992 | 2 min 47 s |
| ss_cold | 12.34 | 20.82 / 23.75 | 20.96 / 23.63 | 0.0111 | 3.9999 | 3 min 4 s |
| ff_cold | 13.57 | 16.28 / 14.43 | 14.84 / 17.17 | 0.0028 | 3.9991 | 3 min 10 s |
| ff_hot | 7.05 | 25.68 / 26.50 | 26.81 / 28.84 | 0.0118 | 3.9978 | 2 min 49 s |
| ff_hot_wcs | 23.25 (missed) | 23.19 / 29.43 | 25.62 / 33.37 | 0.0119 | 3.9976 | 3 min 4 s |

Bench times with two corners run side by side (-j 1 each) while other sign-off runs held the
machine's load near 5: the block decks and the transistors' run, unchanged by commit 8e3f8a4,
took 17 to 20% longer than in the runs of commit 0fd4619 (2 min 24 s to 2 min 28 s a corner); the
ADC switch's table adds 13 operating points to benches/model_ac.sp. Commit 0fd4619, before the
table: tt 11.29%, ss_hot 3.20%, ss_cold 15.52% (missed), ff_cold 13.52%, ff_hot 7.12%, ff_hot_wcs
23.22% (missed).

INL: the model's samples over drops of -60 to +60 mV in 2 mV steps, the largest distance from their
least-squares line, in % of the 480 mV output full scale.

## The model beside the sizing

`make model-vs-sizing` runs the model bench at ss_hot and sets its block figures beside
build/sizing.txt, flagging each more than 15% apart (build/model_vs_sizing.txt). The reasons for
the flagged figures of the run at commit 1d242e2 (`signoff sim signoff/kedgesense.toml model
--corner ss_hot`, OTA extracted, beside `make sizing` of the same commit):

Figures (model against sizing): gm3 6.37 / 5.39 mS, C1 375 / 301 fF, CL 2.12 / 1.40 pF,
stage-1 current 156 / 270 uA, stage-2 current 41 / 57 uA, stage-3 current 560 / 480 uA flagged;
gm1 (-12.2%), gm2 (-14.3%), Cm1, Cm2, C2, beta2 and the settling time (24.02 / 23.55 ns, +2.0%)
within 15%.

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
