// kedge_model_tb: the model bench's driver around kedge_model (benches/model.py runs it).
// Clock and run as benches/common.inc: clk 10 MHz, low first (phi1), high from 50 ns into each
// cycle; run rises at 220 ns while clk is low. The cycles come from +stim=FILE, one line each:
// "drop_V stretched" (stretched 1: the amplify phase lasts 150 ns, the cycle 200 ns); the drop
// changes 20 ns into the cycle's phi1. The first line is the drop held through cycles 0 to 4
// (its flag is read and ignored); the next lines are cycles 5, 6, ...
// Writes +samples=FILE (time in ns, drop in V, vout in V at each fall of smp) and, with +wave=FILE, vout
// every +wave_ps=N picoseconds (time in ns, vout in V). +vrail=V sets the rail tap.
`timescale 1ns/1ps
module kedge_model_tb;
  logic clk = 0, run = 0;
  real  vrail = 1.2, vgated = 1.2, vout;
  logic smp;
  real  drops [0:4095];
  int   stretch [0:4095];
  int   ncyc, fd, fs, fw, r, k, wave_ps;
  real  d;
  string fname, line;

  kedge_model dut (.clk(clk), .run(run), .vrail(vrail), .vgated(vgated), .vout(vout), .smp(smp));

  initial begin
    if ($value$plusargs("vrail=%f", d)) vrail = d;
    if (!$value$plusargs("stim=%s", fname)) $fatal(1, "kedge_model_tb: no +stim=FILE");
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "kedge_model_tb: cannot open %s", fname);
    ncyc = 0;
    while (!$feof(fd)) begin
      line = "";
      r = $fgets(line, fd);
      if (r == 0) break;
      if (line.len() < 2 || line[0] == "#") continue;
      r = $sscanf(line, "%f %d", drops[ncyc], stretch[ncyc]);
      if (r != 2) $fatal(1, "kedge_model_tb: garbled stimulus line: %s", line);
      ncyc++;
    end
    $fclose(fd);
    if (ncyc == 0) $fatal(1, "kedge_model_tb: empty stimulus");
    if (!$value$plusargs("samples=%s", fname)) $fatal(1, "kedge_model_tb: no +samples=FILE");
    fs = $fopen(fname, "w");
    if (fs == 0) $fatal(1, "kedge_model_tb: cannot write %s", fname);
    fw = 0;
    if ($value$plusargs("wave=%s", fname)) begin
      fw = $fopen(fname, "w");
      if (fw == 0) $fatal(1, "kedge_model_tb: cannot write %s", fname);
      if (!$value$plusargs("wave_ps=%d", wave_ps)) wave_ps = 50;
    end
  end

  // cycles 0 to 4 hold the first line's drop; the next lines start at cycle 5 (500 ns)
  initial begin
    #0;
    vgated = vrail - drops[0];
    #220 run = 1;
  end
  initial begin
    for (k = -4; k < ncyc; k++) begin
      if (k >= 1) fork
        begin #20 vgated = vrail - drops[k]; end
      join_none
      #50 clk = 1;
      #((k >= 1 && stretch[k] != 0) ? 150 : 50) clk = 0;
    end
    #1;
    $fclose(fs);
    if (fw != 0) $fclose(fw);
    $finish;
  end
  always @(negedge smp) $fdisplay(fs, "%.4f %.9e %.9e", $realtime, vrail - vgated, vout);

  initial begin
    #0.002;
    if (fw != 0) forever begin
      $fdisplay(fw, "%.4f %.9e", $realtime, vout);
      #(wave_ps * 0.001);
    end
  end
endmodule
