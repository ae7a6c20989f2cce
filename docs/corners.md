# kedgesense: crossings of the specification's ranges, and the gain's mismatch

Two runs made once, outside CI, on the OTA extracted from its layout (kedge_ota's layout key in
signoff/kedgesense.toml: build/gds/kedge_ota.gds, which `make gds` draws from layout/kedge_ota.py;
the sign-off tool extracts it, with its wire capacitance, and simulates that netlist) and on the
other leaves' schematics (kedge_bias, kedge_sc, kedge_noc, kedge_lvl, with their estimated wire
loads, design review B4), in the benches' fixture of source impedances (B5). Figures are as the
benches print them; each table names the command and the commit that made it.

## Crossings

The five locked corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) hold the slow and fast MOS at
their own passives and supplies. The specification's ranges also allow these crossings, which
`scripts/crossings.py` adds as extra corners to a configuration it writes, build/crossings.toml
(the project's signoff/kedgesense.toml, with its locked corners, plus these):

| crossing | MOS | avdd | temp | res, cap | vrail | why |
|---|---|---|---|---|---|---|
| x_ss_bcs_hot | ss | 1.08 V | 110 C | bcs | 1.32 V | weakest devices with the smallest Cs, Cf, Cr and Miller caps |
| x_ss_bcs_cold | ss | 1.08 V | -10 C | bcs | 1.08 V | as above, cold |
| x_ff_wcs_cold | ff | 1.32 V | -10 C | wcs | 1.08 V | the fastest loop on the largest caps |
| x_ff_wcs_hot | ff | 1.08 V | 110 C | wcs | 1.32 V | ff_hot's headroom with the largest caps |
| x_ss_hv_cold | ss | 1.32 V | -10 C | wcs | 1.08 V | slow MOS at high supply, inputs 0.24 V under avdd |
| x_ss_hv_hot | ss | 1.32 V | 110 C | wcs | 1.08 V | slow MOS at high supply, hot |
| x_ff_lv_cold | ff | 1.08 V | -10 C | bcs | 1.32 V | fast MOS at low supply, inputs 0.24 V above avdd |

Fast MOS at low supply and hot is the locked corner ff_hot. vrail takes the end of its range
(1.08 to 1.32 V) farther from avdd. At each crossing the script runs each block's shortest bench
through the sign-off tool's single-bench command, `signoff sim build/crossings.toml BENCH
--corner X --out build/crossings/X/BENCH -j 1`: noc (kedge_noc, kedge_lvl and the switches),
adc (the bench's ADC switch), loop (kedge_ota with kedge_bias in the amplify-phase network, with
the real switches, caps and ADC load), gain and settle (the whole front end), and prints each
figure beside the locked row that reads it. The OTA's own characterisation bench (ota) is not
run: it reads no row, and it does not run on the extracted OTA (it probes devices and wire loads
by their schematic names). The OTA with its bias is covered at the crossings by the locked rows of the
loop (phase margin), gain and settle benches; its open-loop gain, PSRR and the sizing's inputs
(ota bench) are not measured at the crossings.

The script fails (exit 1) on a run with no figure, a "name = value" line of the log whose value
is no number (ngspice's own meas trailers, "from= .. to= ..", "targ= .. trig= ..", are read as
ngspice prints them), a locked row whose figure is missing, a tool fault, a row verdict of the
tool that differs from its own, an OTA simulated from its schematic, and a missed locked row.

Command: `python3 scripts/crossings.py -j 2` (the Makefile's `make crossings`).

### Results

Run on commit 3ef1e94 (branch h-net), `python3 scripts/crossings.py -j 2`, output kept in
build/crossings.txt; the OTA from build/gds/kedge_ota.gds as `make gds` draws it at that commit.
35 runs (7 crossings x 5 benches): none failed, every figure parsed; **one locked row missed:
settle_fall at x_ff_wcs_hot, 37.6 ns against 35 ns.** The script exited 1.

Locked rows at each crossing (worst value the bench prints; limits from
signoff/kedgesense.limits.toml):

| crossing | settle_rise (max 35 ns) | settle_fall (max 35 ns) | gain (3.98 to 4.02 V/V) | pm_amplify (min 55 deg) | state |
|---|---|---|---|---|---|
| x_ss_bcs_hot | 26.7 | 27.6 | 3.9976 | 63.1 | met |
| x_ss_bcs_cold | 16.0 | 18.1 | 3.9978 | 61.4 | met |
| x_ff_wcs_cold | 20.7 | 16.9 | 3.9974 | 67.0 | met |
| x_ff_wcs_hot | 32.2 | **37.6** | 3.9949 | 65.7 | **missed** (settle_fall) |
| x_ss_hv_cold | 23.4 | 23.2 | 3.9977 | 68.1 | met |
| x_ss_hv_hot | 30.9 | 29.5 | 3.9963 | 68.0 | met |
| x_ff_lv_cold | 19.9 | 19.9 | 3.9969 | 62.0 | met |

The six settling cases (ns; rise, fall after a zero / opposite / same full-scale drop) and the
parked level (park_mv, OUT - VBASE at the start of the amplify phase; design review B3: within
+-20 mV). The zero-drop cases are also the project's own rows settle_rise_zero and
settle_fall_zero (max 35 ns, not locked): missed at x_ff_wcs_hot (fall 37.6 ns), met elsewhere.

| crossing | rise zero / opp / same | fall zero / opp / same | park_mv |
|---|---|---|---|
| x_ss_bcs_hot | 26.3 / 26.7 / 25.6 | 27.5 / 27.6 / 27.5 | 5.7 |
| x_ss_bcs_cold | 16.0 / 16.0 / 15.8 | 18.0 / 18.1 / 18.0 | 4.1 |
| x_ff_wcs_cold | 20.7 / 20.7 / 20.6 | 13.9 / 15.1 / 16.9 | -6.7 |
| x_ff_wcs_hot | 31.8 / 32.2 / 31.9 | 37.6 / 37.3 / 37.5 | 7.1 |
| x_ss_hv_cold | 23.4 / 23.3 / 23.1 | 23.0 / 22.9 / 23.2 | -7.8 |
| x_ss_hv_hot | 30.9 / 30.7 / 30.8 | 29.3 / 29.4 / 29.5 | -7.2 |
| x_ff_lv_cold | 16.4 / 17.0 / 19.9 | 19.6 / 19.4 / 19.9 | 6.3 |

The loop and gain benches beside the rows: crossover at OUT 0.6 V, gain margin (worst of OUT 0.36,
0.6, 0.84 V), the highest loop gain above twice the crossover, the parking loop's phase margin
(project row pm_reset, min 45 deg, not locked), and the gain fit's intercept and worst residual.

| crossing | fu (MHz) | gain margin (dB) | peak above crossover (dB) | pm_reset (deg) | out0_v (V) | resid_mv |
|---|---|---|---|---|---|---|
| x_ss_bcs_hot | 25.2 | 9.9 | -5.9 | 68.6 | 0.6088 | 0.052 |
| x_ss_bcs_cold | 36.2 | 8.9 | -5.7 | 66.5 | 0.6084 | 0.087 |
| x_ff_wcs_cold | 33.2 | 9.7 | -5.6 | 69.3 | 0.6104 | 0.142 |
| x_ff_wcs_hot | 20.8 | 11.9 | -6.1 | 69.5 | 0.6101 | 0.135 |
| x_ss_hv_cold | 31.7 | 9.7 | -5.9 | 70.0 | 0.6080 | 0.097 |
| x_ss_hv_hot | 22.3 | 10.8 | -5.7 | 69.3 | 0.6083 | 0.093 |
| x_ff_lv_cold | 37.5 | 9.0 | -5.7 | 68.7 | 0.6108 | 0.108 |

The clock generator, the level shifters and the switches (noc bench; no locked row reads it) and
the bench's ADC switch (adc bench), against the design targets their blocks state: the switches'
RC budgets in analog/kedge_sc.sp ((R_S1+R_S3) Cs 4 ns; R_S4 Cx, plan budget 0.2 ns; R_Sfo Cf
0.1 ns, with the mid-rail hole at ss_cold, 0.29 ns, accepted there and measured in the loop
bench), the ADC switch's tau of at most 1 ns (design review B1), S4 opening before p2e falls
(lead_s4 > 0, B2), a positive non-overlap and no control at a wrong level in reset.

| crossing | clk to p2 (ns) | gap_min (ns) | lead_s4 (ns) | reset errors | rc_s1s3 (ns) | rc_s4 (ns) | rc_sfo (ns) | smp fall (ns) | avdd / vrail current (uA) | ADC tau (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| x_ss_bcs_hot | 2.20 | 0.76 | 0.27 | 0 | 3.13 | 0.161 | 0.086 | 0.081 | 11.7 / 1.31 | 0.154 |
| x_ss_bcs_cold | 2.03 | 0.67 | 0.27 | 0 | 3.73 | 0.192 | **0.290** | 0.075 | 11.6 / 0.98 | 0.541 |
| x_ff_wcs_cold | 1.01 | 0.35 | 0.13 | 0 | 1.70 | 0.091 | 0.019 | 0.038 | 15.7 / 1.03 | 0.041 |
| x_ff_wcs_hot | 1.55 | 0.55 | 0.18 | 0 | 1.71 | 0.085 | 0.028 | 0.059 | 13.5 / 2.01 | 0.059 |
| x_ss_hv_cold | 1.34 | 0.46 | 0.17 | 0 | 3.60 | 0.192 | 0.048 | 0.048 | 14.4 / 0.95 | 0.104 |
| x_ss_hv_hot | 1.55 | 0.55 | 0.19 | 0 | 3.01 | 0.161 | 0.034 | 0.057 | 14.7 / 0.97 | 0.072 |
| x_ff_lv_cold | 1.41 | 0.47 | 0.18 | 0 | 1.80 | 0.091 | 0.042 | 0.053 | 12.4 / 1.41 | 0.076 |

Within their targets except R_Sfo Cf at x_ss_bcs_cold: 0.290 ns against 0.1 ns, the same
mid-rail hole of the Sfo transmission gate at 1.08 V and -10 C as at the locked corner ss_cold
(0.29 ns), where it is accepted and its effect is inside the loop bench's phase margin (61.4 deg
there) and the settle bench (18.1 ns).

### The missed row: settle_fall at x_ff_wcs_hot

x_ff_wcs_hot is the locked corner ff_hot (fast MOS, avdd 1.08 V, 110 C, vrail 1.32 V) with the
worst-case passives in place of the best-case ones: every cap_cmim 22% larger (1.1 against 0.9 of
the typical area capacitance): Cm1, Cm2, Cs, Cf, Cr and the bench's 1 pF ADC capacitor.

Single-bench runs on the same commit and the same extracted OTA, for comparison (`signoff sim
signoff/kedgesense.toml settle --corner ss_hot,ff_hot`, and `loop` likewise):

| corner | settle rise / fall (ns) | fu (MHz) | pm_amplify (deg) |
|---|---|---|---|
| ss_hot (locked: ss, 1.08 V, 110 C, wcs) | 26.7 / 24.9 | 21.5 | 66.2 |
| ff_hot (locked: ff, 1.08 V, 110 C, bcs) | 29.1 / 32.8 | 24.2 | 62.8 |
| x_ff_wcs_hot (ff, 1.08 V, 110 C, wcs) | 32.2 / 37.6 | 20.8 | 65.7 |

Cause. At fast MOS, 110 C and 1.08 V the OTA's input pair has little drain-source voltage: at the
operating point (OUT 0.6 V) the X device XM1 has Vds 0.226 V against a Vdsat of 0.187 V (ss_hot:
0.347 V against 0.181 V). In the falling step X is kicked up by 34 mV (to 0.734 V), the pair's
source follows, and XM1's Vds falls to 0.136 V: the X device is driven out of saturation in the
first nanoseconds of the amplify phase, and the falling step settles slower than the rising one
(where the VCM device's Vds dips to 0.161 V). So ff_hot is already the slowest locked corner on
the extracted OTA (32.8 ns fall), though its small-signal crossover is higher than ss_hot's. The
worst-case MIM caps then lower the crossover from 24.2 to 20.8 MHz and lengthen the fall by a
further 4.8 ns, past 35 ns. (The node voltages: the x_ff_wcs_hot settle deck as the tool wrote
it at commit 3ef1e94, run again in ngspice with the OTA's nodes s, f1, f2 and x saved and measured
over the first 50 ns of the rise_zero and fall_zero cycles. The operating points: the loop bench's
network at ff_hot and ss_hot, OUT 0.6 V, clk high, an op run with the OTA's schematic, whose DC
point the C-only extraction does not change.)

It is the circuit, not its layout: the same crossing with the OTA's schematic (`signoff sim
build/crossings.toml settle --corner x_ff_wcs_hot --schematic`, same commit; the schematic has no
wire loads since they went with the drawing) misses too, fall 36.2 ns, rise 29.4 ns; the
extracted wiring adds 1.3 ns to the fall.

No leaf that this run may mend sets it: the pair's Vds is the OTA's fold-cascode bias (XMfw's Vgs
above the pair's source, analog/kedge_ota.sp), and the cap corner scales the network's and the
OTA's capacitors together. The row is unmet at this crossing until the OTA gives its pair more
Vds at fast MOS, 110 C and 1.08 V. None of the locked corners holds this combination, so the
sign-off run does not see it unless the crossing becomes a [[corner]] of signoff/kedgesense.toml.

What followed. The crossing is kept as the project corner ff_hot_wcs of signoff/kedgesense.toml
(the same values), so every sign-off run judges every row there. The OTA was then mended for
ff_hot's settling (docs/failures.md, item 34: fold sources 70 to 72.8 um, which feed the starved
fold branch, and the stage-2 mirror 6 to 4 um); on that OTA the settle bench gives 29.4 ns rise
and 33.5 ns fall at this crossing (`signoff sim signoff/kedgesense.toml settle --corner
ff_hot_wcs`, extracted OTA of commit d8f55dc), met. ff_hot_wcs's figures of the sign-off run of
the README's table stand in the README. The other crossings and the mismatch run above were not
run again on the mended OTA: their figures are of the OTA of commit 3ef1e94.

Not run at the crossings: the supply, function and offset benches (their rows are judged at the
locked corners only), and the OTA's characterisation bench.

## Gain over mismatch

Command: `signoff sim signoff/kedgesense.toml gain --corner tt --samples 30 --out build/mismatch -j 2`
(the Makefile's `make mismatch`): the gain bench over 30 fixed-seed
mismatch samples at tt (seeds 1 to 30; the kit's mismatch libraries for MOS, resistors and
cap_cmim, whose area term draws each capacitor on its own: 1%/sqrt(area in um2), 0.078% for a
250 fF unit): the Cs:Cf unit ratio, the switches and the extracted OTA.

Run on commit 3ef1e94 (branch h-net), output kept in build/mismatch.txt; the tool exited 0 (the
locked gain row, judged at tt without samples, met: 3.99718). The per-sample gains, read from
each sample's run log (`gain = ...`), all 30 parsed:

| figure | value |
|---|---|
| mean | 3.99665 (-0.084% from 4) |
| sigma | 0.00367 (0.092% of 4) |
| min | 3.99022 (seed 18) |
| max | 4.00536 (seed 16) |
| inside 4 +-0.3% (3.988 to 4.012) | 30 of 30 |
| inside the locked row (3.98 to 4.02) | 30 of 30 |
| mean - 3 sigma, mean + 3 sigma | 3.98564, 4.00766 |

The sigma is about that of the Cs:Cf unit ratio alone (four units against one, 0.078% each:
0.087%), so the OTA's and the switches' mismatch add little to the gain's spread. Beside it, the
fit's intercept out0_v (the output at zero drop, offset included) spreads 0.6024 to 0.6178 V
(sigma 3.6 mV), and the worst residual stays at or under 0.102 mV.
