# kedgesense datasheet

kedgesense is a switched-capacitor current-sense front end for a processor's power-gate header,
on IHP SG13G2 (sg13_lv MOS and cap_cmim only). Every 100 ns it samples the drop across the
header (up to +-60 mV, with its common mode on the processor rail, 1.08 to 1.32 V), amplifies it
by 4 about a 0.6 V baseline with a three-stage nested-Miller OTA, and hands the power manager's
ADC a sample settled to 0.1% within 35 ns of the start of the amplify phase. It runs from its own
analog supply of 1.08 to 1.32 V over -10 to 110 C junction temperature, draws 1.19 mA from it at
typical, and takes a 10 uA bias current. The front end is hand-written SPICE (analog/, one block
a file; docs/blocks.md); its OTA is drawn (layout/kedge_ota.py) and every whole-circuit figure
below is simulated on the OTA extracted from that layout unless the table says otherwise.

## Pins

The pins of kedge_top (analog/kedge_top.sp), in its port order.

| pin | kind | what it is |
|---|---|---|
| avdd | supply | the analog supply, 1.08 to 1.32 V; 1.19 mA average at tt (idd row) |
| avss | ground | 0 V |
| vrail | sense input and supply | the header's supply-side tap (the processor rail, 1.08 to 1.32 V); S1 samples it onto Cs, and it supplies the two level shifters that drive the PMOS gates of S1 and S2 (1.16 uA drawn at tt, idd bench) |
| vgated | sense input | the header's gated-side tap; the drop is vrail - vgated, -60 to +60 mV |
| vcm | reference input | 0.7 V: the OTA's input common mode and the bottom-plate level of Cs |
| vbase | reference input | 0.6 V: the output baseline (OUT at zero drop, less the offset) |
| ibias | bias input | 10 uA flowing from avdd into the pin (a diode-connected NMOS stack in kedge_bias) |
| clk | logic input (avdd domain) | 10 MHz; low = phase 1 (sample, park), high = phase 2 (amplify) |
| run | logic input (avdd domain) | low holds the network in reset; it may rise only while clk is low (kedge_ctrl's run, below) |
| vout | analog output | OUT = VBASE + 4 (vrail - vgated + the input-referred offset), settled for the ADC by the end of phase 2 |
| smp, smpb | logic outputs | p2e and its complement: the gates of the ADC's sampling switch; the sample instant is the last instant at which smp and smpb both sit at their rails (their departures added, within 1% of avdd); smpb can start to rise before smp falls |
| p2, p2b | logic outputs | the amplify phase and its complement, exported for the ADC |

The currents are the idd bench's (`signoff run signoff/kedgesense.toml` at commit 2ffd7d5, tt,
averaged over four whole cycles of full-scale drops).

The control logic, rtl/kedge_ctrl.sv (synthesisable SystemVerilog: 10 flops, 22 of the kit's
standard cells after synthesis and 48 after the clock tree and repair, fill cells aside; the flow
bench of `signoff run signoff/kedgesense.toml` at commit 585b6d2), sits between the power manager and
kedge_top and drives its run pin; the function rows run the front end through it (ngspice's
d_cosim with Icarus). Its pins, as its header states them:

