# kedgesense review table

Each finding of the design review of the plan (R1 to R8) and of its second review (S1), the test
or run that covers it, its figure and its state. Figures are from
`signoff run signoff/kedgesense.toml` (every listed corner; the per-corner figures are in
spec/values.csv of that run) at commit f9571f4 (the run of the README's table of results: the OTA
extracted from its layout, six corners), unless a row names another run. "Met" means the row's limit holds at every corner the row names; "open" means
a figure misses and the item stands in signoff/pending.

| finding | what the project does | covered by | figure | state |
|---|---|---|---|---|
| R1: charge on the X island reached the sample through 1/Cr | Cf has its own output plate F, reset to VBASE in phi1 (Sfb) and joined to OUT in phi2 (Sfo); Cr only parks OUT (analog/kedge_sc.sp) | offset bench, 30 fixed seeds at tt; noise bench with its explicit X-island kT/C term | offset 5.33 mV (mean plus 3 sigma); noise 167.1 uV, X-island term 38.3 uV | met |
| R2: a supply step charged the summing island through avdd-moving capacitance | S4 PMOS only, gate at avss while on, wells of S3/S4 at VCM, S3 small; the X device's drain is the fold node, held by a PMOS cascode whose gate is vbn and whose well is its source (no path from avdd); bias lines decoupled to their rails; junction areas on every switch | supply bench, steps up and down, three drops, every corner; the planted fault tests/faults/s4_nmos_half.patch (S4 as a transmission gate) which the supply row catches | supply.step_mv 1.32 at tt, 1.44 at ss_hot, 2.29 at ff_hot (limit 2); the planted fault fails the row (faults check) | open at ff_hot (signoff/pending; docs/failures.md item 36) |
| R3: at ss_hot the input switches could not turn off | S1/S2 PMOS gates from kedge_lvl in the vrail domain, their n-well at vrail; the shifters hold both switches off while avdd is absent | gain bench at ss_hot; function bench at every corner, which ramps vrail up before avdd | gain 3.9977 at ss_hot | met |
| R4: stage 2 slewed and the ADC kick lengthened every step | slew floors in sizing/size.py (tests/test_sizing.py checks them); stage 2 at 60 uA (floor 38 uA) | settle bench, both polarities, each after a zero, the opposite and the same full-scale drop, every corner | settle 26.5 / 26.6 ns (ss_hot), 26.5 / 28.9 ns (ff_hot), 29.4 / 33.5 ns (ff_hot_wcs), rise / fall | met |
| R5: the settling split did not close | settling measured from the clk edge, clk-to-p2 included (benches/noc.sp: 1.43 ns tt, 2.20 ns ss_hot; `signoff sim signoff/kedgesense.toml noc` at each corner, commit 1cf4796, whose circuit is that of f9571f4) | settle bench at every corner | as R4 | met |
| R6: start-up left an undefined island charge; loop benches sat at the wrong point | reset state while run is low (S1, S3, S4, Sfb, Srr closed); every transient bench starts from a supply ramp in reset; loop and noise benches hold OUT by a noiseless path of 1 kOhm at DC and 1 TOhm in AC (the input pair's gate current, about 22 pA, rules out 1 TOhm at DC) at 0.36, 0.6 and 0.84 V | function bench at every corner; loop bench at three output levels; benches/noc.sp counts control levels wrong in reset (0 at every corner) | function 0.23 % worst (ff_hot) | met |
| R7: the gain bench would measure the ADC switch's injection | gain, offset, supply and function read OUT at the falling edge of p2e; kedge_top exports p2 | gain bench | gain 3.9943 to 3.9984 over the corners | met |
| R8: the offset split did not add up | OTA input pair of 60 um2 a device and load mirrors at low gm/ID; S4 kept small for its island charge. An OTA-alone sigma of 0.74 mV (30 seeds at tt) was measured on the first-cut OTA only, not on the present one; the row's whole-circuit figure is the one that counts | offset bench, 30 fixed seeds at tt | offset 5.33 mV (mean plus 3 sigma) | met |
| S1 (second review, case 1): the settle bench left out the row's own transition, and the ADC kick could hide a failure | the settle bench measures each polarity after a zero drop, the opposite full-scale drop and the same full-scale drop, and reports the longest as rise_ns and fall_ns; all six times are printed | settle bench, every corner | see R4; the worst case is the one that holds the row | met; on these blocks the zero-drop case is never the slowest (it is 0.1 to 2.7 ns under the worst case), and the zero-drop times are also bounded on their own by two rows of the project's own configuration (settle_rise_zero, settle_fall_zero: 29.0 and 33.5 ns worst, at ff_hot_wcs) |

## Review of the first build (B1 to B8)

Figures of these rows: `signoff run signoff/kedgesense.toml` at commit f9571f4 (the run of the README's table: the OTA extracted from its layout, the other leaves from their schematics; six corners, the five locked ones and the project corner ff_hot_wcs) (the extracted OTA in the whole circuit, five corners), unless a row
names another run.

| finding | what the project does | covered by | figure | state |
|---|---|---|---|---|
| B1: the bench's ADC switch could not acquire; the noise row read OUT; the OTA was too noisy | the ADC's switch sized once for Ron x 1 pF <= 1 ns at every corner (96 um halves, strong matched drivers in kedge_noc), then fixed; the noise row reads .noise on the ADC's capacitor behind it plus the kT/C terms, with a split by stage (benches/noise_split.py sorts the OTA's devices by their nets, so it runs on the extracted OTA too); stage 2 redesigned for low noise current (1:1 mirror of narrow short devices, low-gm sink, no fixed share), driver doubled | project row adc_acquire (benches/adc.sp, every corner); noise row | ADC switch tau 0.078 ns at tt, 0.645 ns worst (ss_cold); noise 167.1 uV at tt (OTA term 145.6, Cs 72.6, X island 38.3 uV; 166.9 uV on the schematic) | met for the switch and the noise row; the project's 160 uV margin missed (167 uV): the noise current left is stage 1's fold sources and pair (100.9 uV) and S4 (59.2 uV), docs/failures.md items 17, 23 and 34 |
| B2: a sample remembered the previous cycle | S4 opens on phase 2's early edge, three stages ahead of the ADC's switch, while the loop is still settled (kedge_noc); docs/failures.md item 27 | project row memory (func.mem_uv_per_mv, every corner) | mem_uv_per_mv -0.29 at tt, -1.53 worst of the locked corners (ff_hot), -1.29 at ff_hot_wcs (-1.86 there on the schematic) | met |
| B3: OUT parked 75 mV under VBASE | a PMOS dummy on X turns on as S4 turns off and takes back its charge; its gate swings avss to vcm (no avdd-moving capacitance on X) | project row park (settle.park_mv, every corner); settle rows; pm_reset; offset | park_mv -1.7 at tt, -8.2 (ff_cold) to +8.2 (ff_hot) | met |
| B4: no estimated wire loads | every leaf not drawn carries cw_NET capacitors with length and fF/um beside them; the OTA's went with its drawing, and its extracted netlist carries its wiring | every row, re-run | OTA wiring 456 fF extracted (signoff run signoff/kedge_ota.toml, pex) | met |
| B5: benches drove the IP from ideal sources | one fixture (benches/common.inc, kb_fe): vrail and vgated 1 ohm, vcm and vbase 100 ohm, clk and run 50 ohm with 200 ps edges, 10 Mohm beside the bias current; the loop and noise decks carry the same; the README's conditions of use repeat them | every transient row, re-run | see the README's table | met |
| B6: loose ends | S1 and S2 PMOS only; the OTA's vbpc port removed; the bias decaps' bottom plates on the supplies; the OTA's 2 pF sink-bias filter kept with its reason beside it (stage-3 noise term 34 against 62 uV without it) and drawn with the OTA; the S4 dummy, p2eb branch and unused level-shifter output carry their reasons | LVS of the drawn OTA; the netlists' comments | LVS match (kedge_ota) | met |
| B7: the sizing did not produce the netlist | sizing/ sizes every device from its current and gm/ID at the drain voltage that the bias gives it, the loop's parasitics and poles following from the widths, checks them against the OTA bench's ss_hot figures (sizing/ota_ss_hot.txt) and prints its sizing beside the netlist's (build/sizing.txt); the settling time is the worst of the settle bench's three histories of the ADC's capacitor at every corner, and the noise goal is the noise row's aim of 180 uV at tt, 27 C, with each device's channel noise at the long-channel factor of its inversion level | `make sizing`; tests/test_sizing.py | build/sizing.txt against the OTA bench at ss_hot on the redesigned OTA: gm1 +17.2%, gm2 +2.3%, gm3 -15.0%, Cm1 -0.5%, Cm2 -3.6%, settling -8.8% (23.5 against 25.8 ns, the error bound's), worst departure 17.2% (`make sizing`, commit 1d242e2); the netlist's stages at tt 117.1 uV of channel noise in the model, 118.7 uV in the noise bench (`signoff sim signoff/kedgesense.toml noise --corner tt`, extracted OTA, commit 63392fa) | open: seven recorded attempts (docs/failures.md items 30 to 32 and 51 to 54) leave the sizing more than 15% from the netlist, the last by gm1 and gm3; `make sizing` ends with the worst departure, says when 15% is missed, and has no 15% gate. The model's block figures at ss_hot, identified on the extracted OTA, stand beside the sizing too (`make model-vs-sizing`; P2 below), their differences explained in model/README.md |
| B8: at ff_hot the input pair left saturation | the fold cascodes' gate vbf from a replica of the pair's source, lifted by a diode and dropped by a replica of the cascode: f1 one diode Vgs above the tail at every corner, no avdd-referenced device on f1 (R2) | every row at ff_hot (a locked corner) | at ff_hot: settle 26.5 / 28.9 ns, gain 3.994, function 0.23%, pm 62.1 deg, supply 2.29 mV (9.0 mV before); the pair's Vds 0.24 V at ff_hot (OTA bench operating point) | met for the pair's headroom and every row but the supply step at ff_hot (2.29 mV against 2 mV, pending: docs/failures.md item 36) |

