# kedgesense: crossings of the specification's ranges, and the gain's mismatch

Two runs are made once, outside CI, on the OTA extracted from its layout (kedge_ota's layout key
in signoff/kedgesense.toml: build/gds/kedge_ota.gds, which `make gds` draws from
layout/kedge_ota.py; the sign-off tool extracts it, with its wire capacitance, and simulates that
netlist) and on the other leaves' schematics (kedge_bias, kedge_sc, kedge_noc, kedge_lvl, with
their estimated wire loads, design review B4), in the benches' fixture of source impedances (B5).
The sign-off tool judges the rows of both runs.

## Crossings

The five locked corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) hold the slow and fast MOS at
their own passives and supplies. The specification's ranges also allow the crossings below, each
a locked corner with its passives or its supply moved. The configuration
crossings/kedgesense.toml includes the project's signoff/kedgesense.toml, with its locked corners
and the project corner ff_hot_wcs, and adds the other six crossings as corners. It is kept out of
signoff/ because CI signs off every configuration there.

| crossing | MOS | avdd | temp | passives (res, cap, hbt) | vrail | why |
|---|---|---|---|---|---|---|
| x_ss_bcs_hot | ss | 1.08 V | 110 C | bcs | 1.32 V | ss_hot's devices with the smallest Cs, Cf, Cr and Miller caps |
| x_ss_bcs_cold | ss | 1.08 V | -10 C | bcs | 1.08 V | ss_cold's devices with the smallest caps |
| x_ff_wcs_cold | ff | 1.32 V | -10 C | wcs | 1.08 V | the fastest loop on the largest caps |
| ff_hot_wcs | ff | 1.08 V | 110 C | wcs | 1.32 V | ff_hot's headroom with the largest caps (a project corner, see below) |
| x_ss_hv_cold | ss | 1.32 V | -10 C | wcs | 1.08 V | slow MOS at high supply, inputs 0.24 V under avdd |
| x_ss_hv_hot | ss | 1.32 V | 110 C | wcs | 1.08 V | slow MOS at high supply and hot, inputs 0.24 V under avdd |
| x_ff_lv_cold | ff | 1.08 V | -10 C | bcs | 1.32 V | fast MOS at low supply, inputs 0.24 V above avdd |

A crossing keeps the vrail of the locked corner it starts from. Where the supply is moved, vrail
takes the other end of its range (1.08 to 1.32 V), so that the input switches see the widest gap
between their two domains.

At each crossing each block's shortest bench is run:

| bench | blocks | rows judged |
|---|---|---|
| noc | kedge_noc, kedge_lvl and kedge_sc's switches | none (the blocks' own targets are printed) |
| adc | the bench's ADC switch | adc_acquire |
| loop | kedge_ota with kedge_bias in the amplify-phase network | pm_amplify, pm_reset |
| gain | the whole front end | gain |
| settle | the whole front end | settle_rise, settle_fall, settle_rise_zero, settle_fall_zero, park |
| supply | the whole front end | supply_step |

The OTA's own characterisation bench (ota) is not run: it reads no row, and it does not run on
the extracted OTA because it probes devices and wire loads by their schematic names. The
function, offset, noise and idd benches are not run at the crossings either. The sign-off run
judges their rows at the corners the specification names for them.

## Running the crossings

    make crossings
    make crossings CROSSINGS="x_ss_bcs_hot" CROSSING_BENCHES="adc"

Every run is one call of the sign-off tool's single-bench command, in its own folder:

    signoff sim crossings/kedgesense.toml BENCH --corner X --out build/crossings/X/BENCH -j 1

CROSSING_JOBS sets how many runs go at once (2 by default, each one ngspice thread). The record,
build/crossings.txt, begins with the commit (`git describe --always --dirty`) and then holds each
run's command line followed by the tool's output as printed, one run after another in the
order they finish. A run whose tool exits non-zero (a missed row, a failed simulation, an
unknown corner) fails the target once the other runs have finished. No project script reads or
judges the record's row lines.

## Results

