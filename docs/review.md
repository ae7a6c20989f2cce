# kedgesense review table

Each finding of the design review of the plan (R1 to R8) and of its second review (S1), the test
or run that covers it, its figure and its state. Figures are from
`signoff run signoff/kedgesense.toml` (every listed corner; the per-corner figures are in
spec/values.csv of that run) at commit 4ca1976 (the run of the README's table of results), unless a row
names another run. "Met" means the row's limit holds at every corner the row names; "open" means
a figure misses and the item stands in signoff/pending.

| finding | what the project does | covered by | figure | state |
|---|---|---|---|---|
| R1: charge on the X island reached the sample through 1/Cr | Cf has its own output plate F, reset to VBASE in phi1 (Sfb) and joined to OUT in phi2 (Sfo); Cr only parks OUT (analog/kedge_sc.sp) | offset bench, 30 fixed seeds at tt; noise bench with its explicit X-island kT/C term | see the offset and noise rows of the table of results; X-island term 38.4 uV | offset met; noise open (the OTA's own term, not the island) |
| R2: a supply step charged the summing island through avdd-moving capacitance | S4 PMOS only, gate at avss while on, wells of S3/S4 at VCM, S3 small; the X device's drain is the fold node, held by a PMOS cascode whose gate is vbn and whose well is its source (no path from avdd); bias lines decoupled to their rails; junction areas on every switch | supply bench, steps up and down, three drops, every corner; the planted fault tests/faults/s4_nmos_half.patch (S4 as a transmission gate) which the supply row catches | supply.step_mv 1.36 (ss_cold); the planted fault fails the row (faults check passed) mV worst corner | met |
| R3: at ss_hot the input switches could not turn off | S1/S2 PMOS gates from kedge_lvl in the vrail domain, their n-well at vrail; the shifters hold both switches off while avdd is absent | gain bench at ss_hot; function bench at every corner, which ramps vrail up before avdd | gain 3.9929 at ss_hot | met |
| R4: stage 2 slewed and the ADC kick lengthened every step | slew floors in sizing/size.py (tests/test_sizing.py checks them); stage 2 at 60 uA (floor 38 uA) | settle bench, both polarities, each after a zero, the opposite and the same full-scale drop, every corner | settle 33.5 ns rise, 31.3 ns fall (ss_hot) | met |
| R5: the settling split did not close | settling measured from the clk edge, clk-to-p2 included (benches/noc.sp: 1.27 ns tt, 1.95 ns ss_hot) | settle bench at every corner | as R4 | met |
| R6: start-up left an undefined island charge; loop benches sat at the wrong point | reset state while run is low (S1, S3, S4, Sfb, Srr closed); every transient bench starts from a supply ramp in reset; loop and noise benches hold OUT by a noiseless path of 1 kOhm at DC and 1 TOhm in AC (the input pair's gate current, about 22 pA, rules out 1 TOhm at DC) at 0.36, 0.6 and 0.84 V | function bench at every corner; loop bench at three output levels; benches/noc.sp counts control levels wrong in reset (0 at every corner) | function 0.72 % worst (ff_cold) | met |
| R7: the gain bench would measure the ADC switch's injection | gain, offset, supply and function read OUT at the falling edge of p2e; kedge_top exports p2 | gain bench | gain 3.9929 to 4.0003 over the corners | met |
| R8: the offset split did not add up | OTA input pair of 70 um2 a device and load mirrors at low gm/ID; S4 kept small for its island charge. An OTA-alone sigma of 0.74 mV (30 seeds at tt) was measured on the first-cut OTA only, not on the present one; the row's whole-circuit figure is the one that counts | offset bench, 30 fixed seeds at tt | offset 4.57 mV (mean plus 3 sigma) | met |
| S1 (second review, case 1): the settle bench left out the row's own transition, and the ADC kick could hide a failure | the settle bench measures each polarity after a zero drop, the opposite full-scale drop and the same full-scale drop, and reports the longest as rise_ns and fall_ns; all six times are printed | settle bench, every corner | see R4; the worst case is the one that holds the row | met; on these blocks the zero-drop case is never the slowest (it is 0.1 to 2.7 ns under the worst case), and the zero-drop times are also bounded on their own by two rows of the project's own configuration (settle_rise_zero, settle_fall_zero: 32.8 and 30.2 ns worst, at ss_hot) |

Found on the way and not in the review:
- The phase margin at the first crossover hid a peaking loop in two trimmed OTA variants (loop gain
  back near 0 dB at 150 to 200 MHz). The loop bench now prints the gain margin and the highest loop
  gain above twice the crossover (loop.gm_amplify_db, loop.peak_above_crossover_db); no locked row
  bounds them. Figures: gain margin 8.0 dB at tt, 6.8 dB at ff_cold; peak -5.2 dB at ff_cold.
- The X island is 0.27 pF of OTA input capacitance, not the plan's 0.15 pF: beta2 is 0.16, Cr is
  49 fF (beta1 0.15), and R_S4 Cx is 0.36 ns at ss_cold against the plan's 0.2 ns budget (S4 kept
  small for its charge on the island; its pole is inside the loop bench's phase margin).
- Sfo's R C at ss_cold is 0.29 ns against the plan's 0.1 ns (a mid-rail hole of the transmission
  gate at avdd 1.08 V, -10 C); inside the loop bench's phase margin at ss_cold.
