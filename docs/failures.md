# Design failures

Each design failure met on the way: what failed, its cause, and the fix. Figures are from
single-bench runs (`signoff sim signoff/kedgesense.toml BENCH --corner C`, or a private copy of
that configuration naming a variant of one block) on the blocks named in the item; "first cut"
means the OTA of commit 255aea0, some of them with bias or switch edits made between 255aea0 and
e9a5a6c that were not committed on their own. The final figures are those of the README's run
(commit 4ca1976).

## Bias and OTA

1. **The first bias reference had a zero-current state.** A wide-swing reference with a cascode at
   ibias, whose cascode and PMOS bias lines fed each other, settled with no current (ibias rose to
   the rail). Fix: a plain stack of two NMOS diodes at ibias; every other line is a mirror of it,
   so it starts from the bench current alone.
2. **An ideal element in the bias.** vbn was tied to ibias through a 1 ohm resistor, which LVS
   refuses and a product cannot hold. Fix: vbn is the lower diode of the reference stack itself.
3. **No headroom for a cascoded NMOS pair over a PMOS diode load at 1.03 V** (VCM 0.7 V, avdd
   1.08 V less the 50 mV supply step). Fix: a folded first stage.
4. **A wide-swing cascode on the stage-1 mirror went into triode** (its Vgs is too small for two
   saturation voltages). Fix: a plain mirror with l = 2 um.
5. **Stage-2 current collapsed** (M6 ran at 0.9 of its share) from a drain-voltage mismatch in the
   fixed share. Fix: the fixed share is cascoded.
6. **A slow settling tail (about 17 ns)**: OUT coupled through the output sink's Cgd into the
   shared vbn line, loaded by about 2.5 pF. Fix: the sink has its own local diode bias.
7. **The gm/ID tables undercounted gate capacitance.** The operating-point Cgg of the model leaves
   out overlap and fringe, so the stage-2 node was counted at about 40% of its real capacitance
   and M10's Cgd was left out of Cm2. Fix: sizing/gmid.py adds a small-signal run for each length
   and writes Cgd/W; sizing/size.py counts both.
8. **The loop saw only 0.8 of the input pair's gm** (fold efficiency, pair Vds 0.18 V). Fix: the
   sizing carries a 0.80 factor; later the pair's NMOS cascodes were removed (item 11), giving the
   pair 0.3 V of Vds.
9. **Sized at the wrong feedback factor.** The amplify network gives beta2 = 0.16 (X island 0.27 pF
   of input capacitance), not the plan's 0.17. Fix: the sizing uses 0.16.
10. **Settling missed at ss_hot**: 46.4 ns (rise) and 42.4 ns (fall) against 35 ns in the settle
    bench; the crossover fell from 27.5 MHz at tt to 18.8 MHz at ss_hot (gm loss at 110 C with a
    fixed bench current). Re-sizing from the equations alone made it worse (57 to 85 ns) because
    the model lacks the mirror and fold poles. Fix: the faster fold (item 11), stage 2 doubled
    (gm2 0.14 mS, 60 uA) and Cm1 trimmed from 1.18 to 0.87 pF on the settle bench at ss_hot against
    the phase-margin floor at ff_cold: 32.7 / 30.3 ns at ss_hot (settle bench, OTA of commit
    e9a5a6c); 33.5 / 31.3 ns at commit 4ca1976, after item 17's Cm2 change.
11. **The supply step moved the sample by 5.6 mV at ss_hot** (limit 2 mV; first cut). Cause: the pair's NMOS
    cascode gate (ncas) sat 0.14 V under avdd at ss_hot, so the PMOS source feeding it was in
    triode and its current followed avdd; ncas moved 19 mV, and through the X device's Cgd and the
    tail node through its Cgs about 1 fC reached the island. Fix: no NMOS cascode on the pair; the
    fold's PMOS cascodes take their gate from vbn (avss-referenced) and sit in their own n-wells
    tied to the fold nodes, so no body effect carries avdd into the X device's drain; the bias
    lines are decoupled to their rails. 1.14 mV at ss_hot on an OTA between 255aea0 and e9a5a6c
    (first-cut stage 2); 1.05 mV at ss_hot and 1.36 mV worst (ss_cold) at commit 4ca1976.
12. **The phase-margin check alone hid a peaking loop.** Trims with a smaller Cm2 and a larger gm2
    read 62 to 65 deg at the first crossing while the loop gain came back above 0 dB near
    150 to 200 MHz (a lightly damped stage-2/stage-3 pole pair). Fix: those trims were rejected
    (Cm2 was later raised from 0.12 to 0.18 pF, item 17), and the loop bench prints the gain margin
    beside the phase margin: 6.8 dB worst (ff_cold) at commit 4ca1976.
13. **The 1 TOhm DC path of the loop benches does not hold OUT.** The input pair's gate current
    (about 22 pA at tt) drops volts across it. Fix: the path is 1 kOhm at DC and 1 TOhm in the AC
    analysis (ngspice's ac= value), noiseless.

## Switches and clocks

14. **No operating point at ss_cold for the clock generator with the whole switch network.**
    Fix: the benches ramp both supplies from 0 V in reset (as the product starts).
15. **Sfo at 32 um missed its RC budget at ss_hot** (0.113 ns against 0.1 ns; the transmission
    gate is weakest at mid-rail when avdd is 1.08 V). Fix: 40 um (0.086 ns). At ss_cold it is
    0.29 ns (a 1.2 kOhm hole at mid-rail), measured in the loop bench as part of the phase margin.
16. **Bench faults in ngspice control code**: a `<` in a `let` line is read as a redirection; use
    `lt`/`gt` inside `if`.

## Noise and benches

17. **Noise misses: 293 uV rms at tt against 200 uV** (`signoff sim ... noise --corner tt`, OTA of
    commit 8e8a3c7). The kT/C terms are 72 uV (Cs) and 38 uV (X island); the OTA term is 282 uV.
    Its output noise is flat at about 60 nV/rtHz from 1 MHz and peaks at 100 to 300 MHz, above the
    loop's 37 MHz crossover, and comes from stage 2 (PMOS mirror, sink, fixed share) and stage 3,
    not from the input pair. Three recorded attempts, each a variant of that OTA run through the
    same noise bench at tt: (1) Cm2 0.12 to 0.18 pF: 260 uV (phase margin 65.6 to 62.4 deg at tt);
    (2) a 2 pF filter on the output sink's local bias, whose noise XM11 copies six times: 284 uV;
    (3) both: 251 uV, settle 33.5 / 31.3 ns at ss_hot, kept. The row stays pending at 251 uV; what
    is left needs a stage 2 whose devices besides the gm2 device carry less noise current.
18. **The loop bench's operating point failed at tt and ss_cold** when the project set
    `method=gear reltol=1e-4` for every deck: the parking case fell back to a transient operating
    point at a wrong level (X 0.58 to 0.80 V). Cause: the tighter tolerance defeats gmin and
    source stepping there. Fix: the option is set only in the transient decks that need it.
19. **Settle read 150 ns** when the final value was taken at p2e's fall, which includes the ADC
    switch's turn-off. Fix: the final value is OUT at the clk falling edge of the stretched phase.
20. **Settle runs voided**: a `.meas` for a band edge never crossed fails and voids the run. Fix:
    the last exit from the band is computed from the vectors.
21. **Loop and noise operating points failed or were false** with the clock generator's and level
    shifters' latches in the deck (a transient fallback left the bias starved while OUT still
    looked right). Fix: the switch gates take their phase levels from ideal sources in those two
    AC decks, and each deck checks that X sits at VCM and OUT at its target.

