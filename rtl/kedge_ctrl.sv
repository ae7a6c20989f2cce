// kedge_ctrl: the control logic of kedgesense, between the power manager and kedge_top.
//
// It turns the power manager's enable into the front end's run, which rises and falls only while
// clk is low (phi1), and tells the power manager which samples are settled.
//
// Ports (clk is the front end's own 10 MHz clock: low = phi1 sample/park, high = phi2 amplify;
// cycle j starts at a falling edge of clk, and its sample is OUT at the ADC's sampling edge,
// the fall of smp, which follows the falling edge that ends cycle j):
//   clk     in   the front end's clock.
//   rst_n   in   active-low reset, asynchronous assertion, synchronous release: two flops on
//                clk's falling edge; the logic leaves reset at the second falling edge after rst_n
//                rises.
//   en      in   enable from the power manager, asynchronous to clk: two flops on clk's falling
//                edge (the second of them is run).
//   run     out  to kedge_top: launched from clk's falling edge by one flop, so it rises and falls
//                only while clk is low and cannot glitch. It rises at the second falling edge after
//                en rises (one edge more if en rises within a setup time of one) and falls at the
//                second falling edge after en falls. The one exception: rst_n going low clears it
//                at once, at any phase (kedge_noc then returns to its reset state, phi1, without
//                overlap of the phases).
//   valid   out  the sample of this cycle is settled: a flop launched from clk's rising edge,
//                high from the rising edge inside cycle j to the rising edge inside cycle j+1
//                (the ADC's sampling edge in the middle of that window) for every cycle j that
//                is the third or a later cycle of a run: j >= k + 2, where run rose in cycle k.
//                run rises just after the falling edge that starts cycle k, so cycle k is a
//                partial cycle of run, k+1 and k+2 are its first two whole cycles, and the sample
//                of k+2, at the end of the second, is the first valid one. ANDed with en, so that
//                valid falls at once when en falls (a sample taken after that is not flagged);
//                it rises only from the flop, or with en while the flop is high.
//   stb     out  sample strobe: high through phi2 (from clk's rise to its fall, each one flop's
//                clock-to-output later) of every cycle whose sample is settled, as the flop behind
//                valid says (without en); its fall comes with the ADC's sampling edge. It is the
//                XOR of a flop that toggles on the rising edge and its copy on the falling edge, so
//                only one input of the XOR moves at a time and stb cannot glitch.
//   busy    out  the front end is in use: a flop on the falling edge, high from the falling edge at
//                which run rises to the falling edge after the one at which run falls (busy = run
//                or run one cycle before). When busy is low, run has been low for a whole cycle,
//                kedge_noc is in its reset state and the front end may be powered down.
// Reset state (rst_n low): run = 0, valid = 0, stb = 0, busy = 0, whatever clk and en do. (In a
// simulation where rst_n starts low with no edge, as d_cosim's inputs do, the registers clear at
// clk's first falling edge: keep rst_n low through it.)
// Timing: clk period 100 ns; every path is a full or a half period (falling to rising edge); en and
// rst_n are asynchronous and enter through their synchronisers only (en also gates valid).
`timescale 1ns/1ps
module kedge_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic run,
    output logic valid,
    output logic stb,
    output logic busy
);
    logic       rst_m, rst_s;  // reset synchroniser (falling edge)
    logic       en_m;          // first stage of en's synchroniser; run is the second
    logic [1:0] ncyc;          // rising edges seen with run high, saturating at 2
    logic       valid_q;       // this cycle's sample is settled (rising edge)
    logic       tog_r, tog_f;  // strobe: toggles on the rising edge, its copy on the falling edge

    // reset: asserted at once, released by two falling edges
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) {rst_s, rst_m} <= 2'b00;
        else        {rst_s, rst_m} <= {rst_m, 1'b1};

    // en's synchroniser; its second stage is run, launched from the falling edge
    always_ff @(negedge clk or negedge rst_s)
        if (!rst_s) begin
            en_m <= 1'b0;
            run  <= 1'b0;
            busy <= 1'b0;
            tog_f <= 1'b0;
        end else begin
            en_m <= en;
            run  <= en_m;
            busy <= run | en_m;  // run's next value or its present one
            tog_f <= tog_r;
        end

    // whole cycles of run: counted at each rising edge (the middle of a cycle) that sees run high.
    // At the rising edge of cycle k (run rose at its start) ncyc goes 0 -> 1, of k+1 1 -> 2, and
    // from that of k+2 on it stays 2, which makes valid_q high for cycles k+2, k+3, ...
    always_ff @(posedge clk or negedge rst_s)
        if (!rst_s) begin
            ncyc    <= 2'd0;
            valid_q <= 1'b0;
            tog_r   <= 1'b0;
        end else begin
            ncyc    <= !run ? 2'd0 : (ncyc == 2'd2 ? 2'd2 : ncyc + 2'd1);
            valid_q <= run && ncyc == 2'd2;
            tog_r   <= tog_r ^ (run && ncyc == 2'd2);
        end

    assign valid = valid_q & en;
    assign stb   = tog_r ^ tog_f;
endmodule