Found on the way and not in the review:
- The phase margin at the first crossover hid a peaking loop in two trimmed OTA variants (loop gain
  back near 0 dB at 150 to 200 MHz). The loop bench now prints the gain margin and the highest loop
  gain above twice the crossover (loop.gm_amplify_db, loop.peak_above_crossover_db); no locked row
  bounds them. Figures (run of the table): gain margin 9.5 dB at tt, 8.78 dB worst (ff_cold; 8.50 dB on the
  schematic), the project's margin being 8 dB.
- The X island (first build) is 0.27 pF of OTA input capacitance, not the plan's 0.15 pF: beta2 is 0.16, Cr is
  49 fF (beta1 0.15), and R_S4 Cx is 0.36 ns at ss_cold against the plan's 0.2 ns budget (S4 kept
  small for its charge on the island; its pole is inside the loop bench's phase margin).
- Sfo's R C at ss_cold is 0.29 ns against the plan's 0.1 ns (a mid-rail hole of the transmission
  gate at avdd 1.08 V, -10 C); inside the loop bench's phase margin at ss_cold.
- Before the OTA's ff_hot fix, ff_hot, not ss_hot, settled slowest: the fold branch starved there
  (docs/failures.md item 34), which the ss_hot sizing cannot see; the crossing ff_hot_wcs is kept
  as a project corner (docs/corners.md).