## Review of the first build (design review B1 to B8)

Figures of the items below are from single-bench runs (`signoff sim signoff/kedgesense.toml
BENCH --corner C`) on the branch commits named in each item; variants that were tried and
dropped were not committed on their own.

22. **The bench's ADC switch could not acquire** (B1): a 2 um transmission gate, up to 24 kOhm at
    ss_cold over OUT 0.36 to 0.84 V, up to 24 ns on its 1 pF. Fix: the ADC's switch sized once for
    Ron x 1 pF <= 1 ns at every corner (96 um halves, driven by strong matched final stages of
    kedge_noc), then fixed; benches/adc.sp prints its time constant at every corner (commit
    0ddc527).
23. **The OTA was too noisy behind a switch that acquires** (B1): about 206 uV for the row
    (estimate of the review), from the noise current of stage 2 (mirror, sink, fixed share) and
    stage 3 above the crossover. Fix (commit 1437b4a): stage 2 as a 1:1 PMOS mirror of narrow,
    short devices with a low-gm sink on the weak-diode line and no fixed share, stage 3's load
    biased from a filtered local diode. Driver XM10 doubled to 240 um (commit 2320cc4): gain
    margin 6.0 to 8.6 dB and noise 198 to 177 uV (loop and noise benches, tt).
24. **A pair at the sizing's full gm1 scale missed settling at the hot corners.** A 90 um pair
    added X-island capacitance (noise bench cx 435 against 324 fF at tt), beta2 fell and the
    crossover with it: settle 33.7 ns (rise) at ff_hot. Fix: 60 um, 31.6 ns (settle bench, ff_hot,
    commit 2320cc4); the sizing carries the netlist's gm1 to Cm1 ratio at about two thirds of its
    scale (B7, build/sizing.txt).
25. **A longer stage-2 mirror cut the gain margin to 2 dB** (l = 1 um moved the mirror pole down;
    loop bench, tt, between commits 1437b4a and 2320cc4). Fix: l = 0.5 um, pole 523 MHz at ss_hot.
26. **Half the stage-2 gm (25 uA stage 2) cost 8 deg of phase margin** at tt (loop bench, same
    commits). Fix: gm2 kept at 0.37 mS (43 uA), above the sizing's 0.145 mS.
27. **The sample remembered the previous cycle** (B2: -8.7 uV per mV of the previous drop). Cause:
    the island was frozen on the edge on which the ADC's switch turned off; that switch's kick on
    OUT, which depends on OUT's level, reached X through Cf as S4 opened, and the island carries
    its charge into the next amplify phase. Fix: S4 opens on phase 2's early
    edge, three stages ahead of the ADC's switch, while the loop is still settled (kedge_noc,
    commit 3ffd6b7); the function bench prints mem_uv_per_mv at every corner.
28. **OUT parked 75 mV under VBASE** at ss_hot (B3): S4's opening charge on the 49 fF Cr. Fix: a
    PMOS dummy on X that turns on as S4 turns off, its gate swinging avss to vcm (no avdd-moving
    capacitance on X). 3.25 um (half of S4) left the park 23 mV under VBASE, 5 um put it 7 mV
    over (tt, OTA of commit 0ddc527); 4.5 um gives -8.1 to +8.3 mV over the five corners (settle
    bench, commit 008aa63).
29. **At ff_hot the input pair left saturation** (B8): the fold cascodes' gate on vbn put f1 one
    cascode Vsg above vbn, and both fall with the thresholds: 66 mV of Vds on the pair. Fix: the
    cascode gate vbf from a replica of the pair's source, lifted by a diode and dropped by a
    replica of the cascode, so f1 sits one diode Vgs above the tail at every corner (0.23 V of
    Vds at ff_hot, 0.36 V at tt; loop bench operating point, commit d4433a7); no avdd-referenced
    device sets f1 (R2).

## Sizing (design review B7)

The seven figures of B7 set the sizing (build/sizing.txt) beside the netlist at ss_hot: gm1 to gm3,
Cm1, Cm2 (OTA bench), the settling time (settle bench, 28.06 ns) and the model filled with the
netlist's figures beside the OTA bench's settling (24.47 ns). Before B7 they read +54.7, -61.1,
-19.5, +43.3, -13.6, -20.3 and +27.1%. Transistor checks below are a copy of kedge_ota resized to
the sizing, in the OTA bench's network (benches/ota.sp) at ss_hot on the schematic, not committed;
the netlist gives 23.3 ns fall, 24.5 ns rise, phase margin 68.7 deg, gain margin 11.5 dB in it.

30. **The loop model settled the netlist in 31.1 ns against the bench's 24.5 ns** (phase margin
    71.6 against 67.8 deg). Cause: missing phase. The bench network's node voltages at ss_hot,
    turned into stage transconductances with the model's capacitances, put stage 1 within 2 deg of
    the model and stage 2 at about twice the lag of its mirror pole (-9.6 against -5.4 deg at
    50 MHz). Fix (attempt 1, the model): the transit zero of the stage-2 input device (XM6,
    L = 2 um, wT/0.4 = 518 MHz) and of the pair (1.3 GHz), and one stage-1 excess pole (470 MHz)
    fitted to the bench's phase margin: 23.6 ns (-3.4%); the loop gain is within 10% and 4 deg of
    the bench's up to 200 MHz. The excess pole alone gave 21.0 ns (-14%) by a band crossing of
    its overshoot; stage output conductances from the gm/ID tables (Vds 0.35 V) were tried and
    left out (27 to 28 ns for the netlist, +12 to +15%).
