# kedgesense review table

Each finding of the design review of the plan (R1 to R8) and of its second review (S1), the test
or run that covers it, its figure and its state. Figures are from
`signoff run signoff/kedgesense.toml` (every listed corner; the per-corner figures are in
spec/values.csv of that run) at commit f9571f4 (the run of the README's table of results: the OTA
extracted from its layout, six corners), unless a row names another run. "Met" means the row's limit holds at every corner the row names; "open" means
a figure misses and the item stands in signoff/pending.

| finding | what the project does | covered by | figure | state |
|---|---|---|---|---|
| R1: charge on the X island reached the sample through 1/Cr | Cf has its own output plate F, reset to VBASE in phi1 (Sfb) and joined to OUT in phi2 (Sfo); Cr only parks OUT (analog/kedge_sc.sp) | offset bench, 30 fixed seeds at tt; noise bench with its explicit X-island kT/C term | offset 5.64 mV (mean plus 3 sigma); noise 173.8 uV, X-island term 37.8 uV (`signoff run signoff/kedgesense.toml` at commit 2ffd7d5) | met |
| R2: a supply step charged the summing island through avdd-moving capacitance | S4 PMOS only, gate at avss while on, wells of S3/S4 at VCM, S3 small; the X device's drain is the fold node, held by a PMOS cascode whose well is its source and whose gate vbf comes from a self-cascoded follower of vcm, fed from avss and filtered to avss (no path from avdd); bias lines decoupled to their rails; junction areas on every switch | supply bench, steps up and down, three drops, every corner; the planted fault tests/faults/s4_nmos_half.patch (S4 as a transmission gate) which the supply row catches | supply.step_mv 0.44 to 0.77 mV over the six corners, 0.77 at ff_hot (limit 2; `signoff run signoff/kedgesense.toml` at commit 2ffd7d5, the redesigned OTA of design review E1); the planted fault fails the row (faults check of the same run) | met |
| R3: at ss_hot the input switches could not turn off | S1/S2 PMOS gates from kedge_lvl in the vrail domain, their n-well at vrail; the shifters hold both switches off while avdd is absent | gain bench at ss_hot; function bench at every corner, which ramps vrail up before avdd | gain 3.997 at ss_hot (`signoff run signoff/kedgesense.toml` at commit 2ffd7d5) | met |
| R4: stage 2 slewed and the ADC kick lengthened every step | slew floors in sizing/size.py (tests/test_sizing.py checks them); stage 2 at 60 uA (floor 38 uA) | settle bench, both polarities, each after a zero, the opposite and the same full-scale drop, every corner | settle 21.98 / 28.66 ns (ss_hot), 31.13 / 26.42 ns (ff_hot), 30.21 / 23.79 ns (ff_hot_wcs), rise / fall (`signoff run signoff/kedgesense.toml` at commit 2ffd7d5) | met |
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
| B1: the bench's ADC switch could not acquire; the noise row read OUT; the OTA was too noisy | the ADC's switch sized once for Ron x 1 pF <= 1 ns at every corner (96 um halves, strong matched drivers in kedge_noc), then fixed; the noise row reads .noise on the ADC's capacitor behind it plus the kT/C terms, with a split by stage (benches/noise_split.py sorts the OTA's devices by their nets, so it runs on the extracted OTA too); stage 2 redesigned for low noise current (1:1 mirror of narrow short devices, low-gm sink, no fixed share), driver doubled | project row adc_acquire (benches/adc.sp, every corner); noise row | ADC switch tau 0.078 ns at tt, 0.645 ns worst (ss_cold); noise 173.8 uV at tt (OTA term 153.3, Cs 72.6, X island 37.8 uV; 173.9 uV on the schematic) (`signoff run signoff/kedgesense.toml` at commit 2ffd7d5) | met for the switch and the noise row, and under the noise aim of 180 uV; the noise current left is stage 1's fold sources and pair (112.1 uV) and S4 (61.4 uV), docs/failures.md items 17, 23 and 34 |
| B2: a sample remembered the previous cycle | S4 opens on phase 2's early edge, three stages ahead of the ADC's switch, while the loop is still settled (kedge_noc); docs/failures.md item 27 | project row memory (func.mem_uv_per_mv, every corner) | mem_uv_per_mv -0.65 at tt, -0.78 worst (ff_cold), -0.65 at ff_hot_wcs (`signoff run signoff/kedgesense.toml` at commit 2ffd7d5) | met |
| B3: OUT parked 75 mV under VBASE | a PMOS dummy on X turns on as S4 turns off and takes back its charge; its gate swings avss to vcm (no avdd-moving capacitance on X) | project row park (settle.park_mv, every corner); settle rows; pm_reset; offset | park_mv -1.6 at tt, -8.2 (ff_cold) to +7.7 (ff_hot) (`signoff run signoff/kedgesense.toml` at commit 2ffd7d5) | met |
| B4: no estimated wire loads | every leaf not drawn carries cw_NET capacitors with length and fF/um beside them; the OTA's went with its drawing, and its extracted netlist carries its wiring | every row, re-run | OTA wiring 520.9 fF extracted (`signoff run signoff/kedge_ota.toml` at commit 2ffd7d5, pex) | met |
| B5: benches drove the IP from ideal sources | one fixture (benches/common.inc, kb_fe): vrail and vgated 1 ohm, vcm and vbase 100 ohm, clk and run 50 ohm with 200 ps edges, 10 Mohm beside the bias current; the loop and noise decks carry the same; the README's conditions of use repeat them | every transient row, re-run | see the README's table | met |
| B6: loose ends | S1 and S2 PMOS only; the OTA's vbpc port removed; the bias decaps' bottom plates on the supplies; the OTA's 2 pF sink-bias filter kept with its reason beside it (stage-3 noise term 34 against 62 uV without it) and drawn with the OTA; the S4 dummy, p2eb branch and unused level-shifter output carry their reasons | LVS of the drawn OTA; the netlists' comments | LVS match (kedge_ota) | met |
| B7: the sizing did not produce the netlist | sizing/ sizes every device from its current and gm/ID at the drain voltage that the bias gives it, the loop's parasitics and poles following from the widths, checks them against the OTA bench's ss_hot figures (sizing/ota_ss_hot.txt) and prints its sizing beside the netlist's (build/sizing.txt); the settling time is the worst of the settle bench's three histories of the ADC's capacitor at every corner, and the noise goal is the noise row's aim of 180 uV at tt, 27 C, with each device's channel noise at the long-channel factor of its inversion level | `make sizing`; tests/test_sizing.py | build/sizing.txt against the OTA bench at ss_hot on the redesigned OTA: gm1 +17.2%, gm2 +2.3%, gm3 -15.0%, Cm1 -0.5%, Cm2 -3.6%, settling -8.8% (23.5 against 25.8 ns, the error bound's), worst departure 17.2% (`make sizing`, commit 1d242e2); the netlist's stages at tt 117.1 uV of channel noise in the model, 118.7 uV in the noise bench (`signoff sim signoff/kedgesense.toml noise --corner tt`, extracted OTA, commit 63392fa) | open: seven recorded attempts (docs/failures.md items 30 to 32 and 51 to 54) leave the sizing more than 15% from the netlist, the last by gm1 and gm3; `make sizing` ends with the worst departure, says when 15% is missed, and has no 15% gate. The model's block figures at ss_hot, identified on the extracted OTA, stand beside the sizing too (`make model-vs-sizing`; P2 below), their differences explained in model/README.md |
| B8: at ff_hot the input pair left saturation | the fold cascodes' gate vbf from a self-cascoded follower of vcm (XMft over XMfr, fed by one unit from avss): f1 sits one cascode Vsg above vbf, about 0.27 V above the tail node at ff_hot, and no avdd-referenced device sets it (R2, E1) | every row at ff_hot (a locked corner) | at ff_hot (`signoff run signoff/kedgesense.toml` at commit 2ffd7d5, the redesigned OTA): settle 31.13 / 26.42 ns, gain 3.994, function 0.139%, pm 60.8 deg, supply 0.77 mV; the fold cascodes' least source-gate voltage 305 mV in the kicked step (E2) | met |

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
| P1: the noise cut from reading the ADC's capacitor came from a switch too slow to acquire | the ADC's switch acquires (B1), and the noise row reads the held sample behind it | project row adc_acquire; noise row | see B1 | met (173.8 uV, under the aim of 180 uV, as B1 says) |
| P2: the sizing was set after the OTA's redesign and drawing | the sizing takes the OTA bench's ss_hot figures before the drawing (B7); the model's block figures at ss_hot now stand beside the sizing too (`make model-vs-sizing`, reasons in model/README.md) | `make sizing`; `make model-vs-sizing` | the model (extracted OTA, ss_hot) beside the sizing: gm1 -12.2%, gm2 -14.3%, gm3 +18.1%, Cm1 +0.4%, Cm2 (capacitor) +3.7%, CL +41.6%, settling +24.7% (29.36 against 23.55 ns; the model follows the transistors' 28.67 ns); `python3 -m model.vs_sizing` on the model bench at ss_hot of `signoff run signoff/kedgesense.toml` at commit 2ffd7d5 | open with B7 (E3) |
| P3: a second circuit fault "caught by a model row" cannot be, as both sides of model_settle come from the same circuit | the circuit fault tests/faults/cf_width_typo.patch (Cf's width with two digits swapped) is caught by the gain row and moves the model bench's model_gain (3.9992 to 4.0845 at tt) and beta2; the model's own fault tests/faults/model_mirror_half.patch is aimed at model_settle | faults check: cf_width_typo (spec:gain), model_mirror_half (spec:model_settle) | cf_width_typo: gain 4.079 to 4.083 at all six corners with the fault, caught; model_mirror_half: model_settle 226 to 647% at all six corners with the fault (2.8 to 11.1% without), caught (faults check of `signoff run signoff/kedgesense.toml` at commit 2ffd7d5) | met |
| P4: a bias that holds gm over temperature is outside the specification | kedge_bias stays cascode mirrors fed by the bench's 10 uA, with no self-biased loop; gm falls with temperature and the hot corners are sized for it | every row at ss_hot and ff_hot | see R4 and B8 | as planned: no lever taken |
| P5: parking with a larger Cr loses the parking loop's margin and slows the amplify loop | Cr stays 49 fF; S4's charge is taken back by its PMOS dummy (B3) | project rows park and pm_reset | see B3; pm_reset 64.6 deg worst (ss_cold, `signoff run signoff/kedgesense.toml` at commit 2ffd7d5) | met |

## Review of the extracted build (E1 to E9) and of its repair plan (Q1 to Q5)

Figures: `signoff run signoff/kedgesense.toml` at commit 2ffd7d5 (the redesigned OTA extracted
from its layout, six corners), unless a row names another run. The fold branch currents are
schematic figures (`signoff sim signoff/kedgesense.toml settle --schematic --at branch=1` at each
corner, commit e8cb505), since a device-current probe voids the bench on the extracted OTA (Q3).

| finding | severity | failing case | what the project does | covered by | figure | state |
|---|---|---|---|---|---|---|
| E1: the supply step misses at ff_hot | high | ff_hot, avdd 1.08 V stepped +50 mV 10 ns into phase 2: the sample moved 2.28 mV on the extracted OTA of commit 093b8b4 | the fold sources' gate line vbp filtered to avdd at the OTA (XCfs, 2.4 pF), vbf from a self-cascoded follower of vcm referred and filtered to avss (XMft, XMfr, XMfs, XCvbf), the vbp line at 40 uA, fold sources at 0.75 to 0.9 of the tail; no cascode on the pair (Q1) | supply row at every corner; the planted fault s4_nmos_half; docs/failures.md item 49 with the plot of f1, f2, vbp, vbf and X at ff_hot before and after (docs/supply_nodes.png) | supply.step_mv 0.57 (tt), 0.44 (ss_hot), 0.61 (ss_cold), 0.57 (ff_cold), 0.77 (ff_hot), 0.71 mV (ff_hot_wcs), against 2.28 mV at ff_hot before (limit 2, design target 1.6); s4_nmos_half fails the row, 1.64 to 3.02 mV, outside at four corners (faults check) | met |
| E2: the model misses the transistors by 23% at ff_hot_wcs | medium | ff_hot_wcs: the X-side fold branch starved in a full step and the transistors settled in 29.4 / 33.4 ns against the model's 23.2 / 25.6 ns | fold sources 135 um at l = 1.5 um (0.75 to 0.9 of the tail); the settle bench prints each fold cascode's least source-gate voltage (settle.fold1_vsg_min_mv, settle.fold2_vsg_min_mv); the model carries OUT's admittance as a capacitance and two RC branches (nb3 and the bias lines behind it) and stage 3's gm against the output level (docs/failures.md items 55 and 56) | model_settle at every corner; the settle bench's printed figures; the planted fault model_mirror_half | model_settle 2.8 (tt), 8.1 (ss_hot), 4.9 (ss_cold), 11.1 (ff_cold), 10.3 (ff_hot), 6.8% (ff_hot_wcs); model_mirror_half fails the row, 226 to 647% at all six corners (faults check); least fold branch current 36.0 uA (ff_hot_wcs, schematic), 37.1 uA at ff_hot; least fold cascode source-gate voltage 302.6 mV at ff_hot_wcs (304.6 ff_hot, 391.0 ff_cold, 418.7 ss_hot, 422.5 tt, 495.2 ss_cold) | met |
| E3: the sizing departs from the netlist at ss_hot | medium | `make sizing` against the OTA bench at ss_hot: gm1 -13%, gm2 -55%, gm3 -15.5%, Cm2 -29%, settling -15.7% | the stages' poles and parasitics follow the sized widths through the gm/ID tables at each device's drain voltage; the settle bench's three histories in the settling figure; the noise goal at tt, 27 C, with each device's channel-noise factor; build/sizing.txt ends with `worst departure N%` (docs/failures.md items 51 to 54) | `make sizing`; tests/test_sizing.py | worst departure 17.2% (gm1 +17.2%, gm3 -15.0%, gm2 +2.3%, Cm1 -0.5%, Cm2 -3.6%, settling -8.8%; `make sizing` at commit 1d242e2) | open: the 15% target is missed after three recorded attempts (signoff/pending, sizing:worst_departure) |
| E4: a rules script repeated sign-off's DRC | medium | layout/rules.py and tests/test_rules.py measured LU.b, M1.e, M2.e and TM2.bR again, rules that the kit's KLayout deck executes | both files removed; the sign-off's DRC runs the kit's deck on every drawn block, and the project writes no check that the command makes | the drc check of `signoff run signoff/kedge_ota.toml` | DRC clean on the redesigned OTA (`signoff run signoff/kedge_ota.toml` at commit 2ffd7d5, with LVS match and pm_amplify 60.8 to 65.2 deg) | met |
| E5: CI runs past its 30-minute aim | high | a clean-clone run of `.ci/run` took 46 min 20 s on 8 cores, 354 core-minutes | not in this change: the faults and benches are not yet cut to their shortest run, and .ci/run does not print its own wall and CPU time | CI's wall time | `.ci/run` from a clean clone of commit ad3c1c0 with an empty HOME, 8 cores: 23 min 13 s wall, 171 core-minutes of user CPU (bash's time) | within the 30-minute aim in that run; the fix and the printed times are the next issue's |
| E6: the files do not read as the specification's Style paragraph asks | medium | device comments with run histories, headers and ruled lines, the review table without severity | files touched here are written in the house style; the pass over every file and the move of the review table to doc/design_review.rst are not in this change | reading | none | open (the next issue) |
| E7: crossings and the gain spread were run on the OTA before its mending | low | docs/corners.md reported runs on the OTA of commit 3ef1e94, without the supply bench | both rerun on the redesigned, extracted OTA, the supply bench among the crossings | `make crossings`, `make mismatch` (docs/corners.md names each run) | every row met at the six crossings and ff_hot_wcs, supply step at most 0.76 mV, slowest settling 30.93 ns (x_ss_hv_hot); gain sigma 0.00405 over 30 seeds, 30 of 30 inside 4 +-0.3% (both at commit 700c029) | met |
| E8: the crossings script judged the sign-off's rows | medium | scripts/crossings.py parsed each `signoff sim` log and judged every figure against the limits itself | scripts/ removed; crossings/kedgesense.toml includes signoff/kedgesense.toml and adds the crossings as corners; `make crossings` runs `signoff sim` for each block's shortest bench at each crossing and keeps the tool's own output | `make crossings` (build/crossings.txt, quoted in docs/corners.md) | 42 runs, all exited 0 (commit 700c029) | met |
| E9: loose datasheet timing | medium | a later point of smp's edge taken as the sample instant; run raised soon after power-up | the instant defined, the ADC switch's charge excluded, a 480 ns reset stated | reading | none | met |
| Q1: an NMOS cascode on the input pair has no headroom | high | ff_hot with avdd at 1.03 V: 0.18 V left for a cascode and every margin | no cascode on the pair; f1 is held still at its causes (E1) | supply row and every settling row at ff_hot | see E1 | as planned |
| Q2: fold sources at 1.25 times the tail break the noise row | high | about 208 uV at tt with 30 units a fold source | fold sources at 0.75 to 0.9 of the tail (135 um at l = 1.5 um); the tail stays a plain copy of the reference, its 10% excess at ff_hot kept, because every fold branch keeps at least 36 uA without a Vds copy | noise and idd rows at tt; the least fold branch current (schematic) | noise 173.8 uV (aim 180, limit 200) and idd 1.193 mA (aim 1.3, limit 1.5) at tt; least fold branch current 36.0 uA (ff_hot_wcs, schematic) | met; the tail's Vds copy not built |
| Q3: a device-current probe voids the settle bench on the extracted OTA | high | extraction renames devices, so a probe of a fold device stops ngspice | the settle bench prints f1 - vbf and f2 - vbf, nets that survive extraction; the branch currents only under `--at branch=1` on the schematic | the settle bench at every corner of the sign-off run | 302.6 mV at ff_hot_wcs (304.6 ff_hot, 391.0 ff_cold, 418.7 ss_hot, 422.5 tt, 495.2 ss_cold) | met |
| Q4: the crossings rerun would extend a judge of the sign-off's rows | medium | the plan asked to rerun scripts/crossings.py with the supply bench | see E8 | `make crossings` | see E8 | met |
| Q5: a style pass over every file would break the lock | high | the locked limits files must equal the project's copies byte for byte | the two locked files, restyled in their comments only, copied into signoff/ first (commit 7ba19e8) | `signoff lock` | the lock compares equal where ../shared/lock is present | met |
