// tb_zt_ctrl: exhaustive bench of zt_ctrl. All 8 vectors of EN, TM1, TM0 against the mode
// table of the zinc-trip architecture ("Top level"), written out below row by row; the
// expected outputs are read from the table, not computed from the design's equations.
// Prints one line a vector and a summary line that flow/logic_bench.sh reads:
//   tb_zt_ctrl: done, N vectors, M failures
// where N counts the distinct input vectors applied (8 when the table is whole) and M the
// vectors whose outputs differ from the table (an X or Z counts as a difference).
// The same bench runs on the RTL and on the flow's gate netlist (flow/run.sh).
`timescale 1ns / 1ps
module tb_zt_ctrl;

  logic EN, TM1, TM0;
  wire  PD, PDB, TSEL, TSELB, AEN, AENB;

  zt_ctrl dut (
      .EN(EN), .TM1(TM1), .TM0(TM0),
      .PD(PD), .PDB(PDB), .TSEL(TSEL), .TSELB(TSELB), .AEN(AEN), .AENB(AENB)
  );

  // One row a vector: inputs EN TM1 TM0, then PD PDB TSEL TSELB AEN AENB.
  // TSEL picks TP, TN (offset and gain test); AEN puts the stage-2 output on ATP, ATN
  // (gain test and observe); power-down opens both and raises PD.
  localparam int N = 8;
  logic [8:0] table_row[N];
  initial begin
    //              EN TM1 TM0   PD PDB TSEL TSELB AEN AENB     mode
    table_row[0] = 9'b0__0__0_____1__0___0____1____0___1;    // power-down
    table_row[1] = 9'b0__0__1_____1__0___0____1____0___1;    // power-down
    table_row[2] = 9'b0__1__0_____1__0___0____1____0___1;    // power-down
    table_row[3] = 9'b0__1__1_____1__0___0____1____0___1;    // power-down
    table_row[4] = 9'b1__0__0_____0__1___0____1____0___1;    // normal: INP, INN; ATEST open
    table_row[5] = 9'b1__0__1_____0__1___1____0____0___1;    // offset test: TP, TN; ATEST open
    table_row[6] = 9'b1__1__0_____0__1___1____0____1___0;    // gain test: TP, TN; stage 2 on ATP, ATN
    table_row[7] = 9'b1__1__1_____0__1___0____1____1___0;    // observe: INP, INN; stage 2 on ATP, ATN
  end

  int vectors = 0;      // distinct input vectors applied (8 when exhaustive)
  int failures = 0;
  logic [7:0] seen = '0; // one bit a vector {EN, TM1, TM0}
  logic [5:0] want, got;

  initial begin
    #1;
    for (int i = 0; i < N; i++) begin
      {EN, TM1, TM0} = table_row[i][8:6];
      want = table_row[i][5:0];
      #10;
      got = {PD, PDB, TSEL, TSELB, AEN, AENB};
      if (!seen[{EN, TM1, TM0}]) vectors++;
      seen[{EN, TM1, TM0}] = 1'b1;
      // === so that an X or Z on any output is a mismatch too
      if (got !== want) begin
        failures++;
        $display("tb_zt_ctrl: MISMATCH EN=%b TM1=%b TM0=%b: PD PDB TSEL TSELB AEN AENB = %b, table %b",
                 EN, TM1, TM0, got, want);
      end else begin
        $display("tb_zt_ctrl: ok       EN=%b TM1=%b TM0=%b: %b", EN, TM1, TM0, got);
      end
    end
    $display("tb_zt_ctrl: done, %0d vectors, %0d failures", vectors, failures);
    $finish;
  end

endmodule
