// zt_ctrl: static mode decode of the zinc-trip comparator.
//
// Mode table (zinc-trip architecture, "Top level"):
//
//   EN TM1 TM0 | mode         | preamp inputs | ATP, ATN        | PD | HEN1 HEN0 | PDOC
//   0  x   x   | power-down   | INP, INN      | open            | 1  | 0    0    | 1
//   1  0   0   | normal       | INP, INN      | open            | 0  | HYS1 HYS0 | ~ENOC
//   1  0   1   | offset test  | TP, TN        | open            | 0  | HYS1 HYS0 | ~ENOC
//   1  1   0   | gain test    | TP, TN        | stage-2 output  | 0  | HYS1 HYS0 | ~ENOC
//   1  1   1   | observe      | INP, INN      | stage-2 output  | 0  | HYS1 HYS0 | ~ENOC
//
// The OC channel runs while PDOC is low, with HEN1OC HEN0OC = HYS1 HYS0; both are low otherwise.
// READY is high while EN, RDY and VOK are high and, with ENOC high, OCWOKE is high too, so a
// disabled OC channel does not hold it low. Mode pins are static: purely combinational, no
// clock. RDY, VOK and OCWOKE come from the bias, zt_uvlo and zt_ocen and are static levels here
// too. Supplies are not in the RTL; the flow's netlist (flow/v2spice.tcl) carries VDD and VSS
// into spice/zt_ctrl.spice.
`timescale 1ns / 1ps
module zt_ctrl (
    input  logic EN,     // 0: power-down
    input  logic TM1,    // test mode, high bit
    input  logic TM0,    // test mode, low bit
    input  logic HYS1,   // hysteresis enable 1
    input  logic HYS0,   // hysteresis enable 0
    input  logic ENOC,   // OC channel enable
    input  logic RDY,    // bias ready
    input  logic VOK,    // supply qualified (zt_uvlo)
    input  logic OCWOKE, // OC channel settled (zt_ocen wake timer)
    output logic PD,     // power-down to the bias and the d2s: high only in power-down
    output logic PDB,    // its complement, to the bias and the output buffer's NAND4
    output logic TSEL,   // test-mux inputs: TP, TN in offset test (01) and gain test (10)
    output logic TSELB,  // its complement, the other half of each input TG
    output logic AEN,    // ATEST TGs: stage-2 output to ATP, ATN in gain test (10) and observe (11)
    output logic AENB,   // its complement
    output logic HEN0,   // zt_hyst enable 0: HYS0, low in power-down
    output logic HEN1,   // zt_hyst enable 1: HYS1, low in power-down
    output logic PDOC,   // OC channel power-down: its d2s and output buffer
    output logic PDBOC,  // its complement: zt_ocen and the OC channel's buffer
    output logic HEN0OC, // OC channel's zt_hyst enable 0
    output logic HEN1OC, // OC channel's zt_hyst enable 1
    output logic READY   // zt_dual pin: bias, supply and every enabled channel ready
);

  logic oc_on;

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

  // OC channel
  assign oc_on  = EN & ENOC;
  assign PDOC   = ~oc_on;
  assign PDBOC  = oc_on;
  assign HEN0OC = oc_on & HYS0;
  assign HEN1OC = oc_on & HYS1;

  // Ready
  assign READY  = EN & RDY & VOK & (~ENOC | OCWOKE);

endmodule
