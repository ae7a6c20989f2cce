# kedgesense: crossings of the specification's ranges, and the gain's mismatch

Two runs made once, outside CI, on the schematic with the estimated wire loads (design review B4)
and the benches' fixture of source impedances (B5). Figures are as the benches print them; each
table names the command and the commit that made it.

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
adc (the bench's ADC switch), ota (kedge_ota with kedge_bias), gain and settle (the whole front
end), and prints each figure beside the locked row that reads it.

Command: `python3 scripts/crossings.py -j 2` (the Makefile's `make crossings`).

RESULTS

## Gain over mismatch

Command: `signoff sim signoff/kedgesense.toml gain --corner tt --samples 30 --out build/mismatch -j 2`
(the Makefile's `make mismatch`): the gain bench over 30 fixed-seed mismatch samples at tt: the
Cs:Cf unit ratio, the switches and the OTA.

MISMATCH