Run: `make crossings CROSSING_JOBS=3` at commit 700c029 (the redesigned OTA, extracted from its
layout of commit d824379; the record's first line reads `crossings at commit 700c029`). All 42
runs exited 0, and every row of every crossing was met. The row lines below are those of
build/crossings.txt as the tool printed them, grouped by crossing. The tool words every row of a
single-bench run "on the schematic", including those where kedge_ota is simulated from its
extraction; each run's folder holds that extraction (cells/kedge_ota, netlists/kedge_ota.spice).

```
row adc_acquire, met: 0.154346 ns (at most 1) at x_ss_bcs_hot
row pm_amplify, met on the schematic: 61.9715 deg (at least 55) at x_ss_bcs_hot
row pm_reset, met on the schematic: 67.2477 deg (at least 45) at x_ss_bcs_hot
row gain, met on the schematic: 3.99683 V/V (at least 3.98, at most 4.02) at x_ss_bcs_hot
row settle_rise, met on the schematic: 30.5009 ns (at most 35) at x_ss_bcs_hot
row settle_fall, met on the schematic: 26.9463 ns (at most 35) at x_ss_bcs_hot
row settle_rise_zero, met on the schematic: 30.313 ns (at most 35) at x_ss_bcs_hot
row settle_fall_zero, met on the schematic: 26.4088 ns (at most 35) at x_ss_bcs_hot
row park, met on the schematic: 5.3585 mV (at least -20, at most 20) at x_ss_bcs_hot
row supply_step, met on the schematic: 0.5552 mV (at most 2) at x_ss_bcs_hot
row adc_acquire, met: 0.541109 ns (at most 1) at x_ss_bcs_cold
row pm_amplify, met on the schematic: 60.6488 deg (at least 55) at x_ss_bcs_cold
row pm_reset, met on the schematic: 65.3267 deg (at least 45) at x_ss_bcs_cold
row gain, met on the schematic: 3.99757 V/V (at least 3.98, at most 4.02) at x_ss_bcs_cold
row settle_rise, met on the schematic: 20.3108 ns (at most 35) at x_ss_bcs_cold
row settle_fall, met on the schematic: 17.2224 ns (at most 35) at x_ss_bcs_cold
row settle_rise_zero, met on the schematic: 20.1532 ns (at most 35) at x_ss_bcs_cold
row settle_fall_zero, met on the schematic: 16.8928 ns (at most 35) at x_ss_bcs_cold
row park, met on the schematic: 4.0262 mV (at least -20, at most 20) at x_ss_bcs_cold
row supply_step, met on the schematic: 0.7371 mV (at most 2) at x_ss_bcs_cold
row adc_acquire, met: 0.0408274 ns (at most 1) at x_ff_wcs_cold
row pm_amplify, met on the schematic: 66.7188 deg (at least 55) at x_ff_wcs_cold
row pm_reset, met on the schematic: 68.5436 deg (at least 45) at x_ff_wcs_cold
row gain, met on the schematic: 3.99699 V/V (at least 3.98, at most 4.02) at x_ff_wcs_cold
row settle_rise, met on the schematic: 21.3486 ns (at most 35) at x_ff_wcs_cold
row settle_fall, met on the schematic: 20.3471 ns (at most 35) at x_ff_wcs_cold
row settle_rise_zero, met on the schematic: 21.3486 ns (at most 35) at x_ff_wcs_cold
row settle_fall_zero, met on the schematic: 20.2048 ns (at most 35) at x_ff_wcs_cold
row park, met on the schematic: -6.7103 mV (at least -20, at most 20) at x_ff_wcs_cold
row supply_step, met on the schematic: 0.4724 mV (at most 2) at x_ff_wcs_cold
row adc_acquire, met: 0.0587776 ns (at most 1) at ff_hot_wcs
row pm_amplify, met on the schematic: 64.0682 deg (at least 55) at ff_hot_wcs
row pm_reset, met on the schematic: 67.0428 deg (at least 45) at ff_hot_wcs
row gain, met on the schematic: 3.99394 V/V (at least 3.98, at most 4.02) at ff_hot_wcs
row settle_rise, met on the schematic: 30.2083 ns (at most 35) at ff_hot_wcs
row settle_fall, met on the schematic: 23.7945 ns (at most 35) at ff_hot_wcs
row settle_rise_zero, met on the schematic: 24.6912 ns (at most 35) at ff_hot_wcs
row settle_fall_zero, met on the schematic: 23.6471 ns (at most 35) at ff_hot_wcs
row park, met on the schematic: 6.5297 mV (at least -20, at most 20) at ff_hot_wcs
row supply_step, met on the schematic: 0.7117 mV (at most 2) at ff_hot_wcs
row adc_acquire, met: 0.103546 ns (at most 1) at x_ss_hv_cold
row pm_amplify, met on the schematic: 67.6642 deg (at least 55) at x_ss_hv_cold
row pm_reset, met on the schematic: 69.2688 deg (at least 45) at x_ss_hv_cold
row gain, met on the schematic: 3.99758 V/V (at least 3.98, at most 4.02) at x_ss_hv_cold
row settle_rise, met on the schematic: 23.5909 ns (at most 35) at x_ss_hv_cold
row settle_fall, met on the schematic: 23.5246 ns (at most 35) at x_ss_hv_cold
row settle_rise_zero, met on the schematic: 23.5909 ns (at most 35) at x_ss_hv_cold
row settle_fall_zero, met on the schematic: 23.3462 ns (at most 35) at x_ss_hv_cold
row park, met on the schematic: -7.7264 mV (at least -20, at most 20) at x_ss_hv_cold
row supply_step, met on the schematic: 0.4482 mV (at most 2) at x_ss_hv_cold
row adc_acquire, met: 0.0719313 ns (at most 1) at x_ss_hv_hot
row pm_amplify, met on the schematic: 67.4853 deg (at least 55) at x_ss_hv_hot
row pm_reset, met on the schematic: 68.387 deg (at least 45) at x_ss_hv_hot
row gain, met on the schematic: 3.99593 V/V (at least 3.98, at most 4.02) at x_ss_hv_hot
row settle_rise, met on the schematic: 30.9263 ns (at most 35) at x_ss_hv_hot
row settle_fall, met on the schematic: 30.4609 ns (at most 35) at x_ss_hv_hot
row settle_rise_zero, met on the schematic: 30.8324 ns (at most 35) at x_ss_hv_hot
row settle_fall_zero, met on the schematic: 30.2406 ns (at most 35) at x_ss_hv_hot
row park, met on the schematic: -6.978 mV (at least -20, at most 20) at x_ss_hv_hot
row supply_step, met on the schematic: 0.4058 mV (at most 2) at x_ss_hv_hot
row adc_acquire, met: 0.0758937 ns (at most 1) at x_ff_lv_cold
row pm_amplify, met on the schematic: 61.2973 deg (at least 55) at x_ff_lv_cold
row pm_reset, met on the schematic: 67.6445 deg (at least 45) at x_ff_lv_cold
row gain, met on the schematic: 3.99656 V/V (at least 3.98, at most 4.02) at x_ff_lv_cold
row settle_rise, met on the schematic: 19.8898 ns (at most 35) at x_ff_lv_cold
row settle_fall, met on the schematic: 16.0249 ns (at most 35) at x_ff_lv_cold
row settle_rise_zero, met on the schematic: 19.8722 ns (at most 35) at x_ff_lv_cold
row settle_fall_zero, met on the schematic: 15.2683 ns (at most 35) at x_ff_lv_cold
row park, met on the schematic: 6.1997 mV (at least -20, at most 20) at x_ff_lv_cold
row supply_step, met on the schematic: 0.7604 mV (at most 2) at x_ff_lv_cold
```

The noc bench judges no row. Its printed targets at the crossings: the S4 lag (R x C) 0.085 to
0.192 ns, the Sfo lag 0.019 to 0.290 ns (x_ss_bcs_cold), the clk-to-phase-2 delay 1.01 to
2.20 ns (x_ss_bcs_hot), the least non-overlap gap 0.347 ns (x_ff_wcs_cold), and no reset error.

The slowest step is the rise at x_ss_hv_hot (30.93 ns), then x_ss_bcs_hot (30.50 ns) and
ff_hot_wcs (30.21 ns), all under the 35 ns row. The supply step is at most 0.76 mV (x_ff_lv_cold).

### ff_hot_wcs

ff_hot with the worst-case passives (then named x_ff_wcs_hot) missed settle_fall in a crossings
run on the OTA of commit 3ef1e94, an earlier OTA: the settle bench read 37.6 ns against 35 ns.
At fast MOS, 110 C and 1.08 V the input pair has little drain-source voltage. At OUT 0.6 V the X
device XM1 had Vds 0.226 V against a Vdsat of 0.187 V (0.347 V against 0.181 V at ss_hot), and
the falling step's kick of X (+34 mV) drove it out of saturation in the first nanoseconds of the
amplify phase. The worst-case MIM caps, 22% above the best-case ones, then lowered the loop's
crossover and lengthened the fall past the row. The OTA's schematic missed as well (36.2 ns, the
settle bench at x_ff_wcs_hot by `signoff sim` with --schematic on the same commit), so the cause
was the circuit, not its layout. The node voltages came from the settle deck as the tool wrote
it, run again in ngspice with the OTA's nodes saved, and the operating points from an op run of
the loop bench's network with the OTA's schematic.