| pin | kind | what it is |
|---|---|---|
| clk | input | the front end's own clock (the same pin as kedge_top's clk) |
| rst_n | input | active-low reset: asserted at once, released by two falling edges of clk; while it is low run, valid, stb and busy are 0 |
| en | input | enable from the power manager, asynchronous to clk: two flops on clk's falling edge |
| run | output, to kedge_top's run | launched from clk's falling edge, so it changes only while clk is low and cannot glitch; it rises at the second falling edge after en rises and falls at the second after en falls (rst_n low clears it at once) |
| valid | output | the sample of this cycle is settled: high from the rising edge inside cycle j to the rising edge inside cycle j+1 (the ADC's sampling edge inside that window) for every cycle j from the third of a run on (run rose in cycle k: j >= k + 2, after two whole cycles of run), provided run was held low at least 480 ns after avdd, vrail, vcm, vbase and the bias current reach their levels (Conditions of use); ANDed with en, so it falls at once when en falls |
| stb | output | sample strobe: high through phase 2 of each cycle whose sample is settled; its fall comes with the ADC's sampling edge |
| busy | output | run, or run one cycle before: when busy is low, the front end is in its reset state and may be powered down |

Its timing against the 100 ns clock is judged by the flow rows (slow and fast Liberty corners, 5%
derate): input budgets en and rst_n up to 20 ns after the rising edge, run out 10 ns before the
rising edge, valid, stb and busy out 20 ns before the falling edge, 10 fF on each output
(flow/constraint.sdc).

## Conditions of use

The figures hold for the sources and load of the benches' one fixture (benches/common.inc, kb_fe
and kb_adc):

| pin | source or load | impedance, edges |
|---|---|---|
| avdd | 1.08 to 1.32 V (corners 1.08, 1.2, 1.32 V) | ideal; a 50 mV step with 1 ns edges moves the sample as the supply_step row says |
| vrail, vgated | the header's taps, vgated = vrail - drop, vrail 1.08 to 1.32 V, drop -60 to +60 mV | 1 ohm each |
| vcm, vbase | a reference buffer's outputs, 0.7 V and 0.6 V (their noise is counted in the noise row) | 100 ohm each; the IP needs no decoupling on them |
| ibias | 10 uA bench current from avdd | 10 Mohm beside it |
| clk, run | the clock driver, 10 MHz, 200 ps edges | 50 ohm each |
| vout | the ADC's sampling switch (a transmission gate of 96 um halves on smp/smpb) and its 1 pF cap_cmim | the switch's Ron x 1 pF at most 1 ns over OUT 0.36 to 0.84 V at every corner (adc_acquire); the charge that the switch leaves on its 1 pF as it opens is the ADC's error and is not in the figures (Timing) |

