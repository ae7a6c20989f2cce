// kedge_tb: self-checking bench of kedge_ctrl driving the real-number model of the front end.
//
// kedge_ctrl (rtl/kedge_ctrl.sv) drives model/kedge_model.sv's run; the model's parameters come
// from the file that +params= names (the model reads it). clk is the front end's 10 MHz clock:
// cycle j spans [100j, 100j+100) ns, clk low (phi1) first. The drop vrail - vgated changes 20 ns
// into each cycle's phi1, to a draw from a fixed seed (+seed=N, default 1) over +-60 mV, a third of
// the draws at +-60 mV. en toggles at random times (high for 0.2 to 12 cycles, low for 0.2 to 6;
// the short pulses fall inside one cycle or straddle one falling edge), and rst_n is asserted at
// random times while the front end runs and released at random times.
//
// Checks (each failed check adds one to failures; the first 30 are printed):
//   run_phase   run changes only while clk is low, except when rst_n has just gone low
//   run_width   every high and low interval of run lasts at least one cycle (99.9 ns), except
//               one that reset cuts short (no glitch)
//   run_sync    after each falling edge, run equals en as the previous falling edge saw it (the
//               two-flop synchroniser), once the reset synchroniser has released (two falling
//               edges with rst_n high); low before that
//   valid       at every falling edge of clk (the ADC's sampling edge), valid equals the reference:
//               run rose in cycle k <= j - 2 for this cycle j and has stayed high, rst_n has
//               stayed high, and en is high now. So the first valid sample is that of the third
//               cycle of run, k + 2: after two whole cycles of it
//   valid_en    valid is low just after every fall of en
//   valid_rise  valid rises only at a rising edge of clk or with en
//   value       each valid sample has its sample (smp falls after that falling edge, before the
//               next), and each (vout at smp's fall) is 0.6 V + 4 x drop within 2.4 mV (1% of the
//               240 mV full scale, the function row's bound; the model's gain error and offset
//               are inside it)
//   stb         stb is high just before every falling edge exactly when that cycle's sample is
//               settled (the valid reference without en), and low just before every rising edge;
//               it falls only at a falling edge of clk or with rst_n
//   busy        just before every rising edge, busy equals run or run at the rising edge before,
//               once reset has released; low after a reset within the cycle
//   reset       just after rst_n falls, and at every clk edge while it is low, run, valid, stb
//               and busy are all 0
//   coverage    at least 400 valid samples, 60 runs and 8 resets were seen (a bench that checks
//               little fails)
// Prints "failures = N" at the end, and beside it the counts checked.
`timescale 1ns/1ps
module kedge_tb;
    localparam real TCLK = 100.0;
    localparam real TOL = 2.4e-3;
    localparam int NCYC = 2500;

    logic clk = 1'b0, rst_n, en = 1'b0;   // rst_n unknown at power-up, low from 1 ns
    real  vrail = 1.2, vgated = 1.2, drop = 0.0;
    logic run, valid, stb, busy, smp;
    real  vout;

    kedge_ctrl  dut (.clk, .rst_n, .en, .run, .valid, .stb, .busy);
    kedge_model fe  (.clk, .run, .vrail, .vgated, .vout, .smp);

    integer seed = 1;
    int failures = 0, nvalid = 0, nruns = 0, nresets = 0, nsmp = 0;

    function automatic real rnd01();
        rnd01 = ($random(seed) & 32'h7fffffff) / 2147483648.0;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 30) $display("FAIL %.3f ns: %s", $realtime, what);
    endtask

    // ---- clock and drop ----
    always #(TCLK / 2) clk = ~clk;
    real drop_of [0:NCYC + 10];
    int cyc = 0;            // the cycle in progress (a falling edge starts the next)
    initial begin : drops
        real r;
        for (int j = 0; j <= NCYC + 10; j++) begin
            r = rnd01();
            drop_of[j] = (r < 0.33) ? ((rnd01() < 0.5) ? 0.06 : -0.06) : 0.12 * rnd01() - 0.06;
        end
        for (int j = 0; j <= NCYC + 10; j++) begin
            #(20.0);
            drop = drop_of[j];
            vgated = vrail - drop;
            #(TCLK - 20.0);
        end
    end

    // ---- what the bench observed ----
    realtime t_fall = 0, t_rise = 0;           // last clk edges
    realtime t_rr = -1e9, t_rf = -1e9;         // last run rise and fall
    realtime t_rst_fall = -1e9;                // last rst_n fall
    realtime t_en_rise = -1e9;
    int rel = 0;                               // falling edges with rst_n high since reset
    logic en_seen = 1'b0;                      // en as the last falling edge saw it
    logic run_prev_rise = 1'b0;                // run at the rising edge before
    logic rst_in_cycle = 1'b0;                 // rst_n went low since the last rising edge
    logic settled_j = 1'b0;                    // this cycle's sample is settled (at its end)
    int   smp_falls = 0;                       // smp falls since the last falling edge of clk
    logic sample_valid = 1'b0;                 // the reference of valid at the last falling edge
    int   sample_cyc = 0;

    // run_phase, run_width
    always @(run) begin
        if (!(run === 1'b0 && rst_n === 1'b0) && clk !== 1'b0)
            fail($sformatf("run_phase: run -> %b while clk is %b", run, clk));
        if (run === 1'b1) begin
            if ($realtime - t_rf < TCLK - 0.1 && t_rf > 0 && t_rst_fall < t_rf)
                fail("run_width: run low for less than a cycle");
            t_rr = $realtime;
            nruns++;
        end else if (run === 1'b0) begin
            if ($realtime - t_rr < TCLK - 0.1 && rst_n === 1'b1)
                fail("run_width: run high for less than a cycle");
            t_rf = $realtime;
        end else
            fail("run_phase: run is unknown");
    end

    always @(negedge rst_n) begin
        t_rst_fall = $realtime;
        rst_in_cycle = 1'b1;
        rel = 0;
        en_seen = 1'b0;
        nresets++;
        #0.001;
        if ({run, valid, stb, busy} !== 4'b0000)
            fail($sformatf("reset: outputs %b%b%b%b just after rst_n fell", run, valid, stb, busy));
    end

    always @(posedge en) t_en_rise = $realtime;
    always @(negedge en) begin
        #0.001;
        if (valid !== 1'b0) fail("valid_en: valid still high after en fell");
    end
    always @(posedge valid)
        if ($realtime != t_rise && $realtime != t_en_rise)
            fail("valid_rise: valid rose away from a rising edge of clk and from en");
    always @(negedge stb)
        if ($realtime != t_fall && rst_n !== 1'b0)
            fail("stb: stb fell away from a falling edge of clk");

    // the sample: vout at smp's fall, judged if valid was high at the falling edge before it
    always @(negedge smp) begin : sample
        real v;
        v = vout;
        #0.0005;
        smp_falls++;
        nsmp++;
        if (sample_valid) begin
            nvalid++;
            if (v - (0.6 + 4.0 * drop_of[sample_cyc]) > TOL ||
                (0.6 + 4.0 * drop_of[sample_cyc]) - v > TOL)
                fail($sformatf("value: cycle %0d sample %.5f V, expected %.5f V", sample_cyc,
                               v, 0.6 + 4.0 * drop_of[sample_cyc]));
        end
    end

    always @(posedge clk) begin
        // just before the update of the rising-edge registers
        if (stb !== 1'b0) fail("stb: high before a rising edge");
        if (rst_n === 1'b0) begin
            if ({run, valid, stb, busy} !== 4'b0000) fail("reset: outputs not 0 in reset");
        end else if (rst_in_cycle || rel < 2) begin
            if (busy !== run) fail("busy: not equal to run after reset");
        end else if (busy !== (run | run_prev_rise))
            fail($sformatf("busy: %b with run %b now and %b a cycle before", busy, run,
                           run_prev_rise));
        run_prev_rise = run;
        rst_in_cycle = 1'b0;
        t_rise = $realtime;
    end

    always @(negedge clk) begin : edge_fall
        logic exp_run, exp_valid;
        t_fall = $realtime;
        // the cycle that ends here, j = cyc: settled if run rose in cycle k <= j - 2, that is
        // before the falling edge that started cycle j - 1, and nothing has cut it since
        settled_j = (run === 1'b1) && (t_rr + 2 * TCLK < $realtime - 0.0005) && (t_rf < t_rr) &&
                    (t_rst_fall < t_rr);
        exp_valid = settled_j && (en === 1'b1) && (rst_n === 1'b1);
        if (valid !== exp_valid)
            fail($sformatf("valid: %b at the end of cycle %0d, reference %b", valid, cyc,
                           exp_valid));
        if (stb !== (settled_j && rst_n === 1'b1))
            fail($sformatf("stb: %b at the end of cycle %0d, reference %b", stb, cyc, settled_j));
        if (rst_n === 1'b0 && {run, valid, stb, busy} !== 4'b0000)
            fail("reset: outputs not 0 in reset");
        // the sample of the cycle before must have come (smp fell since that cycle's end)
        if (sample_valid && smp_falls == 0)
            fail($sformatf("value: no sample (smp fall) for valid cycle %0d", sample_cyc));
        smp_falls = 0;
        sample_valid = exp_valid;
        sample_cyc = cyc;
        // run after this edge: en as the previous edge saw it, once the reset synchroniser has
        // seen two falling edges with rst_n high (rel counts those before this edge)
        exp_run = (rel >= 2) ? en_seen : 1'b0;
        en_seen = (rel >= 2) ? en : 1'b0;
        if (rst_n === 1'b1) rel++; else rel = 0;
        #0.001;
        if (run !== exp_run) fail($sformatf("run_sync: run %b after the falling edge, expected %b",
                                            run, exp_run));
        cyc++;
    end

    // ---- stimulus: reset release, en sequences, resets at random times ----
    initial begin : stimulus
        real hi, lo;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        #(332.3);
        rst_n = 1'b1;
        #(200.0 + 100.0 * rnd01());
        while ($realtime < (NCYC - 20) * TCLK) begin
            // high for 0.2 to 12 cycles (one in five shorter than 1.5 cycles)
            hi = (rnd01() < 0.2) ? (0.2 + 1.3 * rnd01()) * TCLK : (1.5 + 10.5 * rnd01()) * TCLK;
            lo = (0.2 + 5.8 * rnd01()) * TCLK;
            en = 1'b1;
            if (rnd01() < 0.12 && hi > 4 * TCLK) begin
                // a reset while running, released after 0.3 to 4 cycles
                #(hi * rnd01());
                rst_n = 1'b0;
                #((0.3 + 3.7 * rnd01()) * TCLK);
                rst_n = 1'b1;
                #(hi * rnd01());
            end else
                #(hi);
            en = 1'b0;
            #(lo);
        end
        #(5 * TCLK);
        if (nvalid < 400) fail($sformatf("coverage: %0d valid samples", nvalid));
        if (nruns < 60) fail($sformatf("coverage: %0d runs", nruns));
        if (nresets < 8) fail($sformatf("coverage: %0d resets", nresets));
        $display("valid_samples = %0d", nvalid);
        $display("runs = %0d", nruns);
        $display("resets = %0d", nresets);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
