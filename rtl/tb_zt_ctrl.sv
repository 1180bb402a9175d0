// tb_zt_ctrl: exhaustive bench of zt_ctrl against its mode table.
`timescale 1ns / 1ps
module tb_zt_ctrl;

  logic EN, TM1, TM0, HYS1, HYS0;
  wire  PD, PDB, TSEL, TSELB, AEN, AENB, HEN0, HEN1;

  zt_ctrl dut (
      .EN(EN), .TM1(TM1), .TM0(TM0), .HYS1(HYS1), .HYS0(HYS0),
      .PD(PD), .PDB(PDB), .TSEL(TSEL), .TSELB(TSELB), .AEN(AEN), .AENB(AENB),
      .HEN0(HEN0), .HEN1(HEN1)
  );

  // MODE TABLE
  // The expected outputs are written out row by row from the mode table of the zinc-trip
  // architecture ("Top level"), not computed from the design's equations. TSEL picks TP, TN
  // (offset and gain test), AEN puts the stage-2 output on ATP, ATN (gain test and observe),
  // HEN0 and HEN1 follow HYS0 and HYS1. Power-down opens every TG, holds HEN0 and HEN1 low
  // and raises PD.
  localparam int N = 32;
  logic [12:0] table_row[N];
  initial begin
    //                  EN TM1 TM0 HYS1 HYS0   PD PDB TSEL TSELB AEN AENB HEN0 HEN1
    table_row[ 0] = 13'b0__0___0___0____0______1__0___0____1_____0___1____0____0;  // power-down
    table_row[ 1] = 13'b0__0___0___0____1______1__0___0____1_____0___1____0____0;
    table_row[ 2] = 13'b0__0___0___1____0______1__0___0____1_____0___1____0____0;
    table_row[ 3] = 13'b0__0___0___1____1______1__0___0____1_____0___1____0____0;
    table_row[ 4] = 13'b0__0___1___0____0______1__0___0____1_____0___1____0____0;  // power-down
    table_row[ 5] = 13'b0__0___1___0____1______1__0___0____1_____0___1____0____0;
    table_row[ 6] = 13'b0__0___1___1____0______1__0___0____1_____0___1____0____0;
    table_row[ 7] = 13'b0__0___1___1____1______1__0___0____1_____0___1____0____0;
    table_row[ 8] = 13'b0__1___0___0____0______1__0___0____1_____0___1____0____0;  // power-down
    table_row[ 9] = 13'b0__1___0___0____1______1__0___0____1_____0___1____0____0;
    table_row[10] = 13'b0__1___0___1____0______1__0___0____1_____0___1____0____0;
    table_row[11] = 13'b0__1___0___1____1______1__0___0____1_____0___1____0____0;
    table_row[12] = 13'b0__1___1___0____0______1__0___0____1_____0___1____0____0;  // power-down
    table_row[13] = 13'b0__1___1___0____1______1__0___0____1_____0___1____0____0;
    table_row[14] = 13'b0__1___1___1____0______1__0___0____1_____0___1____0____0;
    table_row[15] = 13'b0__1___1___1____1______1__0___0____1_____0___1____0____0;
    table_row[16] = 13'b1__0___0___0____0______0__1___0____1_____0___1____0____0;  // normal: INP, INN; ATEST open
    table_row[17] = 13'b1__0___0___0____1______0__1___0____1_____0___1____1____0;
    table_row[18] = 13'b1__0___0___1____0______0__1___0____1_____0___1____0____1;
    table_row[19] = 13'b1__0___0___1____1______0__1___0____1_____0___1____1____1;
    table_row[20] = 13'b1__0___1___0____0______0__1___1____0_____0___1____0____0;  // offset test: TP, TN; ATEST open
    table_row[21] = 13'b1__0___1___0____1______0__1___1____0_____0___1____1____0;
    table_row[22] = 13'b1__0___1___1____0______0__1___1____0_____0___1____0____1;
    table_row[23] = 13'b1__0___1___1____1______0__1___1____0_____0___1____1____1;
    table_row[24] = 13'b1__1___0___0____0______0__1___1____0_____1___0____0____0;  // gain test: TP, TN; stage 2 on ATP, ATN
    table_row[25] = 13'b1__1___0___0____1______0__1___1____0_____1___0____1____0;
    table_row[26] = 13'b1__1___0___1____0______0__1___1____0_____1___0____0____1;
    table_row[27] = 13'b1__1___0___1____1______0__1___1____0_____1___0____1____1;
    table_row[28] = 13'b1__1___1___0____0______0__1___0____1_____1___0____0____0;  // observe: INP, INN; stage 2 on ATP, ATN
    table_row[29] = 13'b1__1___1___0____1______0__1___0____1_____1___0____1____0;
    table_row[30] = 13'b1__1___1___1____0______0__1___0____1_____1___0____0____1;
    table_row[31] = 13'b1__1___1___1____1______0__1___0____1_____1___0____1____1;
  end

  int vectors = 0;       // distinct input vectors applied (32 when exhaustive)
  int failures = 0;      // vectors whose outputs differ from the table
  logic [31:0] seen = '0; // one bit a vector {EN, TM1, TM0, HYS1, HYS0}
  logic [4:0] inputs;
  logic [7:0] want, got;

  initial begin
    #1;
    for (int i = 0; i < N; i++) begin
      inputs = table_row[i][12:8];
      want = table_row[i][7:0];
      {EN, TM1, TM0, HYS1, HYS0} = inputs;
      #10;
      got = {PD, PDB, TSEL, TSELB, AEN, AENB, HEN0, HEN1};
      if (!seen[inputs]) vectors++;
      seen[inputs] = 1'b1;
      // === so that an X or Z on any output is a mismatch too
      if (got !== want) begin
        failures++;
        $display("tb_zt_ctrl: MISMATCH EN=%b TM1=%b TM0=%b HYS1=%b HYS0=%b: PD PDB TSEL TSELB AEN AENB HEN0 HEN1 = %b, table %b",
                 EN, TM1, TM0, HYS1, HYS0, got, want);
      end else begin
        $display("tb_zt_ctrl: ok       EN=%b TM1=%b TM0=%b HYS1=%b HYS0=%b: %b", EN, TM1, TM0, HYS1, HYS0, got);
      end
    end

    // Summary that flow/logic_bench.sh reads
    $display("tb_zt_ctrl: done, %0d vectors, %0d failures", vectors, failures);
    $finish;
  end

endmodule