Junction temperature -10 to 110 C. The corners: tt (1.2 V, 27 C, vrail 1.2 V), ss_hot (1.08 V,
110 C, vrail 1.32 V), ss_cold (1.08 V, -10 C, vrail 1.08 V), ff_cold (1.32 V, -10 C, vrail
1.08 V), ff_hot (1.08 V, 110 C, vrail 1.32 V), and the project corner ff_hot_wcs (ff_hot with the
worst-case passives). vrail rises before avdd at power-up (the level shifters hold S1 and S2 off
while avdd is absent); run is low through the supply ramp and stays low for at least 480 ns after
avdd, vrail, vcm, vbase and the bias current reach their levels (the function bench's timing: they
reach their levels at 20 ns, and run rises about 1.2 ns after clk's falling edge at 500 ns). The
other transient benches of the front end raise run 200 ns after the ramp and measure from the
fourth amplify phase after it on (benches/common.inc); no project run judges the third amplify
phase after a reset shorter than 480 ns, and after one the circuit may not have settled from
power-up by then.

## Timing

Each clk cycle is one sample. clk low is phase 1: P takes vrail, Cs charges to vrail - VCM, Cf is
reset to VCM - VBASE and the OTA parks OUT near VBASE through Cr. clk high is phase 2: P moves to
vgated, Cf joins OUT, and OUT settles to VBASE + 4 drop. kedge_noc makes the phases (docs/blocks.md).

| event | tt | over the five locked corners | source |
|---|---|---|---|
| clk rising (50%) to p2 rising (50%) | 1.43 ns | 1.01 (ff_cold) to 2.20 ns (ss_hot) | noc bench, clk_p2_ns |
| smallest non-overlap of the p1 and p2 families | 0.49 ns | 0.35 ns at the least (ff_cold) | noc bench, gap_min_ns |
| p1e (S3, the bottom plate) opens before p1 | 0.41 ns | 0.30 (ff_cold) to 0.61 ns (ss_hot) | noc bench, lead_p1e_ns |
| S4 opens before p2e (smp) falls | 0.18 ns | 0.13 (ff_cold) to 0.27 ns (ss_hot) | noc bench, lead_s4_ns |
| 0.1% settling, from clk rising (50%) | 21.1 / 21.2 ns (rise / fall) | the settle rows below | settle bench |
| clk falling (50%) to the sample instant, the last instant at which smp and smpb both sit at their rails (their departures added, within 1% of avdd) | 0.43 ns | 0.30 (ff_cold) to 0.66 ns (ss_cold) | gain bench, t_s of its first sample less 600.1 ns |

The noc bench's figures: `signoff sim signoff/kedgesense.toml noc --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`
at commit 1cf4796 (kedge_noc and the two kedge_lvl on their schematics with their estimated wire
loads, the switches of kedge_sc as their load). The sample instants: the gain bench of
`signoff run signoff/kedgesense.toml` at commit f9571f4 (the circuit of 1cf4796). The settling
figures: the settle bench at tt of the sign-off run at commit 2ffd7d5 (curve below).

The vrail sample is frozen when p1e falls, just after clk rises; the vgated sample and the output
are taken at the end of the same cycle's phase 2, at the sample instant: the last instant at which
smp and smpb both sit at their rails (their departures added, within 1% of avdd). smpb can start
to rise before smp falls, and from then on vout moves with the ADC switch's own gate charge, so no
later point on smp's edge is the sample instant. Samples are valid from the third amplify phase
after run rises (the cycle in which run rises counts as the first), when run was held low at least
480 ns after avdd, vrail, vcm, vbase and the bias current reach their levels (Conditions of use):
the function rows judge every sample from there on, and none before it. The ADC samples vout
through its own switch on smp/smpb; the figures hold for the fixture's switch and 1 pF. The
sample figures (gain, offset, supply_step, function and memory) are read on vout at the sample
instant, the settling rows on vout's waveform, and the noise row by .noise on the ADC's capacitor
behind its closed switch. The charge that the ADC's own switch leaves on its capacitor as it opens
is the ADC's error and is in none of them.

## Figures

Every row of the locked specification (signoff/kedgesense.limits.toml) and the project's own rows
(signoff/kedgesense.toml), with its figure at tt and its worst over the corners the row names.
"OTA extracted": kedge_ota from its layout with its wiring, the other leaves on their schematics
with estimated wire loads; "OTA schematic": every leaf on its schematic; "model": the model
bench (the real-number model against the transistors' run in the same bench, the OTA extracted);
"bench, no OTA": a bench without the OTA (the fixture's ADC switch alone, the logic's Icarus
benches, the flow of the control logic). The table is generated; the runs it names are listed
under it.

<!-- generated by docs/mkdatasheet.py from here to its end marker; generated by `python3 docs/mkdatasheet.py --write docs/datasheet.md build/signoff/kedgesense/spec/values.csv 2ffd7d5 build/schematic/spec/values.csv 2ffd7d5`: do not edit by hand -->
| row | what | limit | tt | worst (corner) | netlist | run | state |
|---|---|---|---|---|---|---|---|
| settle_rise | 0.1% settling of a +240 mV output step (drop 0 to +60 mV), from the start of the amplify phase; whole circuit on transistors | <= 35 ns | 21.07 | 31.13 (ff_hot) | OTA extracted | R1 | met |
| settle_rise | 0.1% settling of a +240 mV output step (drop 0 to +60 mV), from the start of the amplify phase; whole circuit on transistors | <= 35 ns | 20.75 | 30.64 (ff_hot) | OTA schematic | R2 | met |
| settle_fall | 0.1% settling of a -240 mV output step (drop 0 to -60 mV), from the start of the amplify phase; whole circuit on transistors | <= 35 ns | 21.17 | 28.66 (ss_hot) | OTA extracted | R1 | met |
| settle_fall | 0.1% settling of a -240 mV output step (drop 0 to -60 mV), from the start of the amplify phase; whole circuit on transistors | <= 35 ns | 21.57 | 29.1 (ss_hot) | OTA schematic | R2 | met |
| gain | gain fitted over drops of -60 to +60 mV, end-of-phase samples; 4 within 0.5% | 3.98 to 4.02 V/V | 3.997 | 3.994 (ff_hot) | OTA extracted | R1 | met |
| gain | gain fitted over drops of -60 to +60 mV, end-of-phase samples; 4 within 0.5% | 3.98 to 4.02 V/V | 3.997 | 3.993 (ff_hot) | OTA schematic | R2 | met |
| pm_amplify | phase margin of the OTA loop in the amplify-phase feedback network, real switches, caps and load | >= 55 deg | 64.97 | 60.81 (ff_hot) | OTA extracted | R1 | met |
| pm_amplify | phase margin of the OTA loop in the amplify-phase feedback network, real switches, caps and load | >= 55 deg | 65.16 | 60.78 (ff_hot) | OTA schematic | R2 | met |
| supply_step | worst move of the end-of-phase output for a 50 mV step (1 ns edges, up and down) on the analog supply, 10 ns into the amplify phase; sensed nodes and references steady | <= 2 mV | 0.5684 | 0.7721 (ff_hot) | OTA extracted | R1 | met |
| supply_step | worst move of the end-of-phase output for a 50 mV step (1 ns edges, up and down) on the analog supply, 10 ns into the amplify phase; sensed nodes and references steady | <= 2 mV | 0.488 | 0.7708 (ff_hot) | OTA schematic | R2 | met |
| offset | input-referred offset before trim, mean and 3 sigma over fixed-seed mismatch samples, typical | -8 to 8 mV | -0.7111 to 5.639 (mean -+ 3 sigma) | 5.639 (tt, 3sigma of 30 samples) | OTA extracted | R1 | met |
| offset | input-referred offset before trim, mean and 3 sigma over fixed-seed mismatch samples, typical | -8 to 8 mV | -1.148 to 5.083 (mean -+ 3 sigma) | 5.083 (tt, 3sigma of 30 samples) | OTA schematic | R2 | met |
| noise | input-referred noise of one sample: an estimate from .noise of the amplify-phase network plus kT/C of sampling | <= 200 uV rms | 173.8 | 173.8 (tt) | OTA extracted | R1 | met |
| noise | input-referred noise of one sample: an estimate from .noise of the amplify-phase network plus kT/C of sampling | <= 200 uV rms | 173.9 | 173.9 (tt) | OTA schematic | R2 | met |
| idd | average analog supply current over whole clock cycles, from a transient | <= 1.5 mA | 1.193 | 1.193 (tt) | OTA extracted | R1 | met |
| idd | average analog supply current over whole clock cycles, from a transient | <= 1.5 mA | 1.193 | 1.193 (tt) | OTA schematic | R2 | met |
| inl | integral nonlinearity over the full input range, from the real-number model | <= 0.05 % FS | 0.006887 | 0.01242 (ff_hot) | model | R1 | met (stretch) |
| function_tt | from a supply ramp, a sequence of drops including alternating full scale; worst sample error from the third cycle on, mean offset removed | <= 1.0 % of 240 mV | 0.07811 | 0.07811 (tt) | OTA extracted | R1 | met |
| function_tt | from a supply ramp, a sequence of drops including alternating full scale; worst sample error from the third cycle on, mean offset removed | <= 1.0 % of 240 mV | 0.0817 | 0.0817 (tt) | OTA schematic | R2 | met |
| function | the same run at every corner | <= 1.0 % of 240 mV | 0.07811 | 0.1388 (ff_hot) | OTA extracted | R1 | met |
| function | the same run at every corner | <= 1.0 % of 240 mV | 0.0817 | 0.1455 (ff_hot) | OTA schematic | R2 | met |
| model_settle | the model's 0.1% settling time against the transistors' at the same corner, worse polarity | <= 15 % | 2.812 | 11.14 (ff_cold) | model | R1 | met |
| logic_bench | failed checks of the self-checking bench around the model | <= 0 count | 0 | 0 (tt) | bench, no OTA | R1 | met |
| logic_reset | outputs unknown after reset | <= 0 count | 0 | 0 (tt) | bench, no OTA | R1 | met |
| flow_slack_slow | worst setup and hold slack at the slow corner, 5% derate | >= 0 ns | 0.5092 | 0.5092 (tt) | bench, no OTA | R1 | met |
| flow_slack_fast | worst setup and hold slack at the fast corner, 5% derate | >= 0 ns | 0.1044 | 0.1044 (tt) | bench, no OTA | R1 | met |
| flow_violations | routing and DRC violations of the routed control logic | <= 0 count | 0 | 0 (tt) | bench, no OTA | R1 | met |
| settle_rise_zero (project) | 0.1% settling of the +240 mV step after a zero drop (the row's own transition), from the clk edge | <= 35 ns | 21.07 | 31.13 (ff_hot) | OTA extracted | R1 | met |
| settle_rise_zero (project) | 0.1% settling of the +240 mV step after a zero drop (the row's own transition), from the clk edge | <= 35 ns | 20.69 | 30.64 (ff_hot) | OTA schematic | R2 | met |
| settle_fall_zero (project) | 0.1% settling of the -240 mV step after a zero drop (the row's own transition), from the clk edge | <= 35 ns | 20.74 | 28.64 (ss_hot) | OTA extracted | R1 | met |
| settle_fall_zero (project) | 0.1% settling of the -240 mV step after a zero drop (the row's own transition), from the clk edge | <= 35 ns | 21.23 | 28.99 (ss_hot) | OTA schematic | R2 | met |
| pm_reset (project) | phase margin of the parking loop (clk low, OUT at 0.6 V through Cr) | >= 45 deg | 68.18 | 64.59 (ss_cold) | OTA extracted | R1 | met |
| pm_reset (project) | phase margin of the parking loop (clk low, OUT at 0.6 V through Cr) | >= 45 deg | 67.49 | 63.67 (ss_cold) | OTA schematic | R2 | met |
| adc_acquire (project) | time constant of the bench's ADC switch on its 1 pF, worst over OUT 0.36 to 0.84 V (B1) | <= 1 ns | 0.07791 | 0.6448 (ss_cold) | bench, no OTA | R1 | met |
| memory (project) | slope of each sample's residual against the previous cycle's drop (B2) | -2 to 2 uV/mV | -0.6531 | -0.7768 (ff_cold) | OTA extracted | R1 | met |
| memory (project) | slope of each sample's residual against the previous cycle's drop (B2) | -2 to 2 uV/mV | -0.6361 | -0.8048 (ff_cold) | OTA schematic | R2 | met |
| park (project) | OUT - VBASE just before each measured amplify phase, the worst (B3) | -20 to 20 mV | -1.632 | -8.153 (ff_cold) | OTA extracted | R1 | met |
| park (project) | OUT - VBASE just before each measured amplify phase, the worst (B3) | -20 to 20 mV | -1.55 | -8.086 (ff_cold) | OTA schematic | R2 | met |

R1: `signoff run signoff/kedgesense.toml` at commit 2ffd7d5; corners ff_cold, ff_hot, ff_hot_wcs, ss_cold, ss_hot, tt.
R2: `signoff sim signoff/kedgesense.toml adc func gain idd loop noise offset settle supply --schematic` at commit 2ffd7d5; corners ff_cold, ff_hot, ff_hot_wcs, ss_cold, ss_hot, tt.
<!-- generated part ends -->

R1 and R2 simulate the same circuit at the same commit, R1 with the OTA extracted from its layout
and R2 with every leaf on its schematic. The model, logic and flow rows exist in R1 only. The
sign-off run R1 ends SIGNOFF PASS, and each of its four planted faults turns its row from pass to
fail.

## Known limits

- **vrail and vgated are not sampled at one instant.** vrail is frozen on Cs as phase 1 ends and
  vgated about 50 ns later, at the end of phase 2. A change of the rail in those 50 ns appears in
  the sample as a drop of the same size (times 4 at OUT).
- **Offset.** The input-referred offset is up to 5.6 mV (|mean| + 3 sigma, 30 fixed-seed samples
  at tt, offset row of `signoff run signoff/kedgesense.toml` at commit 2ffd7d5) before any trim;
  the power manager removes it. OUT at zero drop sits at VBASE
  plus four times that offset.
- **Noise is an estimate.** The noise row is the .noise of the amplify-phase network at the ADC's
  capacitor (1 kHz to 10 GHz, referred to the input by the low-frequency gain) plus the kT/C of
  the two islands frozen by sampling (Cs and the X island), added as uncorrelated terms; it is
  stated at tt only.
- **The model's settling against the transistors'.** The real-number model (model/) settles
  within 11.1% of the transistors at every corner (model_settle, `signoff run
  signoff/kedgesense.toml` at commit 2ffd7d5), but its shape departs where the
  transistors' two polarities differ most: at ss_hot their fall approaches from above with a tail
  of about 3.7 ns, while the model undershoots by 1.9 mV and meets the row on its return.
  model/README.md says what the model holds and leaves out.
- **The control logic's timing** is judged by its own static timing of the routed block at the
  flow's slow and fast Liberty corners (flow/sta.tcl), not by a block-kind sign-off of the flow.

## Curves

Each plot names its bench, corner and netlist, and carries the commit of its runs in its corner.
They are generated by docs/curves.py from the run folders (the PNGs are not edited by hand):

    python3 docs/curves.py --commit COMMIT --sizing build/sizing.txt RUN [RUN ...]

The curves below are from the sign-off run `signoff run signoff/kedgesense.toml` at commit 2ffd7d5
(the OTA extracted from its layout, the other leaves on their schematics; its folder
build/signoff/kedgesense holds every bench at every corner, the model bench's among them). The
sizing's plot reads build/sizing.txt (`make sizing` at the same commit) and sizing/ota_ss_hot.txt.
The command, with the Makefile's sizing first: `make curves RUN=build/signoff/kedgesense
COMMIT=2ffd7d5`.

### Settling

![settling at tt and ss_hot](curve_settle.png)

OUT after the clk rising edge for each polarity after a zero, the opposite and the same
full-scale drop (the ADC's capacitor holds the previous sample and kicks OUT as its switch
closes), and the distance from the final value on a log scale with the 0.1% band. The settle
bench at tt and at ss_hot, OTA extracted. Dotted: the real-number model's steps of the model
bench at the same corner (its opposite-full-scale cases, drop -60 to +60 mV and back), with its
settling times in the legend; the model_settle row compares them with the transistors' own run of
those two cases in the same bench.

### Gain and linearity

![gain error and straight-line residual](curve_gain.png)

Left: each sample's gain error against the drop, (OUT(drop) - OUT(0)) / (4 drop) - 1; the row's
+-0.5% is on the gain fitted over the seven drops. Right: each sample's residual from the
straight-line fit in % of the output's 480 mV full scale, with the inl stretch row's 0.05% and
the model's INL over drops in 2 mV steps at each corner (model bench). The gain bench at every
corner, OTA extracted.

### Loop gain and phase

![loop gain and phase at the corners](curve_loop.png)

The return ratio of the amplify-phase loop (Tian's two injections at the OTA output, real
switches, caps and the ADC load, clk held high), OUT held at 0.6 V, at the five locked corners;
the legend gives the crossover and phase margin of this curve, and the row's worst over OUT 0.36,
0.6 and 0.84 V with its gain margin. The loop bench, OTA extracted.

### Noise

![noise density and running total](curve_noise.png)

The output noise density on the ADC's capacitor behind its closed switch (the held sample),
divided by the low-frequency gain, and its running total from 1 kHz; the text gives the terms of
the noise row and the split of the OTA term by source (benches/noise_split.py). The noise bench
at tt, OTA extracted.

### Sizing against the OTA

![sizing and model against the OTA](curve_sizing.png)

The sizing (`make sizing`, build/sizing.txt) chooses the pair's width and current, gm2, gm3, Cm1
and Cm2 for the least settling time of the slowest locked corner within the loop's margins, the
noise row's aim of 180 uV at tt, the netlist's supply current and the pair's area. Every device is sized
from its current and gm/ID through the gm/ID tables at the drain voltage that the bias gives it
(the fold nodes one cascode Vsg above the follower's vbf, the NMOS off avss with their body
effect), and the loop's capacitances, stage poles, the fold efficiency and the load's filtered
gate follow from those widths. The settling time is the closed loop's error bound for the settle
row's 240 mV step to 240 uV, the worst of the settle bench's three histories. The ADC's 1 pF sits
behind its switch and starts at the previous sample, zero, the opposite or the same full-scale
step away from OUT. Its charge enters as an initial condition of the loop.

The noise goal is taken where the noise row is judged, at tt and 27 C. Each candidate's devices
are read at tt with their own currents, and each device's channel noise carries the long-channel
factor of its inversion level, n/2 in weak and 2n/3 in strong inversion, with the slope factor and
inversion level from its gm/ID (Enz and Vittoz, "Charge-Based MOS Transistor Modeling: The EKV
Model for Low-Power and RF IC Design", thermal noise of the long-channel transistor). On the
netlist the model gives the stages 117.1 uV of channel noise, where the noise bench gives the
OTA's channel noise 118.7 uV and its stages 134.3 uV in all (`signoff sim signoff/kedgesense.toml
noise --corner tt`, extracted OTA, commit 63392fa). The stages' gate, flicker and junction noise,
62.7 uV, and the bench's other terms, 110.3 uV, are held at the netlist's, which leaves the stages'
channel noise 127.6 uV under the aim.

The plot sets the sizing's gm1, gm2, gm3, Cm1, Cm2 and settling time against the OTA's at ss_hot
(the OTA bench on the schematic, sizing/ota_ss_hot.txt) as ratios, with the 15% band of design
review B7. `make sizing` at commit 1d242e2, on the OTA bench's figures of commit 3a61840 (`make
ota-figures`, ss_hot, schematic):

| figure | sizing | OTA | difference |
|---|---|---|---|
| gm1 (loop) | 1.328 mS | 1.133 mS | +17.2% |
| gm2 | 0.380 mS | 0.371 mS | +2.3% |
| gm3 | 5.39 mS | 6.35 mS | -15.0% |
| Cm1 | 1.24 pF | 1.24 pF | -0.5% |
| Cm2 | 0.27 pF | 0.28 pF | -3.6% |
| settling (0.1% of 240 mV) | 23.5 ns | 25.8 ns | -8.8% |

The sizing does not reproduce the netlist within 15%: its worst departure is 17.2%, in gm1 and
gm3 (docs/failures.md item 54). The netlist keeps its stages' channel noise 8% under the goal, and
the fastest design within the goals moves current from stage 3 to the pair and stage 2. It
settles in 23.5 ns where the netlist takes 26.8 ns in the same model at ss_hot. Beside the sizing the plot gives the real-number model's block figures at ss_hot
(model bench), read from the drawn OTA's extracted netlist; its Cm2 is the loop's Miller
admittance, the capacitor with XM10's Cgd (model/README.md gives the reasons for each figure that
stands more than 15% from the sizing's).

### Layout

![kedge_ota layout](kedge_ota_layout.png)

The drawn OTA (docs/kedge_ota_layout.py from the GDS that layout/kedge_ota.py writes): DRC clean,
LVS match, 22607 um2, wiring 520.9 fF (`signoff run signoff/kedge_ota.toml` at commit 2ffd7d5).
