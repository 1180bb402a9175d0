// zt_ctrl: static mode decode of the zinc-trip comparator.
//
// Mode table (zinc-trip architecture, "Top level"):
//
//   EN TM1 TM0 | mode         | preamp inputs | ATP, ATN        | PD | HEN1 HEN0
//   0  x   x   | power-down   | INP, INN      | open            | 1  | 0    0
//   1  0   0   | normal       | INP, INN      | open            | 0  | HYS1 HYS0
//   1  0   1   | offset test  | TP, TN        | open            | 0  | HYS1 HYS0
//   1  1   0   | gain test    | TP, TN        | stage-2 output  | 0  | HYS1 HYS0
//   1  1   1   | observe      | INP, INN      | stage-2 output  | 0  | HYS1 HYS0
//
// Mode pins are static: purely combinational, no clock. Supplies are not in the RTL; the flow's
// netlist (flow/v2spice.tcl) carries VDD and VSS into spice/zt_ctrl.spice.
`timescale 1ns / 1ps
module zt_ctrl (
    input  logic EN,     // 0: power-down
    input  logic TM1,    // test mode, high bit
    input  logic TM0,    // test mode, low bit
    input  logic HYS1,   // hysteresis enable 1
    input  logic HYS0,   // hysteresis enable 0
    output logic PD,     // power-down to the bias and the d2s: high only in power-down
    output logic PDB,    // its complement, to the bias and the output buffer (OUT = D & PDB & RDY)
    output logic TSEL,   // test-mux inputs: TP, TN in offset test (01) and gain test (10)
    output logic TSELB,  // its complement, the other half of each input TG
    output logic AEN,    // ATEST TGs: stage-2 output to ATP, ATN in gain test (10) and observe (11)
    output logic AENB,   // its complement
    output logic HEN0,   // zt_hyst enable 0: HYS0, low in power-down
    output logic HEN1    // zt_hyst enable 1: HYS1, low in power-down
);

  // Power-down: every mode but EN = 0 runs.
  assign PD    = ~EN;
  assign PDB   = EN;

  // Test inputs: TP, TN when TM1 and TM0 differ (offset test, gain test); normal (00),
  // observe (11) and power-down keep INP, INN, with TP, TN cut off.
  assign TSEL  = EN & (TM1 ^ TM0);
  assign TSELB = ~TSEL;

  // ATEST: TM1 high (gain test, observe) puts the stage-2 output on ATP, ATN; open otherwise,
  // and open in power-down.
  assign AEN   = EN & TM1;
  assign AENB  = ~AEN;

  // Hysteresis enables
  assign HEN0  = EN & HYS0;
  assign HEN1  = EN & HYS1;

endmodule
