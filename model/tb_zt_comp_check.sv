// tb_zt_comp_check: the model's side of the model bench (model/bench.tcl). The same
// stimuli as the transistors' decks benches/model_tr.sp and benches/model_wake.sp, relative to
// the model's own trip point, with the instance's offset and noise off (the transistor runs have
// neither): 100 mV steps with 200 ps edges ending 2, 5, 10, 20 and 50 mV past the trip point,
// rising and falling; a 0.1 mV/ns ramp up and down through it, then 1 mV/ns and 0.05 mV/ns
// ones; the wake-up from power-down; the 10 mV steps from a settled input, each edge (as
// benches/model_check.sp); a 0.01 mV/ns ramp up and down through the band at code 00, then 11.
// The inputs are updated every UPDATE_NS, as a chip's real-number nets would be.
// Prints "md ..." lines that the script reads, and "md done" last.
`timescale 1ns/1ps
module tb_zt_comp_check #(parameter real UPDATE_NS = 0.01);
  real vdd, inp, inn, tp, tn, atp, atn, vd;
  logic en, tm1, tm0, hys1, hys0, out;
  localparam real VCM    = 1.05;
  localparam real VTRIP  = `ZT_VTRIP_MV * 1e-3;
  localparam real HSLOPE = 1e-5;                          // hysteresis ramp, V/ns
  localparam real HSPAN  = `ZT_VH11_MV * 0.5e-3 + 1e-3;   // its ends, 1 mV past both thresholds
  localparam real SETTLE_NS = 10.0 * `ZT_TZ_NS;            // hold ahead of the settled steps

  zt_comp #(.MISMATCH(1'b0), .NOISE(1'b0)) dut (
    .VDD(vdd), .VSS(0.0), .INP(inp), .INN(inn), .TP(tp), .TN(tn), .ATP(atp), .ATN(atn),
    .EN(en), .TM1(tm1), .TM0(tm0), .HYS1(hys1), .HYS0(hys0), .OUT(out));

  // the piecewise-linear vd of benches/model_tr.sp, relative to the trip point (ns, V)
  localparam int NP = 56;
  real pt[NP] = '{0, 10, 10.2, 30, 30.2, 40, 40.2, 60,
                  60.2, 70, 70.2, 90, 90.2, 100, 100.2, 120,
                  120.2, 130, 130.2, 150, 150.2, 160, 160.2, 180,
                  180.2, 190, 190.2, 210, 210.2, 220, 220.2, 240,
                  240.2, 250, 250.2, 270, 270.2, 280, 280.2, 300,
                  300.2, 320, 520, 540, 740, 760, 780, 800, 820, 840,
                  850, 860, 1060, 1080, 1280, 1300};
  real pv[NP] = '{-0.098, -0.098, 0.002, 0.002, 0.098, 0.098, -0.002, -0.002,
                  -0.095, -0.095, 0.005, 0.005, 0.095, 0.095, -0.005, -0.005,
                  -0.09, -0.09, 0.01, 0.01, 0.09, 0.09, -0.01, -0.01,
                  -0.08, -0.08, 0.02, 0.02, 0.08, 0.08, -0.02, -0.02,
                  -0.05, -0.05, 0.05, 0.05, 0.05, 0.05, -0.05, -0.05,
                  -0.01, -0.01, 0.01, 0.01, -0.01, -0.01, 0.01, 0.01, -0.01, -0.01,
                  -0.005, -0.005, 0.005, 0.005, -0.005, -0.005};

  function automatic real pwl(input real t);
    for (int i = 0; i < NP - 1; i++)
      if (t >= pt[i] && t < pt[i+1])
        return pv[i] + (pv[i+1] - pv[i]) * (t - pt[i]) / (pt[i+1] - pt[i]);
    return pv[NP-1];
  endfunction

  // the settled rising step, relative to the trip point: it crosses at 10.18 ns
  function automatic real settled_pwl(input real t);
    if (t < 10.0)  return -0.09;
    if (t < 10.2)  return -0.09 + 0.1 * (t - 10.0) / 0.2;
    return 0.01;
  endfunction

  // the time at which the PWL crosses the trip point going up (dir 1) or down (dir 0) after t0
  function automatic real crossing(input real t0, input bit dir);
    for (int i = 0; i < NP - 1; i++)
      if (pt[i+1] > t0 && (dir ? (pv[i] <= 0.0 && pv[i+1] > 0.0) : (pv[i] >= 0.0 && pv[i+1] < 0.0)))
        return pt[i] + (pt[i+1] - pt[i]) * (0.0 - pv[i]) / (pv[i+1] - pv[i]);
    return -1.0;
  endfunction

  // OUT's edges, in order
  real t_rise[0:63], t_fall[0:63];
  int  n_rise = 0, n_fall = 0;
  always @(posedge out) if (n_rise < 64) begin t_rise[n_rise] = $realtime; n_rise++; end
  always @(negedge out) if (n_fall < 64) begin t_fall[n_fall] = $realtime; n_fall++; end

  function automatic real first_rise_after(input real t0);
    for (int i = 0; i < n_rise; i++) if (t_rise[i] > t0) return t_rise[i];
    return -1.0;
  endfunction
  function automatic real first_fall_after(input real t0);
    for (int i = 0; i < n_fall; i++) if (t_fall[i] > t0) return t_fall[i];
    return -1.0;
  endfunction

  real t, tw0, tr, tf, tup;
  int k;
  int vods[5] = '{2, 5, 10, 20, 50};

  initial begin
    vdd = 1.8; en = 1'b1; tm1 = 1'b0; tm0 = 1'b0; hys1 = 1'b0; hys0 = 1'b0;
    tp = VCM; tn = VCM;
    // the model's trip point is its parameter (offset and noise off)
    $display("md trip_mv=%.6f", `ZT_VTRIP_MV);
    // steps and ramps: the model wakes first (its wake-up time is run at time 0 here)
    vd = VTRIP + pwl(0.0); inp = VCM + vd / 2; inn = VCM - vd / 2;
    #(`ZT_TWAKE_NS + 50.0);
    tw0 = $realtime;
    for (t = 0.0; t <= 1300.0; t += UPDATE_NS) begin
      vd  = VTRIP + pwl(t);
      inp = VCM + vd / 2;
      inn = VCM - vd / 2;
      #(UPDATE_NS);
    end
    for (k = 0; k < 5; k++) begin
      tr = first_rise_after(tw0 + 60.0 * k + 10.0) - (tw0 + crossing(60.0 * k + 10.0, 1'b1));
      tf = first_fall_after(tw0 + 60.0 * k + 40.0) - (tw0 + crossing(60.0 * k + 40.0, 1'b0));
      $display("md step vod_mv=%0d rise_ns=%.6f fall_ns=%.6f", vods[k], tr, tf);
    end
    tr = first_rise_after(tw0 + 300.0);
    tf = first_fall_after(tw0 + 530.0);
    $display("md ramp rise_mv=%.6f fall_mv=%.6f",
             (tr < 0.0) ? -1.0 : pwl(tr - tw0) * 1e3, (tf < 0.0) ? -1.0 : -pwl(tf - tw0) * 1e3);
    tr = first_rise_after(tw0 + 750.0);
    tf = first_fall_after(tw0 + 790.0);
    $display("md fastramp rise_mv=%.6f fall_mv=%.6f",
             (tr < 0.0) ? -1.0 : pwl(tr - tw0) * 1e3, (tf < 0.0) ? -1.0 : -pwl(tf - tw0) * 1e3);
    tr = first_rise_after(tw0 + 850.0);
    tf = first_fall_after(tw0 + 1070.0);
    $display("md slowramp rise_mv=%.6f fall_mv=%.6f",
             (tr < 0.0) ? -1.0 : pwl(tr - tw0) * 1e3, (tf < 0.0) ? -1.0 : -pwl(tf - tw0) * 1e3);
    // wake-up: power-down 1 us with vd 10 mV past the trip point, then EN rises
    vd = VTRIP + 0.01; inp = VCM + vd / 2; inn = VCM - vd / 2;
    en = 1'b0;
    #1000.0;
    en = 1'b1;
    tw0 = $realtime;
    #2000.0;
    tr = first_rise_after(tw0);
    $display("md wake ns=%.6f", (tr < 0.0) ? -1.0 : tr - tw0);

    // the 10 mV steps from a settled input: 90 mV below the trip point for SETTLE_NS, then
    // 100 mV up (the tpd bench's rising step); then the mirror, falling
    for (k = 0; k < 2; k++) begin
      vd = VTRIP + ((k == 0) ? -0.09 : 0.09); inp = VCM + vd / 2; inn = VCM - vd / 2;
      #(SETTLE_NS);
      tw0 = $realtime;
      for (t = 0.0; t <= 20.0; t += UPDATE_NS) begin
        vd  = VTRIP + ((k == 0) ? 1.0 : -1.0) * settled_pwl(t);
        inp = VCM + vd / 2;
        inn = VCM - vd / 2;
        #(UPDATE_NS);
      end
      if (k == 0) tr = first_rise_after(tw0 + 10.0) - (tw0 + 10.18);
      else        tf = first_fall_after(tw0 + 10.0) - (tw0 + 10.18);
    end
    $display("md settled vod_mv=10 rise_ns=%.6f fall_ns=%.6f", tr, tf);

    // hysteresis: the input past the trip point at OUT's edges, code 00 then 11. The ramp's
    // lag is the width that code 00 shows, and the script takes it off code 11's.
    tup = 2.0 * HSPAN / HSLOPE;
    for (k = 0; k < 2; k++) begin
      {hys1, hys0} = (k == 0) ? 2'b00 : 2'b11;
      vd = VTRIP - HSPAN; inp = VCM + vd / 2; inn = VCM - vd / 2;
      #50.0;
      tw0 = $realtime;
      for (t = 0.0; t <= 2.0 * tup; t += UPDATE_NS) begin
        vd  = VTRIP + ((t < tup) ? -HSPAN + HSLOPE * t : HSPAN - HSLOPE * (t - tup));
        inp = VCM + vd / 2;
        inn = VCM - vd / 2;
        #(UPDATE_NS);
      end
      tr = first_rise_after(tw0);
      tf = first_fall_after(tw0 + tup);
      if (tr < 0.0 || tf < 0.0 || tr > tw0 + tup)
        $display("md hyst code=%0d%0d rise_mv=none fall_mv=none", hys1, hys0);
      else
        $display("md hyst code=%0d%0d rise_mv=%.6f fall_mv=%.6f", hys1, hys0,
                 (-HSPAN + HSLOPE * (tr - tw0)) * 1e3, (HSPAN - HSLOPE * (tf - tw0 - tup)) * 1e3);
    end
    $display("md done");
    $finish;
  end
endmodule
