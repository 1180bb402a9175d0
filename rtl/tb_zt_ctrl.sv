// tb_zt_ctrl: exhaustive bench of zt_ctrl against its mode table.
`timescale 1ns / 1ps
module tb_zt_ctrl;

  logic EN, TM1, TM0, HYS1, HYS0, ENOC, RDY, VOK, OCWOKE;
  wire  PD, PDB, TSEL, TSELB, AEN, AENB, HEN0, HEN1, PDOC, PDBOC, HEN0OC, HEN1OC, READY;

  zt_ctrl dut (
      .EN(EN), .TM1(TM1), .TM0(TM0), .HYS1(HYS1), .HYS0(HYS0), .ENOC(ENOC), .RDY(RDY), .VOK(VOK),
      .OCWOKE(OCWOKE),
      .PD(PD), .PDB(PDB), .TSEL(TSEL), .TSELB(TSELB), .AEN(AEN), .AENB(AENB),
      .HEN0(HEN0), .HEN1(HEN1), .PDOC(PDOC), .PDBOC(PDBOC), .HEN0OC(HEN0OC), .HEN1OC(HEN1OC),
      .READY(READY)
  );

  // MODE TABLE
  // The expected outputs are written out row by row from the mode table of the zinc-trip
  // architecture ("Top level"), not computed from the design's equations. Each group of outputs
  // has a table over its own inputs only, and every vector is judged on all of them, so an
  // output that follows an input outside its table differs from it on some vector.
  logic [8:0] mode_row[8];     // EN TM1 TM0, then PD PDB TSEL TSELB AEN AENB
  logic [9:0] enable_row[16];  // EN ENOC HYS1 HYS0, then HEN0 HEN1 PDOC PDBOC HEN0OC HEN1OC
  logic [5:0] ready_row[32];   // EN RDY VOK ENOC OCWOKE, then READY
  initial begin
    //                EN TM1 TM0   PD PDB TSEL TSELB AEN AENB
    mode_row[0] = 9'b0__0___0______1__0___0____1_____0___1;  // power-down
    mode_row[1] = 9'b0__0___1______1__0___0____1_____0___1;
    mode_row[2] = 9'b0__1___0______1__0___0____1_____0___1;
    mode_row[3] = 9'b0__1___1______1__0___0____1_____0___1;
    mode_row[4] = 9'b1__0___0______0__1___0____1_____0___1;  // normal: INP, INN; ATEST open
    mode_row[5] = 9'b1__0___1______0__1___1____0_____0___1;  // offset test: TP, TN; ATEST open
    mode_row[6] = 9'b1__1___0______0__1___1____0_____1___0;  // gain test: TP, TN; stage 2 on ATP, ATN
    mode_row[7] = 9'b1__1___1______0__1___0____1_____1___0;  // observe: INP, INN; stage 2 on ATP, ATN

    //                   EN ENOC HYS1 HYS0   HEN0 HEN1 PDOC PDBOC HEN0OC HEN1OC
    enable_row[ 0] = 10'b0__0____0____0______0____0____1____0_____0______0;  // power-down
    enable_row[ 1] = 10'b0__0____0____1______0____0____1____0_____0______0;
    enable_row[ 2] = 10'b0__0____1____0______0____0____1____0_____0______0;
    enable_row[ 3] = 10'b0__0____1____1______0____0____1____0_____0______0;
    enable_row[ 4] = 10'b0__1____0____0______0____0____1____0_____0______0;
    enable_row[ 5] = 10'b0__1____0____1______0____0____1____0_____0______0;
    enable_row[ 6] = 10'b0__1____1____0______0____0____1____0_____0______0;
    enable_row[ 7] = 10'b0__1____1____1______0____0____1____0_____0______0;
    enable_row[ 8] = 10'b1__0____0____0______0____0____1____0_____0______0;  // OC channel off
    enable_row[ 9] = 10'b1__0____0____1______1____0____1____0_____0______0;
    enable_row[10] = 10'b1__0____1____0______0____1____1____0_____0______0;
    enable_row[11] = 10'b1__0____1____1______1____1____1____0_____0______0;
    enable_row[12] = 10'b1__1____0____0______0____0____0____1_____0______0;  // OC channel on
    enable_row[13] = 10'b1__1____0____1______1____0____0____1_____1______0;
    enable_row[14] = 10'b1__1____1____0______0____1____0____1_____0______1;
    enable_row[15] = 10'b1__1____1____1______1____1____0____1_____1______1;

    //                 EN RDY VOK ENOC OCWOKE   READY
    ready_row[ 0] = 6'b0__0___0___0____0________0;  // power-down
    ready_row[ 1] = 6'b0__0___0___0____1________0;
    ready_row[ 2] = 6'b0__0___0___1____0________0;
    ready_row[ 3] = 6'b0__0___0___1____1________0;
    ready_row[ 4] = 6'b0__0___1___0____0________0;
    ready_row[ 5] = 6'b0__0___1___0____1________0;
    ready_row[ 6] = 6'b0__0___1___1____0________0;
    ready_row[ 7] = 6'b0__0___1___1____1________0;
    ready_row[ 8] = 6'b0__1___0___0____0________0;
    ready_row[ 9] = 6'b0__1___0___0____1________0;
    ready_row[10] = 6'b0__1___0___1____0________0;
    ready_row[11] = 6'b0__1___0___1____1________0;
    ready_row[12] = 6'b0__1___1___0____0________0;
    ready_row[13] = 6'b0__1___1___0____1________0;
    ready_row[14] = 6'b0__1___1___1____0________0;
    ready_row[15] = 6'b0__1___1___1____1________0;
    ready_row[16] = 6'b1__0___0___0____0________0;  // bias or supply not ready
    ready_row[17] = 6'b1__0___0___0____1________0;
    ready_row[18] = 6'b1__0___0___1____0________0;
    ready_row[19] = 6'b1__0___0___1____1________0;
    ready_row[20] = 6'b1__0___1___0____0________0;
    ready_row[21] = 6'b1__0___1___0____1________0;
    ready_row[22] = 6'b1__0___1___1____0________0;
    ready_row[23] = 6'b1__0___1___1____1________0;
    ready_row[24] = 6'b1__1___0___0____0________0;
    ready_row[25] = 6'b1__1___0___0____1________0;
    ready_row[26] = 6'b1__1___0___1____0________0;
    ready_row[27] = 6'b1__1___0___1____1________0;
    ready_row[28] = 6'b1__1___1___0____0________1;  // OC channel off
    ready_row[29] = 6'b1__1___1___0____1________1;
    ready_row[30] = 6'b1__1___1___1____0________0;  // OC channel on, not settled
    ready_row[31] = 6'b1__1___1___1____1________1;  // OC channel settled
  end

  int vectors = 0;         // distinct input vectors applied (512 when exhaustive)
  int failures = 0;        // vectors whose outputs differ from the tables
  int table_errors = 0;    // rows out of place in the tables above
  logic [511:0] seen = '0; // one bit a vector {EN, TM1, TM0, HYS1, HYS0, ENOC, RDY, VOK, OCWOKE}
  logic [8:0] inputs;
  logic [12:0] want, got;

  initial begin
    #1;

    // Table check: row i must hold inputs i, or a slip in an input column would go unseen.
    for (int i = 0; i < 8; i++) begin
      if (mode_row[i][8:6] !== i[2:0]) begin
        table_errors++;
        $display("tb_zt_ctrl: TABLE mode_row[%0d] holds inputs %b", i, mode_row[i][8:6]);
      end
    end
    for (int i = 0; i < 16; i++) begin
      if (enable_row[i][9:6] !== i[3:0]) begin
        table_errors++;
        $display("tb_zt_ctrl: TABLE enable_row[%0d] holds inputs %b", i, enable_row[i][9:6]);
      end
    end
    for (int i = 0; i < 32; i++) begin
      if (ready_row[i][5:1] !== i[4:0]) begin
        table_errors++;
        $display("tb_zt_ctrl: TABLE ready_row[%0d] holds inputs %b", i, ready_row[i][5:1]);
      end
    end
    if (table_errors > 0) begin
      $display("tb_zt_ctrl: %0d table errors, no vector run", table_errors);
      $finish;
    end

    // Every vector
    for (int v = 0; v < 512; v++) begin
      inputs = v[8:0];
      {EN, TM1, TM0, HYS1, HYS0, ENOC, RDY, VOK, OCWOKE} = inputs;
      want = {mode_row[{EN, TM1, TM0}][5:0], enable_row[{EN, ENOC, HYS1, HYS0}][5:0],
              ready_row[{EN, RDY, VOK, ENOC, OCWOKE}][0]};
      #10;
      got = {PD, PDB, TSEL, TSELB, AEN, AENB, HEN0, HEN1, PDOC, PDBOC, HEN0OC, HEN1OC, READY};
      if (!seen[inputs]) vectors++;
      seen[inputs] = 1'b1;
      // === so that an X or Z on any output is a mismatch too
      if (got !== want) begin
        failures++;
        $display("tb_zt_ctrl: MISMATCH %s = %b: %s = %b, table %b",
                 "EN TM1 TM0 HYS1 HYS0 ENOC RDY VOK OCWOKE", inputs,
                 "PD PDB TSEL TSELB AEN AENB HEN0 HEN1 PDOC PDBOC HEN0OC HEN1OC READY", got, want);
      end else begin
        $display("tb_zt_ctrl: ok       EN TM1 TM0 HYS1 HYS0 ENOC RDY VOK OCWOKE = %b: %b", inputs,
                 got);
      end
    end

    // Summary that flow/logic_bench.sh reads
    $display("tb_zt_ctrl: done, %0d vectors, %0d failures", vectors, failures);
    $finish;
  end

endmodule