31. **Attempt 2: least supply current for 26 ns of linear settling** within the goals (phase margin
    >= 63.1 deg and gain margin >= 9.98 dB at ss_hot, the loop bench's spread to the worst corner
    added to 58 deg and 8 dB; noise of the three stages <= 163 uV, what the noise row leaves at
    ss_hot) with beta2 a function of the pair's width: gm1 -21.5, gm2 -63.8, gm3 -44.2, Cm1 +21.7,
    Cm2 -2.4, settling +0.5, model -3.4%, at 561 uA against the netlist's 899 uA (the model's
    count of the stages). Transistor check: 30.2 ns fall, 39.4 ns rise (6 mV steps: 30.7 and
    30.3 ns against the model's 25.6 ns). Cause: the search lands in a family with a 14.5 MHz
    crossover and a third of the netlist's gm2, where the model, fitted at the netlist, is
    optimistic. Fix: the objective changed (item 32).
32. **Attempt 3: least settling time within the netlist's supply current** (same goals): gm1 +8.7,
    gm2 -36.6, gm3 -15.7, Cm1 +18.0, Cm2 -4.3, settling -12.7, model -3.4%. Transistor check:
    27.1 ns fall, 23.7 ns rise, phase margin 68.1 deg, gain margin 11.9 dB, 966 against 1040 uA
    of idd; the model predicts 21.9 ns for it (-19%). Cause of what stays outside: around the
    netlist the model has a local optimum of settling (pair width, pair current, gm2 and Cm2 moved
    by 20% either way slow it, Cm1 20% lower misses the phase margin goal at 61.6 deg; noise and
    gain margin bind gm3 at 0.8 times, phase margin binds gm2 between 0.6 and 0.8 times), but the search finds other optima of the same model
    with gm2 a third lower, where the model is 17 to 19% optimistic on transistors. A settling
    time made robust (worst of all gm at 0.9 and 1.1 times) moved gm2 to +78% and Cm2 to +71%.
    Still outside 15%: gm2, gm3, Cm1; B7 stays pending and `make sizing` has no 15% gate.


## Scripts

33. **The crossings script could pass what it could not read.** scripts/crossings.py took only
    lines of exactly "name = number" from a run's log, so a figure printed as nan, with a unit or
    empty was dropped without a word, and a run whose tool exited non-zero still counted as run
    when it printed any figure; its judgement also failed on a row with a lone min or max. Fix:
    every "name = value" line must hold a finite number (ngspice's meas trailers "from= .. to=",
    "targ= .. trig=" read as ngspice prints them), and a run fails on an unread line, a missing row
    figure, a tool fault, a row verdict of the tool that differs from the script's, or an OTA
    simulated from its schematic; a missed locked row exits 1. The script has since been removed,
    because it judged the sign-off's rows itself: `make crossings` runs `signoff sim` on
    crossings/kedgesense.toml, whose corners are the crossings, and keeps the tool's own output.

## ff_hot settling tail

34. **The settle row at ff_hot ran to 32.8 ns (fall; rise 29.1 ns) against the project's 31.5 ns**,
    slowest of the five corners although its loop is not the slowest (crossover 24 MHz, 62.8 deg,
    against 21.5 MHz at ss_hot, which settled in 26.7 / 24.9 ns). Settle, loop and OTA benches on
    the extracted OTA of commit 1e81b13, and private copies of them (a variant named in each case is
    edited into that extracted netlist; "short run": the settle bench cut to one measured cycle
    after a zero drop, which gives the row's figure to 0.01 ns on that OTA).
    Cause: not a slow node. Every OTA node (vbf, fa, fs, nb3, the bias lines) is back within
    0.1 mV of its final value by 30 ns into the phase; OUT's error is a fast response that comes
    late, an undershoot of 5.5 mV at 20 to 22 ns decaying by about half every 2 ns, plus a ramp:
    - Stage 1 slews on the fold branch (fold source less the pair device's share). In the fall the
      X step (+32 mV at 3 ns) takes the branch's whole current into the X device, the stage-1 mirror
      diode turns off (g1 falls 87 mV, 3 to 12 ns) and s1 rises only on what the output-side
      cascode gets. That branch carries 19 uA at ff_hot against 29 to 37 uA at the other corners
      (OTA bench operating point): the tail's 21 NMOS units run 11.5 uA each there (Vds 0.41 V
      against the reference diode's 0.19 V; 10.5 uA at ss_hot), the 14 PMOS fold units 10.0 uA.
      s1 rose at 10 mV/ns; the X device also left saturation for about 5 ns (Vds 0.14 V against
      its Vdsat of 0.19 V).
    - A small linear undershoot stays at ff_hot: a step of a tenth the size undershoots by the same
      2.2% (none at ss_hot), the stage-1 mirror pole being 85 MHz there (105 MHz at ss_hot) with the
      bcs MIM corner's 18% smaller Cm1 raising the crossover.
    - The X island leaks 0.20 nA at ff_hot (loop bench operating point; 0.11 nA of it the input
      pair's gate current), which moves OUT by about 1 mV/us through the phase: the bench's final
      value at 150 ns lies 0.11 mV from OUT at 30 ns, half the 0.24 mV band, worth about 0.9 ns of
      the figure. Left as it is (physical; the ADC samples at 35 ns).
    Attempts (short runs at ff_hot and ss_hot; noise bench at tt, 168.1 uV before):
    (1) A narrower lift diode XMfw, 6 -> 3 um (pair Vds at ff_hot 0.23 -> 0.28 V): ff_hot 31.3 ns
        fall, 28.1 ns rise; 2 um, 4 um and l = 2 um gave 31.7, 31.5 and 31.8 ns; noise 168.1 uV.
        Too little margin (the undershoot grows to 8.8 mV); not kept.
    (2) One more PMOS unit in each fold source (+10 uA): ff_hot 27.9 / 24.9 ns (fall / rise), but
        ss_hot 30.5 / 29.4 ns (its response turns overdamped) and noise 171.0 uV. With Cm1 trimmed
        to 26.5 um: ff_hot rise 30.0 ns (rings), noise 176.2 uV; with Cm1 at 28 um and XMfw at
        3 um: ss_hot 33.7 / 33.1 ns. Not kept.
    (3) Damping from elsewhere: Cm1 29 um (noise 160.8 uV) settles at ff_hot in 38.3 ns (a slow
        decay); a stage-1 mirror of l = 1.5 um, ss_hot 33.4 ns; fold cascodes of 40 um, ff_hot
        32.3 ns and ss_hot rise 29.6 ns; a stage-2 mirror of 3 um with the extra fold unit and
        Cm1 at 27.8 um met the rows (ff_hot 27.2 / 25.7 ns, ss_hot 28.5 / 27.5 ns) but left XM8b
        6 mV above its Vdsat at ff_hot. Not kept.
    Every change that damps ff_hot also damps ss_hot, which had no overshoot to give; the fold
    current is what ff_hot lacks, and noise is what it costs.
    Fix (commits d8f55dc and the one adding this item): fold sources XM3/XM4 70 -> 72.8 um (fold
    branch at ff_hot 19 -> 25 uA, at ss_hot 29 -> 34 uA; in the short run of this variant s1 rises at 12.6 mV/ns) and the stage-2
    mirror XM8a/XM8b 6 -> 4 um, whose lower gm pays for the fold's noise; XM8b keeps 28 mV over its
    Vdsat at ff_hot with OUT at 0.36 V (0.38 against 0.35 V). On the extracted OTA of the new
    layout: settle bench rise / fall tt 19.6 / 17.3 ns (before 18.8 / 19.7), ss_hot 26.5 / 26.6
    (26.7 / 24.9), ss_cold 23.8 / 23.6 (23.8 / 23.3), ff_cold 14.4 / 17.2 (15.8 / 19.5), ff_hot
    26.5 / 28.9 (29.1 / 32.8); loop bench pm_amplify and gain margin tt 65.5 deg / 9.5 dB,
    ss_hot 66.0 / 10.8, ss_cold 64.6 / 9.7, ff_cold 64.0 / 8.8, ff_hot 62.1 / 10.1; noise 167.1 uV
    (168.1 before); idd 1.10 mA at tt; gain 3.9967 (tt), 3.9943 (ff_hot); function 0.073% (tt),
    0.234% (ff_hot); supply step 1.32 mV at tt (1.32 before) and 2.29 mV at ff_hot, where the OTA
    of commit 1e81b13 gave 2.44 mV: the supply row misses its 2 mV at ff_hot with or without this
    change (item 36).
35. **The OTA bench read settle_rise 88 ns at ff_hot** (extracted OTA of commit 1e81b13): OUT crept
    by about 2 mV over 100 ns while X stood within 0.02 mV. The creep is numerical: it changes with
    the integrator (gear, reltol 1e-4: +2.2 mV from 40 to 300 ns; trap: +0.9 mV; gear, reltol
    3e-5: -0.4 mV), and with the bench's 1 GH DC path replaced by 1 GOhm (its 0.11 V drop, the
    pair's gate current, put into the shift) the same OTA settles in 26.2 ns (rise) in a private
    copy. The inductor's branch on the floating island is the likely cause. benches/ota.sp is
    unchanged here; the whole-circuit settle figure does not depend on it (32.746 ns with reltol
    1e-4, 32.739 ns with 3e-5).

## Supply step at ff_hot

36. **The supply row misses at ff_hot: 2.44 mV** (limit 2; 1.30 to 1.42 mV at the other four
    corners; signoff run on the extracted OTA of commit f9f7ad0; 2.18 mV on the schematic, and
    2.29 mV on the extracted OTA of commit d8f55dc). Found on the OTA bench with a 50 mV, 1 ns
    step on avdd and no input step (a private copy of benches/ota.sp, schematic, ff_hot, OTA of
    commit 1e81b13): OUT moves -1.6 mV by 35 ns after the step (-0.6 mV at tt) while X stays at
    VCM, so about 0.3 fC reaches the island. The fold nodes rise 6 to 8 mV with the step (vbf
    +4 mV, most of it coupled at the edge and decaying over 100 ns), and the X device's gate-drain
    capacitance carries that into X; vbp follows avdd by 48.3 of the 50 mV at once and relaxes the
    rest through its 10 uA diode on about 2.4 pF (about 34 ns). Three recorded attempts, none
    kept:
    (1) The replica device XMfr's drain on fa instead of avdd (XMfp 30 uA): XMfr then sits in
        parallel with the lift diode and the replica collapses (f1 0.42 V, vbf 0.14 V at ff_hot).
    (2) The vbp branch of kedge_bias at 40 uA (four units): vbp settles within 80 ns and OUT's move
        at 35 ns falls from -1.6 to -1.1 mV; with the lift diode XMfw at 3 um as well, the supply
        bench gives 1.92 mV at ff_hot (schematic), but that lift slowed ff_hot's rise to 33.5 ns.
    (3) Longer replica and fold sources (XMfr l = 3 um, XMfp 2 um, XM3/XM4 2 um): vbf still moves
        3.5 mV and OUT -1.5 mV: the fold nodes' move is not channel-length modulation.
    The row stays pending; what is left is a fold-cascode bias that does not take the edge from
    avdd (its replica's wells and the PMOS source's overlap), or a pair whose drain motion does
    not reach X.

## Datasheet curves

37. **The noise bench's spectrum output voided its run** (`signoff sim signoff/kedgesense.toml
    noise --corner tt`, the first version of the line that commit 1cf4796 adds): it wrote
    `noise1.onoise_spectrum`, the name the spectrum plot takes in a plain ngspice session, but
    under the sign-off tool the deck's plots were const, op1, ac1, ac2, noise2, noise3, so the
    vector was not found and ngspice's error voided the run (its figures were still printed).
    Fix: the deck steps to the plot before the current one (`setplot previous`), writes
    `onoise_spectrum`, and steps back (`setplot next`), naming no plot; docs/curves.py checks
    that the written spectrum is the bench's 1 kHz to 10 GHz sweep and that it integrates to the
    printed noise_ota_uv within 2%.

## Control logic

38. **The strobe stayed unknown in the function bench's d_cosim run** (kedge_ctrl's stb never rose;
    run and valid were right). Cause: rst_n was low from time 0, and d_cosim hands Icarus an input
    that starts low with no edge, so `negedge rst_n` never fired; the registers that the clock
    alone does not set (the strobe's toggle pair) stayed x. The same start, by a variable's
    initial value, left stb x in the first cut of the Icarus bench. Fix: the function bench holds
    rst_n low through clk's first falling edge (until 130 ns), where the reset synchroniser's
    registers take the low level and clear the rest; the Icarus bench drives rst_n from x to 0 at
    1 ns; kedge_ctrl's header says so.

39. **The logic bench read 0.6 V as the last sample of every run** (first cut against the model:
    90 failures in 300 cycles). Cause: in zero delay, kedge_ctrl's run fell at the very clock
    edge that ends the last amplify phase, and the model resets at its next 10 ps step (OUT to
    VBASE, smp low), before its own sampling edge 0.43 ns after clk falls. In the circuit run
    reaches kedge_noc about 1.1 ns after the edge (the function bench's d_cosim bridge), after
    the ADC's switch has opened. Fix: the bench delays run to the model by 1.1 ns, and judges
    only smp's first fall within 10 ns of the edge (a reset that cuts an amplify phase short
    makes a later fall that is no sample).

## The real-number model (model/)

40. **The model's settling first ran 17% to 34% slow** (tt: rise 22.9 against 19.6 ns, fall 23.1
    against 17.3 ns; benches/model.py at tt, first build). Cause: the island was taken as a
    memoryless divider, so the loop lacked S4's resistance with the OTA's input capacitance (a
    pole near 600 MHz at tt) and the closed loop peaked less than the transistors' (the AC
    identification against the transistors' closed loop: 3.95 against 3.98 V/V at 10 MHz). Fix:
    the OTA's input follows the island through a lag taux read from the phase of the divider
    b(f) (0.25 ns at tt), and the island's parasitic from b at low frequency.
41. **The model parked 9 mV under the transistors** (0.591 against 0.599 V at tt, same run).
    Cause: the network's charge error entered phase 2 as an error on the OTA's input, so X kept
    a share of it when S4 opened and the parking loop carried it onto OUT (divided by beta1).
    Fix: the error is charge on the island (Cf's plate err_net under OUT), and X's own voltage
    at S4's opening is not moved by it.
42. **Stage 1 as one lag, then an RC branch at OUT, each moved the model away from the
    transistors.** One lag of 0.86 ns (tt) fitted a1 over 1 to 500 MHz with three times the
    residual of the fold and mirror form (mirror 0.79 ns, fold 0.46 ns at tt); with that form the
    model reads 17.2 / 18.0 ns against 19.6 / 17.3 ns at tt (12.1%). An RC branch for OUT's
    admittance (the sink's bias node nb3: 0.75 pF through 3.9 ns at tt) matched the AC
    identification better but gave 20.8 / 21.2 ns at tt (+22% fall), +26% rise at ff_cold and
    -21% rise at ss_hot: in the full-scale steps nb3 does not answer OUT linearly. Kept: the fold
    and mirror form, OUT's capacitance read over 20 to 200 MHz, no branch.
43. **model_settle missed at ff_cold: 16.3%** (rise 16.78 model against 14.43 ns transistors; tt
    12.1%, ss_hot 14.7%; benches/model.py on the extracted OTA, commit 4f20ba7). At ff_cold the
    model's rise overshot its final value by 0.34 mV at 16 ns, 0.1 mV beyond the 240 uV band, where
    the transistors stay inside; at ss_hot the transistors' last 20 mV decay with 2.7 ns against
    the model's 2.0 ns although the model's closed-loop response matches the transistors' AC
    within 1% and 1 degree up to 50 MHz: a large-signal recovery after the step (the stage-1
    mirror node g1 sits 63 mV off for 5 ns and returns with the loop's slow mode) that linear
    stages with current limits do not carry. A hard current limit in place of tanh gave 15.7% at
    tt and 13.9% at ff_cold (not kept). The stages' band then reached only 200 MHz, under stage
    1's fold pole (about 350 MHz at tt), so the fold and mirror time constants came from their
    lower flanks. Fix: the stages' figures read over 1 to 600 MHz; the band's top was chosen by
    re-extracting the same three runs with tops of 100, 200, 300, 400 and 600 MHz (worst of tt,
    ss_hot and ff_cold: 16.9, 16.3, 15.6, 14.7 and 13.5%), so the margin it leaves is that of a
    choice made on these runs, not a prediction; the sensitivity (a few % for each step of the
    band) is the model's settling-time resolution against a 0.1% band.
    With the 600 MHz band (signoff sim ... model, each corner): tt 11.3%, ss_hot 3.2%, ff_cold
    13.5%, ff_hot 7.1%, and still missed at ss_cold 15.5% (the model 20.1 ns both ways against
    23.7 and 23.6 ns) and at the crossing ff_hot_wcs 23.2% (23.2 / 25.6 against 29.4 / 33.4 ns),
    both with the model fast. At ss_cold the transistors' small-signal closed loop is faster than
    the model's (3.956 against 3.939 V/V at 26 MHz) while their step is slower: the switches'
    resistance at mid-rail (Sfo 1.16 kOhm, the ADC's switch) changes along the step, and the
    island's feedback path lags twice its input path (0.65 against 0.32 ns). A separate lag for
    Sfo on Cf's plate was tried: ss_cold -22%, tt +10%, ff_cold +15% (not kept). Open: the row
    stays pending at ss_cold and ff_hot_wcs.
44. **model_settle missed at ss_cold: 15.5%, the model fast** (20.1 ns both ways against 23.7 and
    23.6 ns; benches/model.py, commit 0fd4619, signoff sim signoff/kedgesense.toml model --corner
    ss_cold). The transistors approach monotonically with a tail of about 3 ns (10 mV at 13 ns
    after the clk edge); the model overshot by 3 mV at 15 ns and left the band earlier. Stage 1's
    current during the slew, read from s1 and OUT of a transistor run with the node voltages
    saved (Cm1 d(s1 - OUT)/dt + C1 ds1/dt), matches the model's within a few uA (50 uA peak), so
    the stages' current limits are not the cause. Cause: the model held the ADC switch at its
    mid-rail resistance (501 ohm from the AC identification at OUT 0.6 V), while the transmission
    gate's resistance at ss_cold falls from 440 ohm at 0.6 V to 52 ohm at 0.85 V and 30 ohm at
    0.35 V (avdd 1.08 V, -10 C): in the step the ADC's 1 pF is bound to OUT far more tightly than
    the model had it. Fix: the ADC switch's resistance against the level, a table of 13 points
    over OUT 0.30 to 0.90 V from a DC run of the same block deck (benches/model_ac.sp, 10 uA from
    the ADC's capacitor node through its switch), read at the midpoint of its two nodes, held at
    least at 0.8 dt / Cadc (16 to 18 ohm at dt 20 ps; ff_cold over most of the range, tt and
    ff_hot only near 0.30 V reach under it) for the explicit step's stability. With it (commit 8e3f8a4, signoff sim ...
    model, each corner): ss_cold 12.3% (20.8 / 21.0 ns against 23.7 / 23.6 ns), tt 10.9%,
    ss_hot 3.9%, ff_cold 13.6%, ff_hot 7.0%; ff_hot_wcs 23.2% still missed (item 45).
45. **Four other changes for ss_cold and ff_hot_wcs, none kept** (each the model rerun on the
    parameter files and the transistors' waveforms of the six runs of commit 0fd4619, with the
    change's own parameters; worst of the six corners in brackets):
    - Sfo's resistance against the level as a lag of Cf's plate (Ron times Cf (1 - Cf/Ct)), the
      island's lag taux less Sfo's share at 0.6 V left for S4: the ss_cold step then has the
      transistors' monotone shape but leads them by about 1.3 ns (ss_cold 19.8%, ff_hot_wcs
      22.5%); Sfo's table alone 14.8% at ss_cold, with the ADC switch's table 19.8% (the two
      are not additive). Not kept: the shape is right but the figure worse; taux from the AC
      identification already holds Sfo at mid-rail, and splitting it needs its own block run.
    - The RC branch for OUT's admittance (item 42), fitted over 1 to 600 MHz (0.72 pF
      through 3.8 ns at ss_cold): ss_cold 4.1%, but tt 29.4% and ff_cold 23.3%, ff_hot_wcs
      24.2%; with the ADC table as well, ss_cold 7.2% and tt 30.2%. Not kept, as in item 42:
      the transistors' tail at tt is of the opposite sign (+0.05 mV at 30 ns).
    - A square-law mirror for stage 1 (the mirror's gate drive q as the state, its current
      I0 (q^2 - 1), off below q = 0: the stage-1 mirror node g1 sits 90 mV low for 8 ns in the
      transistors' falling step at ff_hot_wcs), with trial quiescent currents, one for every
      corner: 15 and 30 uA alone, 25 and 40 uA with both switch tables: ff_hot_wcs 18.2, 20.2,
      19.1 and 26.8%, ff_cold 35.5, 19.5, 23.0 and 17.0%. Not kept: no trial met, and a trial I0 is
      no block measurement there. With I0 from a DC run of the block deck (s1 held at its
      operating point, then g1 held at avss: the change of the current into s1, 25.0 uA at tt,
      27.8 ss_hot, 28.2 ss_cold, 21.9 ff_cold, 21.1 ff_hot and ff_hot_wcs) and the ADC table:
      ff_hot_wcs 19.3%, ss_cold 12.6%, but ff_cold 27.9% and ss_hot 14.5%. Not kept.
    - Stage 1's largest currents scaled by 0.6 (a sensitivity, not a candidate): ss_cold 10.9%,
      ff_hot_wcs 13.4%, tt 23.9%.
    Open: ff_hot_wcs. The transistors there overshoot (-1.7 mV at 23 ns in the fall, +0.46 mV
    in the rise) and return with about 4.7 ns; at ff_hot (the same OTA, capacitors 22% smaller)
    they overshoot twice as far as the model as well, but there the model's own overshoot ends
    late enough to meet. Larger capacitors make the model settle earlier (its loop better
    damped) while the transistors settle later; the candidates are stage 1's large-signal
    recovery (g1 off while the fold branch is starved) and the nb3 branch that is not linear.

## The sign-off run and CI

46. **The flow bench refused to run in the sign-off run** (`signoff run signoff/kedgesense.toml`
    at commit 2065faf: the three flow rows gave no value, "refusing to run inside the
    repository"). Cause: flow/run.sh refused any folder inside the project, and the sign-off puts
    its run folders under build/ (the bench had only been run with `signoff sim ... --out` outside
    the project). Fix: run.sh refuses only folders among the sources, outside build/; the flow
    bench then gave its figures under build/ (`signoff sim signoff/kedgesense.toml flow --corner
    tt --out build/flowtest`, the same figures as outside).
47. **CI's sign-off would have run over 30 minutes** (the sign-off run of commit 585b6d2 with the
    default 8 workers: spec 1045 s, faults 833 s, 1879 s in all). Cause: signoff shares its
    workers among the planted faults' reruns (two each of eight, with four faults), so the supply
    fault's six corners ran in three rounds of about 300 s; and the supply bench took 560 s a
    corner at time steps of 50 ps. Fix: the supply bench's time steps at most 200 ps (its figures
    within 0.013 mV: benches/supply.sp's header) and 24 workers for the sign-off (Makefile,
    SIGNOFF_JOBS): `.ci/run` from a clean clone then took 1609 s (faults 518 s, commit 7f352af),
    and 1806 s at commit e7cb1d3 (spec 1182 s, faults 576 s; documents and comments changed
    only): the same work varies by about 200 s between runs, so CI stands at the 30-minute bar,
    not under it with room. Open: the function bench's clock bridge (about 60 s a corner, item
    38's bench) and the offset bench's 30 transients are the next cuts.
48. **The datasheet's curves left the model out of a sign-off run's folder** (`make curves
    RUN=build/signoff/kedgesense` at commit 585b6d2 printed "model not run"). Cause: docs/runs.py
    took a run folder only where it held run.log, a deck's log; a command bench such as the model
    bench writes command.log. Fix: a run's log is run.log or command.log (docs/runs.py, log_of),
    and the curves read the model's figures from it.

## Supply step and fold current, the redesign

49. **The supply step moved the sample by 2.28 mV at ff_hot on the extracted OTA** (limit 2; item
    36). Split first: with kedge_bias and kedge_ota on a steady supply of their own and the rest of
    the front end on the stepped one, the move fell to 0.22 mV (supply bench at ff_hot, extracted
    OTA of commit 093b8b4, a private copy of its deck), so the OTA and its bias carry the rest. On
    the OTA in its amplify network alone (a private copy of benches/ota.sp with the 50 mV step and
    no input step, schematic, ff_hot) f1 rose 7.3 mV and vbf 4.0 mV by 40 ns after the step, and
    OUT moved 1.5 mV. Three causes: vbf's chain took its current from a PMOS on vbp (its current,
    and so the lift diode's voltage, changed with the step), the follower of vcm that starts the
    chain had its drain on avdd (drain-induced barrier lowering moved vbf by about 1 mV alone), and
    the fold sources' current rose with their source-drain voltage and with vbp's lag. Attempts on
    the way, each in that private deck at ff_hot, schematic:
    (1) A local fold reference: a PMOS diode at the OTA fed by two tail units through an NMOS
        cascode from vcm, so the fold sources copy the tail's drain voltage. At ff_hot with avdd at
        1.03 V the cascode kept 11 mV over its saturation voltage and OUT still moved 1.6 mV;
        with a wide-swing PMOS reference (its drain held by a replica of the fold cascode) the
        NMOS cascode had no room at either ss_cold or ff_hot. Not kept.
    (2) Fold sources of 200 um by 2 um and a 5.4 pF filter from vbp to avdd at the OTA, on the
        10 uA vbp line of kedge_bias: the line then had about 14 pF to slew from its start-up
        level, and the settle bench's first measured cycles missed (`signoff sim
        signoff/kedgesense.toml settle --corner ff_hot --schematic`: rise 148 ns, OUT parked 220 mV
        low). Not kept.
    (3) A plain follower of vcm for vbf (drain on avdd): vbf moved 0.7 to 0.8 mV with the step.
        Kept with its drain behind an upper device of the same gate (a self-cascode): 0.02 mV.
    Fix (commit e8cb505): the fold sources 135 um by 1.5 um (0.75 to 0.9 of the tail) on vbp, with
    2.4 pF from vbp to avdd at the OTA; the vbp line of kedge_bias at 40 uA, so it slews its load
    and returns to its level four times faster; vbf from the self-cascoded follower of vcm with
    1 pF to avss, so no avdd-referred current feeds it; the stage-1 mirror 24 um wide, so it keeps
    saturation with the larger fold current at ff_hot. The supply bench on the schematic (`signoff
    sim signoff/kedgesense.toml supply --corner C --schematic`, commit e8cb505): 0.49 mV at tt,
    0.35 at ss_hot, 0.53 at ss_cold, 0.49 at ff_cold, 0.77 at ff_hot, 0.66 at ff_hot_wcs; on the
    OTA extracted from the redrawn layout, 0.77 mV at ff_hot (`signoff sim signoff/kedgesense.toml
    supply --corner ff_hot`, commit d824379). At the sample, 40 ns after the step, f1 stands 2.0 mV
    above its level before it (7.8 mV before the fix), f2 1.4 mV (7.1), vbf within 0.1 mV (4.2),
    and vbp 0.7 mV short of avdd's step (0.9): the fold sources' own drain conductance and vbp's
    lag keep f1 off the 1 mV that was aimed at, and the row keeps its margin without it.
    docs/supply_nodes.png shows the nodes through the step, before (the circuit of 093b8b4 with
    the supply bench of 4eefd57, which also reads 2.28 mV) and after, both at ff_hot on the
    extracted OTA (`python3 docs/supply_nodes.py`, its docstring gives the command).
50. **Damping trims for the ff_hot rise** (the settle bench on the schematic of commit e8cb505:
    ff_hot rise 30.6 ns, with a 9 mV overshoot at 15 ns, ss_hot 26.4 / 29.1 ns). Cm1 28.6 um:
    ff_hot 29.4 ns, but ss_hot 33.3 / 34.2 ns. Cm2 14 um: ff_hot 32.2 ns, ss_hot rise 30.8 ns.
    Neither kept. Cause of the slow ff_hot rise: after its overshoot OUT keeps a tail of about
    0.7 mV for some 10 ns, the charge that XM11's Cgd put on the sink's bias node nb3 and the bias
    lines behind it returning (item 55). The rise meets the row without a trim (31.13 ns on the
    extracted OTA, `signoff run signoff/kedgesense.toml` at commit 2ffd7d5, against 35 ns), and the
    capacitors stay as drawn.

## Sizing of the redesigned OTA (design review E3)

51. **The sizing departed from the redesigned OTA by up to 50%** (`make sizing` on the OTA bench's
    ss_hot figures of commit 3a61840: gm1 +25.8, gm2 -50.4, gm3 -22.9, Cm1 +28.6, Cm2 -39.6,
    settling -21.6%). Causes: the fold nodes sat a fixed 0.35 V above a tail node that carried no
    body effect, so the new fold sources (135 um by 1.5 um, close to their saturation voltage) were
    read at the wrong drain voltage (fold node +14%); the load's gate nb3, a local diode behind
    2 pF, follows OUT through XM11's Cgd, which the loop model left out; and the last exit of the
    model's step response from the 0.1% band is no measure of a transistor loop. The netlist's
    loop gain agrees with the model within 1% and 1 deg up to 50 MHz, yet the linear step of the
    transistors (from the bench's closed-loop AC response) settles in 25.1 ns and the model's in
    21.4 ns; holding vbp, vbf, nb3, vbn and vbnc still gives 24.1 ns. A copy resized to the
    sizing settled its linear step in 15.3 ns against the model's 19.2 ns. Fix (commit 7b734b1):
    the tail one pair Vgs below VCM and vbf one follower Vgs below it (XMfr, XMft and XMfs of
    the netlist), each with its body effect (gmb/gm times Vsb, within 5 mV of the bench at
    ss_hot), the fold nodes one cascode Vsg above vbf; the load's filtered gate as a conductance
    gm(XM11) Cgd(XM11)/C(nb3) above the diode's corner; the sizing's settling time is the error
    bound's at ss_hot, the figure that the search minimizes. Result: gm1 +3.7, gm2 +4.9,
    gm3 -2.6, Cm1 -15.9, Cm2 -22.2, settling -2.3% (worst departure 22.2%). Still outside 15%:
    Cm1 and Cm2. The sizing holds the noise and the ff_cold gain margin at their goals, where the
    netlist keeps 15% of noise and 0.8 dB to spare. The drawn Miller capacitors (Cm1 27.4 um, Cm2
    13 um) are the values the OTA had before the redesign, unchanged: the damping trims of item 50
    (Cm1 28.6 um, Cm2 14 um) were tried and neither was kept. The transistor copy of the sizing
    (Cm1 1.05 pF, Cm2 0.22 pF) read 64.9 deg and 28.7 MHz in the OTA bench at ss_hot, as the model
    has it; no copy was run in the settle bench.
    Gating the remaining freedom (gm/ID of XM6 and XM10 held at the netlist's) was tried and left
    out: gm2 +31, Cm2 +58%.
52. **The settle bench's three histories in the sizing moved it little** (`make sizing` at commit
    1361a4d: gm1 +2.3, gm2 +5.3, gm3 -1.3, Cm1 -19.4, Cm2 -21.5, settling -9.2%, worst departure
    21.5%). The sizing's settling figure now takes, at every corner it evaluates, the row's 240 mV
    step to 240 uV after each history of the ADC's 1 pF: it sits behind its switch (the adc
    bench's time constant at each corner) and starts zero, the opposite or the same full-scale
    step away from OUT, an initial condition whose residues join the step's in the error bound.
    On the transistors the same-drop rise is the slowest (ff_hot_wcs, extracted OTA, commit
    700c029: rise_zero 24.7, rise_opp 24.9, rise_same 30.2 ns), but in the loop model the three
    histories differ by at most 0.2 ns at ss_hot and ff_hot (the netlist 26.7, 26.8 and 26.6 ns at
    ss_hot against the OTA bench's 25.8 ns) and 0.6 ns at ff_cold. Cause: stage 3 takes up the
    capacitor's charge within about a nanosecond. At the netlist at ss_hot the kick puts 0.46 of
    its weight on a 2.2 GHz pole and 1.9e-3 and 0.18 on the slow real pole and pair (31 and
    57 MHz), where the step has 0.14 and 2.0. No stage's linear current exceeds its bias in any
    history (ff_hot: stage 1 43 of 71 uA, stage 2 24 of 44 uA, XM10's change 257 of 564 uA),
    while s1 swings 70 mV against 52 mV without the kick. The slow same-drop rise is therefore a
    large-signal effect that the linear loop does not carry. What moved the search was the band:
    the first round sized a 0.41 V step (the kick taken as a larger step) to 240 uV, 0.059%,
    and the step is now the row's 240 mV to 240 uV, 0.1% (the sizing's settling time 25.2 to
    23.4 ns). Kept: the histories as initial conditions, the row's step and band; the slew
    floors keep the 0.41 V step of design review R4.
53. **The noise row's aim as the sizing's goal took the search away from the netlist**
    (`make sizing` at commit c16498f: gm1 +23.3, gm2 +158.1, gm3 -18.5, Cm1 +2.9, Cm2 +119.8,
    settling -7.8%, worst departure 158.1%). The stages' noise goal is now what the aim of
    180 uV leaves them beside the noise bench's other terms at ss_hot, 137.7 uV (163 uV at the
    200 uV limit). The model gives the netlist's own stages 138.6 uV, so the netlist itself is
    outside the goal and the search must leave it. The noise bench gives the stages 129.1 uV
    (stage 1 104.3, stage 2 70.7, stage 3 28.4 uV, signoff sim signoff/kedgesense.toml noise
    --corner ss_hot, extracted OTA, commit 7ba19e8), and the model 114.6, 70.2 and 33.8 uV, so
    stage 1's model stands 10% high. The fastest design within the goals (23.8 ns, from the
    netlist's start) moves current from stage 3 to stage 2 (I2 114 against 44 uA, I3 460 against
    564 uA), which lowers stage 2's noise at the input, and gm2 and Cm2 follow. The other starts
    end at 24.7 ns (worst departure 36.0%), 25.8 ns (49.6%) and 28.5 ns (51.8%), each with gm1,
    gm3 or Cm1 more than 15% off. Kept: the aim as the goal. Not met: the 15% target of design
    review E3. The best figure of the round is 21.5% (item 52, at the limit), with Cm1 and Cm2
    short. At either goal the noise binds and the search finds a design 3 ns faster than the
    netlist in the model (the netlist 26.8 ns at ss_hot), so the drawn OTA is not the model's
    optimum within the goals. Stage 1's noise model standing 10% over the bench is the open
    cause under the aim.
54. **The noise goal at the noise row's corner, with each device's channel-noise factor** (`make
    sizing` at commit 1d242e2: gm1 +17.2, gm2 +2.3, gm3 -15.0, Cm1 -0.5, Cm2 -3.6, settling -8.8%,
    worst departure 17.2%). Item 53 applied the aim at ss_hot, where the noise row is not judged,
    with a channel-noise factor of 1 for every device. The candidate's stages are now taken to tt
    and 27 C with the tt tables at its currents, and each device's factor is the long-channel
    n (1/2 + 2q/3)/(1 + q), n/2 in weak and 2n/3 in strong inversion, with n and q read from its
    gm/ID against its table's weak-inversion peak. At tt the model gives the netlist's stages 96.5,
    59.1 and 30.2 uV (117.1 uV) of channel noise, where the noise bench gives the OTA's channel
    noise 118.7 uV (signoff sim signoff/kedgesense.toml noise --corner tt, extracted OTA, commit
    63392fa). The bench's stages total 134.3 uV (112.0, 67.6 and 30.1 uV), and the 62.7 uV beyond
    their channel noise is gate, flicker and junction noise, which the model does not carry. With
    the aim taken against the bench's other terms alone (110.3 uV), the model's channel noise had
    142.2 uV and the search spent the stages' other noise on speed: Cm1 -23.8, Cm2 -33.1%, worst
    departure 33.1% (the same command and commit with NOISE_OTA_REST at zero). Kept: the goal at
    tt, the factor, and the stages' other noise held at the netlist's beside the bench's other
    terms, which leaves the channel noise 127.6 uV; the netlist keeps it with 8% to spare. Not met:
    the 15% target of design review E3, by gm1 and gm3. The search from the netlist moves current
    from stage 3 (480 against 564 uA) to the pair (135 against 111 uA at gm/ID 10.9 against 11.6)
    and stage 2 (57 against 44 uA), and settles in 23.5 ns against the netlist's 26.8 ns in the
    model at ss_hot. The other starts end at 24.2 ns (worst departure 23.0%), 25.0 ns (41.1%) and
    25.9 ns (43.4%).

## The model after the redesign

55. **model_settle missed at five corners on the redesigned OTA** (`signoff sim
    signoff/kedgesense.toml model --corner C`, extracted OTA of commit 700c029): tt 16.9% (rise
    17.43 model against 20.96 ns transistors, fall 17.55 against 20.02), ss_hot 22.4% (24.02 /
    21.98, 22.24 / 28.67), ss_cold 17.5% (19.91 / 23.81, 19.72 / 23.90), ff_cold 18.3% (17.25 /
    16.39, 17.23 / 14.57), ff_hot 31.0% (21.48 / 31.12, 21.46 / 25.70); ff_hot_wcs met at 3.3%.
    The model rang and settled early where the transistors approached with a tail of 3 to 5 ns
    (ss_cold: the model 6 mV over at 13 ns, the transistors monotone). Cause: OUT's admittance.
    With the new bias lines it falls from 1.32 pF at 100 kHz to 0.18 pF above 300 MHz (tt) in two
    steps, near 45 MHz (nb3, XM11's local diode node with its 2 pF) and near 4 MHz (vbp and vbn,
    reached from nb3 through XM11p; holding either line by 1 F in a private copy of the block deck
    removes that step), and its real part rises by 200 uS over the loop's band. The model held one
    capacitance read over 20 to 200 MHz (400 fF at tt) and so lacked both the damping and the
    charge that the tail returns. A step of a tenth the size (a private copy of the settle deck,
    ss_hot) keeps the transistors' monotone approach, so this part is linear. Fix: OUT's
    admittance as c3 and two RC branches fitted to the identified admittance over 0.1 to 600 MHz
    (model/extract.py, out_branches; 175 fF, 638 fF through 3.5 ns and 512 fF through 36 ns at
    tt), and stage 3's gm against the output level, from the identification repeated at OUT 0.36
    and 0.84 V (benches/model_ac.sp; 7.12, 7.64 and 7.98 mS at tt). The number of branches and
    the table were chosen by rerunning the model on the parameter files and transistor waveforms
    of the six runs above (item 56, with the table read at 0.37 and 0.85 V there), so the margin
    they leave is that of a choice made on these runs. The figures with the fix are in model/README.md.
56. **Model changes tried on the six runs of item 55 and not kept** (the model rerun on each run's
    parameter file and transistor waveform with the change's own parameters; tt, ss_hot, ss_cold,
    ff_cold, ff_hot, ff_hot_wcs):
    - One RC branch at OUT: 3.8, 16.0, 7.2, 8.9, 12.9% (ff_hot_wcs not rerun). Two branches
      without the gm3 table: 1.8, 19.6, 4.9, 10.2, 10.1, 7.4%.
    - Stage 1 with a transit, a first-order all-pass on its input as stage 2 has (76 to 100 ps):
      it fits the identified a1 ten times closer than the fold and mirror form alone, and the
      closed loop with the measured network within 0.2% and 0.3 degrees up to 80 MHz (ss_hot),
      against 0.8% and 1.5 degrees. With the two branches 1.7, 16.3, 8.4, 11.5, 14.2, 3.2%; with
      the gm3 table as well 20.5 (tt rise 16.67 against 20.96 ns), 16.8, 8.4, 12.7, 14.0, 1.5%.
      The tail node s, which a single-ended drive would load, follows X within 2 degrees up to
      1 GHz, so no physical pole was found for it. Not kept.
    - The whole small-signal set identified at the step's final level (OUT 0.37 V for the fall,
      0.85 V for the rise, ss_hot, with the two branches): fall 28.33 against 28.67 ns, but rise
      31.81 against 21.98 ns. Not kept.
    The settling time against a 0.1% band moves in jumps: at ss_hot a 6% lower gm3 alone moves the
    model's fall from 23.05 to 29.10 ns, because an overshoot of about the band's size decides
    which exit is the last. Open: at ss_hot the transistors' fall approaches from above with a
    tail of about 3.7 ns while the model undershoots by 1.9 mV and meets the row by its return;
    the difference of the two polarities there is large-signal (a step of a tenth the size is
    nearly symmetric in the transistors) and its mechanism was not found.