The crossing has since been a project corner of signoff/kedgesense.toml, so every sign-off run
judges every row there. The OTA was then mended for ff_hot's settling (docs/failures.md, item
34), and on that OTA the settle bench gave 29.4 ns rise and 33.5 ns fall at ff_hot_wcs (`signoff
sim signoff/kedgesense.toml settle --corner ff_hot_wcs`, extracted OTA of commit d8f55dc). The
redesigned OTA (fold sources at 0.75 to 0.9 of the tail, docs/failures.md item 49) gives 30.21 ns
rise and 23.79 ns fall there (the crossings run above).

## Gain over mismatch

Command: `signoff sim signoff/kedgesense.toml gain --corner tt --samples 30 --out build/mismatch -j 2`
(the Makefile's `make mismatch`): the gain bench over 30 fixed-seed mismatch samples at tt (seeds
1 to 30; the kit's mismatch libraries for MOS, resistors and cap_cmim, whose area term draws each
capacitor on its own: 1%/sqrt(area in um2), 0.078% for a 250 fF unit): the Cs:Cf unit ratio, the
switches and the extracted OTA.

Run: `make mismatch` at commit 700c029 (the redesigned OTA, extracted from its layout of commit
d824379). The tool exited 0, and its own lines read:

```
gain tt mismatch: t_s=6.0051e-07..1.8005e-06(sigma 4.01e-07), v_s=0.36105..0.85867(sigma 0.16), gain=3.9899..4.0068(sigma 0.00405), out0_v=0.60067..0.61922(sigma 0.00423), resid_mv=0.01875..0.082329(sigma 0.0166)
row gain, met on the schematic: 3.99677 V/V (at least 3.98, at most 4.02) at tt
```

The row line judges the nominal run at tt. The per-sample gains, read from each sample's run log
(`gain = ...`, four decimals), all 30 parsed:

| figure | value |
|---|---|
| mean | 3.99699 (-0.075% from 4) |
| sigma | 0.00405 (0.101% of 4) |
| min | 3.9899 (seed 12) |
| max | 4.0068 (seed 25) |
| inside 4 +-0.3% (3.988 to 4.012) | 30 of 30 |
| inside the locked row (3.98 to 4.02) | 30 of 30 |
| mean - 3 sigma, mean + 3 sigma | 3.98484, 4.00914 |

The sigma is about that of the Cs:Cf unit ratio alone (four units against one, 0.078% each:
0.087%), so the OTA's and the switches' mismatch add little to the gain's spread. Beside it, the
fit's intercept out0_v (the output at zero drop, offset included) spreads 0.6007 to 0.6192 V
(sigma 4.2 mV), and the worst residual stays at or under 0.082 mV.
