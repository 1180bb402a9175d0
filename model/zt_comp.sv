// Real-number model of the zinc-trip comparator; its parameters come from model/params/CORNER.svh.
`timescale 1ns/1ps

`ifndef ZT_TAU1_NS
  `include "params/tt.svh"
`endif

module zt_comp #(
  parameter int  SEED      = 1,              // this instance's offset and noise draws
  parameter bit  MISMATCH  = 1'b1,           // draw the instance's offset (0: the trip point only)
  parameter bit  NOISE     = 1'b1,           // add the input-referred noise
  parameter real DT_NS     = 0.01,           // the preamp's update step
  parameter real TNOISE_NS = 1.0             // noise draw interval: 1 / (2 * 500 MHz)
) (
  input  real  VDD, VSS,
  input  real  INP, INN,                     // converter's sense inputs (normal, observe)
  input  real  TP, TN,                       // tester's inputs (offset test, gain test)
  output real  ATP, ATN,                     // stage-2 output in gain test and observe
  input  logic EN, TM1, TM0,
  input  logic HYS1, HYS0,                   // hysteresis code
  output logic OUT
);
  // the corner's fitted parameters (model/params/CORNER.svh)
  localparam real TAU1_NS     = `ZT_TAU1_NS;
  localparam real G2          = `ZT_G2_PER_V_NS;
  localparam real SR2         = `ZT_SR2_PER_NS;
  localparam real TAU2_NS     = `ZT_TAU2_NS;
  localparam real TZ_NS       = `ZT_TZ_NS;
  localparam real ZR_NS       = `ZT_ZR_NS;
  localparam real ZF_NS       = `ZT_ZF_NS;
  localparam real T0R_NS      = `ZT_T0R_NS;
  localparam real T0F_NS      = `ZT_T0F_NS;
  localparam real VTRIP       = `ZT_VTRIP_MV * 1e-3;
  localparam real SIGMA_OS    = `ZT_SIGMA_OS_MV * 1e-3;
  localparam real VN_RMS      = `ZT_VN_UVRMS * 1e-6;
  localparam real TWAKE_NS    = `ZT_TWAKE_NS;
  localparam real ATEST_A     = 10.0 ** (`ZT_ATEST_GAIN_DB / 20.0);
  localparam real ATEST_CM    = `ZT_ATEST_CM_V;
  localparam real ATEST_MAX   = `ZT_ATEST_MAX_V;
  localparam real VON         = `ZT_VON_V;    // zt_uvlo's thresholds
  localparam real VOFF        = `ZT_VOFF_V;
  localparam real VH01        = `ZT_VH01_MV * 1e-3; // hysteresis, total width per code
  localparam real VH10        = `ZT_VH10_MV * 1e-3;
  localparam real VH11        = `ZT_VH11_MV * 1e-3;
  localparam real VDD_MIN     = 1.62;        // operating range (specification)
  localparam real VDD_MAX     = 1.98;
  localparam real ALPHA       = 1.0 - $exp(-DT_NS / TAU1_NS);
  localparam real BETA        = 1.0 - $exp(-DT_NS / TZ_NS);
  localparam real RECOVER_SLOW = 10.0;       // a starved side's recovery before the input crosses

  // modes (architecture, "Top level"): TSEL = TM1 ^ TM0 picks TP/TN, AEN = TM1 opens ATEST.
  // Enabled below the operating range the model does not know the answer: OUT is X, except
  // where zt_uvlo holds it low (below V_on on a rising supply, below V_off on a falling one).
  wire vdd_ok = (VDD - VSS >= VDD_MIN);
  wire on     = (EN === 1'b1) && vdd_ok;
  wire tsel   = (TM1 ^ TM0) === 1'b1;
  wire aen    = on && (TM1 === 1'b1);

  real vos, vnoise, y1, yo, y2, x, t_on, i2, zr, zf;
  logic awake, d, out_q, vok;
  integer seed_os, seed_vn;

  initial begin
    seed_os = SEED;
    seed_vn = SEED * 7919 + 17;
    vos     = MISMATCH ? SIGMA_OS * $dist_normal(seed_os, 0, 1000000) * 1e-6 : 0.0;
    vnoise  = 0.0;
    y1      = 0.0;
    yo      = 0.0;
    y2      = -1.0;
    zr      = 0.0;
    zf      = 0.0;
    t_on    = 0.0;
    awake   = 1'b0;
    vok     = 1'b0;
    d       = 1'b0;
    out_q   = 1'b0;
  end

  function automatic real vdiff();
    return tsel ? (TP - TN) : (INP - INN);
  endfunction

  function automatic real clamp(input real v, input real lim);
    return (v > lim) ? lim : ((v < -lim) ? -lim : v);
  endfunction

  // hysteresis: zt_hyst is steered from NB, the NAND of D, RDY and VOK, so the threshold is the
  // rising one (half the width up) whenever OUT is held low, the wake-up included
  function automatic real vhys();
    real vh;
    case ({HYS1 === 1'b1, HYS0 === 1'b1})
      2'b01:   vh = VH01;
      2'b10:   vh = VH10;
      2'b11:   vh = VH11;
      default: vh = 0.0;
    endcase
    return (d && awake && vok) ? -vh / 2.0 : vh / 2.0;
  endfunction

  // noise: drawn on its own clock, held between draws
  always #(TNOISE_NS) if (NOISE) vnoise = VN_RMS * $dist_normal(seed_vn, 0, 1000000) * 1e-6;

  // power-up: the wake-up time starts; the preamp state starts settled on the input, the d2s
  // stage's sides with no drift
  always @(posedge on) begin
    t_on  = $realtime;
    awake = 1'b0;
    y1    = vdiff() - VTRIP - vos - vhys();
    yo    = y1 + vnoise;
    y2    = clamp(TAU2_NS * clamp(G2 * yo, SR2), 1.0);
    zr    = 0.0;
    zf    = 0.0;
    d     = (y2 > 0.0);
  end
  always @(negedge on) awake = 1'b0;

  // the preamp, the d2s stage and the threshold, at a fixed step; the bias is ready TWAKE after EN
  always #(DT_NS) if (on) begin
    if (!awake && ($realtime - t_on >= TWAKE_NS)) awake = 1'b1;
    x  = vdiff() - VTRIP - vos - vhys();                              // input past the threshold
    y1 = y1 + (x - y1) * ALPHA;                                       // preamp pole, TAU1
    yo = y1 + vnoise;                                                 // noise, input-referred
    i2 = clamp(G2 * yo, SR2);                                         // d2s pair, SR2 the whole tail

    // A side of the d2s that the pair starves drifts off (its diode node in subthreshold) and
    // must be pulled back by the pair's current on that side before D can move its way: at
    // full rate once the input has crossed, RECOVER_SLOW times slower before
    if (i2 <= -SR2) zr = zr + (ZR_NS - zr) * BETA;
    else            zr = zr - DT_NS * (1.0 + i2 / SR2) / (i2 > 0.0 ? 2.0 : 2.0 * RECOVER_SLOW);
    if (i2 >= SR2)  zf = zf + (ZF_NS - zf) * BETA;
    else            zf = zf - DT_NS * (1.0 - i2 / SR2) / (i2 < 0.0 ? 2.0 : 2.0 * RECOVER_SLOW);
    if (zr < 0.0) zr = 0.0;
    if (zf < 0.0) zf = 0.0;

    if (!((zr > 0.0 && i2 > 0.0) || (zf > 0.0 && i2 < 0.0)))         // D held while starved
      y2 = clamp(y2 + DT_NS * (i2 - y2 / TAU2_NS), 1.0);              // d2s slews into TAU2
    d  = (y2 > 0.0);                                                  // buffer threshold
  end

  // the fixed delay of the buffer and OUT's load, per edge
  always @(posedge d) out_q <= #(T0R_NS) 1'b1;
  always @(negedge d) out_q <= #(T0F_NS) 1'b0;

  // supply qualification: VOK's own rising delay is inside TWAKE
  always @(VDD, VSS) begin
    if (VDD - VSS >= VON) vok = 1'b1;
    else if (VDD - VSS < VOFF) vok = 1'b0;
  end

  assign OUT = (EN === 1'b0 || !vok) ? 1'b0 : (on ? (awake && out_q) : 1'bx);

  // ATEST: the stage-2 output through the test mux, limited to the preamp's swing
  real atd;
  always @* begin
    atd = ATEST_A * yo;
    if (atd >  ATEST_MAX) atd =  ATEST_MAX;
    if (atd < -ATEST_MAX) atd = -ATEST_MAX;
  end
  assign ATP = aen ? ATEST_CM + atd / 2.0 : 0.0;   // open: 0.0 (a real net has no high impedance)
  assign ATN = aen ? ATEST_CM - atd / 2.0 : 0.0;

  // above the operating range: said once
  logic warned = 1'b0;
  always @(VDD, VSS) if ((VDD - VSS > VDD_MAX) && !warned) begin
    $display("zt_comp %m: VDD %.3f V is above the operating range (1.62 to 1.98 V) at %t",
             VDD - VSS, $realtime);
    warned = 1'b1;
  end
endmodule
