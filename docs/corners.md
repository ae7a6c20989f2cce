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

The crossings have not been run yet on the redesigned OTA, so no record stands here. The row
lines of that run will be given as the tool printed them in build/crossings.txt, with the
command, the corners and the commit of the run.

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
sim signoff/kedgesense.toml settle --corner ff_hot_wcs`, extracted OTA of commit d8f55dc).

## Gain over mismatch

Command: `signoff sim signoff/kedgesense.toml gain --corner tt --samples 30 --out build/mismatch -j 2`
(the Makefile's `make mismatch`): the gain bench over 30 fixed-seed mismatch samples at tt (seeds
1 to 30; the kit's mismatch libraries for MOS, resistors and cap_cmim, whose area term draws each
capacitor on its own: 1%/sqrt(area in um2), 0.078% for a 250 fF unit): the Cs:Cf unit ratio, the
switches and the extracted OTA.

The figures below are of a past run on an earlier OTA, commit 3ef1e94 (branch h-net), and the run
has not been made again on the redesigned OTA. The tool exited 0 there (the locked gain row,
judged at tt without samples, met: 3.99718). The per-sample gains, read from each sample's run log
(`gain = ...`), all 30 parsed:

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
