kedgesense model, transistors: 0.1% settling of the opposite-full-scale steps, both polarities
*
* Run by benches/model.py, which puts the corner's header and netlist ahead of this text and fills
* @DROP@, @FILL@ and @TSTOP@ from the same cycle list that drives the model (model/kedge_model_tb.sv).
* The whole circuit in benches/common.inc's fixture, as benches/settle.sp: drop -60 mV through
* cycles 0..4; cycle 5 (500 ns) +60 mV, its amplify phase stretched to 150 ns (rise, the settle
* bench's rise_opp case); cycles 7 and 8 at +60 mV; cycle 9 (900 ns) -60 mV, stretched (fall,
* fall_opp). benches/model.py measures both from the waveform written here (wrdata tran.txt:
* time, OUT, clk) by the settle bench's rule: the last exit of OUT from +-240 uV of its value at the
* end of the stretched phase (clk falling at 50%), from the clk rising edge at 50%.

.include $ROOT/analog/kedge_top.sp
.include $ROOT/benches/common.inc

.option method=gear reltol=1e-4

Vavdd avdd 0 PWL(0 0 {kb_tr} 0 {2*kb_tr} {vdd})
Vrail vrail 0 PWL(0 0 {kb_tr} {vrail})
Vdrop drop 0 PWL(@DROP@)
Vfill fill 0 PWL(@FILL@)

Xclk clk run fill kb_clk
Xfe  avdd vrail drop clk run vout smp p2 kb_fe

.control
set num_threads=1
save v(vout) v(clk)
tran 50p @TSTOP@ 0 50p
wrdata tran.txt v(vout) v(clk)
echo "model_settle_done = 1"
.endc

.end