- The OTA bench's settling at ff_hot reads a numerical creep of its 1 GH DC path (docs/failures.md
  item 35); no row reads that bench.

## Review of the plan for the model, the logic and the datasheet (P1 to P5)

Five findings of the review of the plan for the last two issues. Figures: `signoff run
signoff/kedgesense.toml` at commit 585b6d2 (six corners, the OTA extracted), unless a row names
another run.

| finding | what the project does | covered by | figure | state |
|---|---|---|---|---|
| P1: the noise cut from reading the ADC's capacitor came from a switch too slow to acquire | the ADC's switch acquires (B1), and the noise row reads the held sample behind it | project row adc_acquire; noise row | see B1 | met (the project's 160 uV margin missed, as B1 says) |
| P2: the sizing was set after the OTA's redesign and drawing | the sizing takes the OTA bench's ss_hot figures before the drawing (B7); the model's block figures at ss_hot now stand beside the sizing too (`make model-vs-sizing`, reasons in model/README.md) | `make sizing`; `make model-vs-sizing` | the model (extracted OTA, ss_hot) beside the sizing: gm1 -12.2%, gm2 -14.3%, gm3 +18.1%, Cm1 +0.4%, Cm2 (capacitor) +3.7%, CL +51.4%, settling +2.0% (24.0 against 23.55 ns); `make model-vs-sizing` at commit 1d242e2 (`signoff sim signoff/kedgesense.toml model --corner ss_hot`) | open with B7 |
| P3: a second circuit fault "caught by a model row" cannot be, as both sides of model_settle come from the same circuit | the circuit fault tests/faults/cf_width_typo.patch (Cf's width with two digits swapped) is caught by the gain row and moves the model bench's model_gain (3.9992 to 4.0845 at tt) and beta2; the model's own fault tests/faults/model_mirror_half.patch is aimed at model_settle | faults check: cf_width_typo (spec:gain), model_mirror_half (spec:model_settle) | cf_width_typo: gain 4.080 to 4.084 at all six corners with the fault (3.994 to 3.998 without), caught; model_mirror_half: 300% at tt (model bench on a patched copy), but model_settle misses at ff_hot_wcs without it (23.2%), so the faults check cannot count it | met for the circuit fault; the model fault open (signoff/pending) while model_settle misses at ff_hot_wcs |
| P4: a bias that holds gm over temperature is outside the specification | kedge_bias stays cascode mirrors fed by the bench's 10 uA, with no self-biased loop; gm falls with temperature and the hot corners are sized for it | every row at ss_hot and ff_hot | see R4 and B8 | as planned: no lever taken |
| P5: parking with a larger Cr loses the parking loop's margin and slows the amplify loop | Cr stays 49 fF; S4's charge is taken back by its PMOS dummy (B3) | project rows park and pm_reset | see B3; pm_reset 65.7 deg worst | met |
