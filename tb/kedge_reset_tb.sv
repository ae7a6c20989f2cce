// kedge_reset_tb: reset test of kedge_ctrl. From power-up every input is unknown or floating
// (clk x, rst_n z, en x); rst_n goes low at 5 ns while clk and en stay x and z, clk starts at
// 40 ns, en becomes known (0) at 250 ns, rst_n rises at 333.3 ns; then en runs the front end
// (high at 612 ns for 12 cycles), rst_n pulses low at 2071 ns for 150 ns while en is high
// again, and en floats (z) for 3 cycles while rst_n is low in a second reset at 3300 ns.
// From 1 ps after rst_n's first fall to the end, every output (run, valid, stb, busy) must be known and
// driven, 0 or 1 (no x, no z): each output is examined every 0.1 ns and at each of its changes,
// and each unknown one at an instant counts once. Prints "unknown_outputs = N" and the number of
// instants examined.
`timescale 1ns/1ps
module kedge_reset_tb;
    logic clk = 1'bx, rst_n = 1'bz, en = 1'bx;
    logic run, valid, stb, busy;
    int unknown = 0, instants = 0;
    logic armed = 1'b0;

    kedge_ctrl dut (.clk, .rst_n, .en, .run, .valid, .stb, .busy);

    task automatic look();
        instants++;
        if ($isunknown(run))   begin unknown++; report("run", run); end
        if ($isunknown(valid)) begin unknown++; report("valid", valid); end
        if ($isunknown(stb))   begin unknown++; report("stb", stb); end
        if ($isunknown(busy))  begin unknown++; report("busy", busy); end
    endtask

    task automatic report(input string name, input logic v);
        if (unknown <= 20) $display("UNKNOWN %.3f ns: %s = %b", $realtime, name, v);
    endtask

    initial begin
        #5 rst_n = 1'b0;
        #0.001 armed = 1'b1;
        #34.999;
        clk = 1'b0;
        forever #50 clk = ~clk;
    end

    initial begin
        #250 en = 1'b0;
        #83.3 rst_n = 1'b1;
        #278.7 en = 1'b1;
        #1200 en = 1'b0;
        #259 en = 1'b1;     // 1971 ns
        #100 rst_n = 1'b0;  // 2071 ns
        #150 rst_n = 1'b1;
        #600 en = 1'b0;
        #479 rst_n = 1'b0;  // 3300 ns
        #20 en = 1'bz;
        #300 en = 1'b0;
        #80 rst_n = 1'b1;
        #500 en = 1'b1;
        #700;
        $display("instants = %0d", instants);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    always #0.1 if (armed) look();
    always @(run or valid or stb or busy) if (armed) #0 look();
endmodule
