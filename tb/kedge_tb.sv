// kedge_tb: self-checking bench of kedge_ctrl driving the real-number model of the front end.
//
// kedge_ctrl (rtl/kedge_ctrl.sv) drives model/kedge_model.sv's run; the model's parameters come
// from the file that +kedge_params= names (the model reads it). clk is the front end's 10 MHz clock:
// cycle j spans [100j, 100j+100) ns, clk low (phi1) first. The drop vrail - vgated changes 20 ns
// into each cycle's phi1, to a draw from a fixed seed (+seed=N, default 1) over +-60 mV, a third of
// the draws at +-60 mV. The bench runs +cycles=N cycles (default 300; the model integrates at a
// fixed 10 ps step: about 0.56 s of Icarus a cycle). After the reset's release, en runs scenarios in
// turn at random times (see the stimulus): plain runs, short pulses inside one cycle or across a
// falling edge, a reset while running, a low glitch of en inside a run, a reset while idle with en
// rising inside it.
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
//   value       each valid cycle has its sample (smp falls within 10 ns of the falling edge that
//               ends it; the first such fall is the sample); each valid sample (vout at smp's
//               fall) is 0.6 V + 4 x drop within 32 mV (the offset row's 8 mV at the input,
//               times 4; the front end's own offset at OUT is 6.9 mV in the model, this bench at
//               tt, and 8.8 mV on the transistors, func bench at tt), and lies within 0.24 mV
//               (0.1% of the 240 mV full scale, the settling that the ADC is promised) of the
//               mean error of all valid samples (the offset; printed as offset_out_mv, and the
//               largest distance from it as spread_mv)
//   stb         stb is high just before every falling edge exactly when that cycle's sample is
//               settled (the valid reference without en), and low just before every rising edge;
//               it falls only at a falling edge of clk or with rst_n
//   busy        just before every rising edge, busy equals run or run at the rising edge before,
//               once reset has released; low after a reset within the cycle
//   reset       just after rst_n falls, and at every clk edge while it is low, run, valid, stb
//               and busy are all 0
//   coverage    at least N/5 valid samples, N/12 runs and N/100 + 2 resets in N cycles (a bench
//               that checks little fails)
// Prints "failures = N" at the end, and beside it the counts checked.
`timescale 1ns/1ps
module kedge_tb;
    localparam real TCLK = 100.0;
    localparam real TOL_SPREAD = 0.24e-3;  // V at OUT: 0.1% of the 240 mV full scale
    localparam real TOL_OFFSET = 32e-3;    // V at OUT: the offset row's 8 mV at the input, x 4
    localparam int NMAX = 2000;            // most cycles (+cycles=N, default 300)
    int ncyc = 300;

    logic clk = 1'b0, rst_n, en = 1'b0;   // rst_n unknown at power-up, low from 1 ns
    real  vrail = 1.2, vgated = 1.2, drop = 0.0;
    logic run, valid, stb, busy, smp;
    real  vout;

    // run reaches the front end 1.1 ns after kedge_ctrl drives it: the controller's output and
    // route, as the function bench's d_cosim bridge gives it (run crosses half of avdd 1.13 ns
    // after clk does: func bench at tt, its t_run). So the model's sampling edge (smp falls
    // 0.43 ns after clk falls, model/params_tt.txt at tt) comes before a run that falls at the
    // same clock edge.
    localparam real T_RUN = 1.1;
    logic run_fe;
    assign #(T_RUN) run_fe = run;

    kedge_ctrl  dut (.clk, .rst_n, .en, .run, .valid, .stb, .busy);
    kedge_model fe  (.clk, .run(run_fe), .vrail, .vgated, .vout, .smp);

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
    real drop_of [0:NMAX + 10];
    int cyc = 0;            // the cycle in progress (a falling edge starts the next)
    initial begin : drops
        real r;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("cycles=%d", ncyc)) ncyc = 300;
        if (ncyc > NMAX) ncyc = NMAX;
        for (int j = 0; j <= NMAX + 10; j++) begin
            r = rnd01();
            drop_of[j] = (r < 0.33) ? ((rnd01() < 0.5) ? 0.06 : -0.06) : 0.12 * rnd01() - 0.06;
        end
        for (int j = 0; j <= NMAX + 10; j++) begin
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
    real err_of [0:NMAX + 10];  // sample - (0.6 V + 4 x drop) of each valid sample, in order
    int  cyc_of [0:NMAX + 10];
    always @(negedge smp) begin : sample
        real v, e;
        v = vout;
        #0.0005;
        smp_falls++;
        nsmp++;
        // the sample of the cycle that ended at the last falling edge: smp's first fall after it,
        // within 10 ns (a later fall ends an amplify phase that a reset cut short)
        if (sample_valid && smp_falls == 1 && $realtime - t_fall < 10.0) begin
            e = v - (0.6 + 4.0 * drop_of[sample_cyc]);
            err_of[nvalid] = e;
            cyc_of[nvalid] = sample_cyc;
            nvalid++;
            if (e > TOL_OFFSET || -e > TOL_OFFSET)
                fail($sformatf("value: cycle %0d sample %.5f V, %.2f mV from 0.6 V + 4 x drop",
                               sample_cyc, v, 1e3 * e));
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

    // ---- stimulus: reset release, then scenarios in turn, each at random times ----
    //   0, 1  en high for 4 to 12 cycles
    //   2     a short en pulse, 0.2 to 1.5 cycles (inside one cycle or across a falling edge)
    //   3     a reset while running, released after 0.3 to 4 cycles, en still high
    //   4     a long run, 8 to 14 cycles, with en low for 0.2 to 1.2 cycles inside it
    //   5     a reset while idle, en rising while rst_n is low
    // each followed by en low for 0.2 to 4 cycles
    initial begin : stimulus
        real hi, lo;
        int scen;
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        #(332.3);
        rst_n = 1'b1;
        #(200.0 + 100.0 * rnd01());
        scen = 0;
        while ($realtime < (ncyc - 20) * TCLK) begin
            lo = (0.2 + 3.8 * rnd01()) * TCLK;
            case (scen % 6)
                0, 1: begin en = 1'b1; #((4.0 + 8.0 * rnd01()) * TCLK); end
                2:    begin en = 1'b1; #((0.2 + 1.3 * rnd01()) * TCLK); end
                3: begin
                    en = 1'b1;
                    #((3.0 + 4.0 * rnd01()) * TCLK);
                    rst_n = 1'b0;
                    #((0.3 + 3.7 * rnd01()) * TCLK);
                    rst_n = 1'b1;
                    #((3.0 + 4.0 * rnd01()) * TCLK);
                end
                4: begin
                    en = 1'b1;
                    #((4.0 + 3.0 * rnd01()) * TCLK);
                    en = 1'b0;
                    #((0.2 + 1.0 * rnd01()) * TCLK);
                    en = 1'b1;
                    #((4.0 + 3.0 * rnd01()) * TCLK);
                end
                5: begin
                    #((1.0 + 2.0 * rnd01()) * TCLK);
                    rst_n = 1'b0;
                    #((0.3 + 1.0 * rnd01()) * TCLK);
                    en = 1'b1;
                    #((0.3 + 2.0 * rnd01()) * TCLK);
                    rst_n = 1'b1;
                    #((3.0 + 4.0 * rnd01()) * TCLK);
                end
            endcase
            en = 1'b0;
            #(lo);
            scen++;
        end
        #(5 * TCLK);
        // the spread of the valid samples about their mean error (the offset)
        begin : spread
            real e0, w;
            e0 = 0.0;
            w = 0.0;
            for (int i = 0; i < nvalid; i++) e0 += err_of[i] / nvalid;
            for (int i = 0; i < nvalid; i++) begin
                if (err_of[i] - e0 > w) w = err_of[i] - e0;
                if (e0 - err_of[i] > w) w = e0 - err_of[i];
                if (err_of[i] - e0 > TOL_SPREAD || e0 - err_of[i] > TOL_SPREAD)
                    fail($sformatf("value: cycle %0d sample %.3f mV from the mean error %.3f mV",
                                   cyc_of[i], 1e3 * (err_of[i] - e0), 1e3 * e0));
            end
            $display("offset_out_mv = %.4f", 1e3 * e0);
            $display("spread_mv = %.4f", 1e3 * w);
        end
        if (nvalid < ncyc / 5) fail($sformatf("coverage: %0d valid samples", nvalid));
        if (nruns < ncyc / 12) fail($sformatf("coverage: %0d runs", nruns));
        if (nresets < ncyc / 100 + 2) fail($sformatf("coverage: %0d resets", nresets));
        $display("cycles = %0d", cyc);
        $display("valid_samples = %0d", nvalid);
        $display("runs = %0d", nruns);
        $display("resets = %0d", nresets);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
