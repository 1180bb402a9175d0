// tb_zt_comp_modes: the model's own bench, through every mode of the mode table (architecture,
// "Top level") and the wake-up, with the typical parameters (model/params/tt.svh compiled
// first), and the hysteresis at every code. Offset and noise off in dut; their draws are checked
// on other instances:
//   - offset: 200 instances with seeds 1 to 200, the sigma of their offsets against SIGMA_OS_MV;
//   - noise (review FC-7): two instances with the same seed, one fed inputs updated every 10 ps,
//     the other every 500 ps, in observe mode; the input-referred noise read at ATEST every
//     1 ns must be the same in both (the noise is drawn on its own clock, never per update).
// Each check prints "mt ok NAME" or "mt FAIL NAME: why"; the last line is
// "mt failures=N checks=M", then "mt noise fine_uv=... coarse_uv=...".
`timescale 1ns/1ps
module tb_zt_comp_modes;
  localparam real VCM   = 1.05;
  localparam real VTRIP = `ZT_VTRIP_MV * 1e-3;
  localparam real A     = 10.0 ** (`ZT_ATEST_GAIN_DB / 20.0);
  localparam real SETTLE = 30.0;                      // ns after a change before reading OUT

  real vdd, inp, inn, tp, tn, atp, atn;
  logic en, tm1, tm0, hys1, hys0, out;
  int failures = 0, checks = 0;

  zt_comp #(.MISMATCH(1'b0), .NOISE(1'b0)) dut (
    .VDD(vdd), .VSS(0.0), .INP(inp), .INN(inn), .TP(tp), .TN(tn), .ATP(atp), .ATN(atn),
    .EN(en), .TM1(tm1), .TM0(tm0), .HYS1(hys1), .HYS0(hys0), .OUT(out));

  task automatic check(input string name, input bit cond, input string why);
    checks++;
    if (cond) $display("mt ok %s", name);
    else begin
      failures++;
      $display("mt FAIL %s: %s", name, why);
    end
  endtask

  // INP-INN = vin and TP-TN = vt past the trip point, both around VCM
  task automatic drive(input real vin, input real vt);
    inp = VCM + (VTRIP + vin) / 2;  inn = VCM - (VTRIP + vin) / 2;
    tp  = VCM + (VTRIP + vt) / 2;   tn  = VCM - (VTRIP + vt) / 2;
  endtask

  task automatic mode(input logic m1, input logic m0);
    tm1 = m1; tm0 = m0;
  endtask

  // the band of a code of width W (V) on INP/INN, from below: OUT holds inside it at 0.4 W past
  // the trip point each way and switches at 0.6 W, so the width is checked to within 20%
  task automatic band(input logic h1, input logic h0, input real w);
    string code;
    code = $sformatf("hysteresis %b%b", h1, h0);
    hys1 = h1; hys0 = h0;
    drive(-w, 0.05); #SETTLE;
    drive(0.4 * w, -0.05); #SETTLE;
    check({code, ": OUT holds low inside the band"}, out === 1'b0, $sformatf("OUT = %b", out));
    drive(0.6 * w, -0.05); #SETTLE;
    check({code, ": OUT rises past the rising threshold"}, out === 1'b1, $sformatf("OUT = %b", out));
    drive(-0.4 * w, 0.05); #SETTLE;
    check({code, ": OUT holds high inside the band"}, out === 1'b1, $sformatf("OUT = %b", out));
    drive(-0.6 * w, 0.05); #SETTLE;
    check({code, ": OUT falls past the falling threshold"}, out === 1'b0, $sformatf("OUT = %b", out));
  endtask

  // ---- offset draws: 200 instances ----
  localparam int NOS = 200;
  real vos_all[NOS];
  genvar g;
  generate
    for (g = 0; g < NOS; g++) begin : os
      real o_atp, o_atn; logic o_out;
      zt_comp #(.SEED(g + 1), .MISMATCH(1'b1), .NOISE(1'b0)) u (
        .VDD(1.8), .VSS(0.0), .INP(VCM), .INN(VCM), .TP(VCM), .TN(VCM), .ATP(o_atp), .ATN(o_atn),
        .EN(1'b0), .TM1(1'b0), .TM0(1'b0), .HYS1(1'b0), .HYS0(1'b0), .OUT(o_out));
      initial #1 vos_all[g] = u.vos;
    end
  endgenerate

  // ---- noise at two update rates (FC-7): same seed, observe mode ----
  real nf_p, nf_n, nc_p, nc_n, inf_p, inf_n, inc_p, inc_n;
  logic nf_out, nc_out, n_en;
  zt_comp #(.SEED(11), .MISMATCH(1'b0), .NOISE(1'b1)) nfine (
    .VDD(1.8), .VSS(0.0), .INP(inf_p), .INN(inf_n), .TP(VCM), .TN(VCM), .ATP(nf_p), .ATN(nf_n),
    .EN(n_en), .TM1(1'b1), .TM0(1'b1), .HYS1(1'b0), .HYS0(1'b0), .OUT(nf_out));
  zt_comp #(.SEED(11), .MISMATCH(1'b0), .NOISE(1'b1)) ncoarse (
    .VDD(1.8), .VSS(0.0), .INP(inc_p), .INN(inc_n), .TP(VCM), .TN(VCM), .ATP(nc_p), .ATN(nc_n),
    .EN(n_en), .TM1(1'b1), .TM0(1'b1), .HYS1(1'b0), .HYS0(1'b0), .OUT(nc_out));
  // both inputs carry the same slow 1 MHz sine of 1 mV (far below the noise band), each
  // updated at its own rate
  localparam real PI = 3.14159265358979;
  function automatic real sine(input real t);
    return VTRIP + 1e-3 * $sin(2.0 * PI * 1e-3 * t);
  endfunction
  initial begin
    n_en = 1'b0;
    forever begin
      inf_p = VCM + sine($realtime) / 2;  inf_n = VCM - sine($realtime) / 2;
      #0.01;
    end
  end
  initial forever begin
    inc_p = VCM + sine($realtime) / 2;  inc_n = VCM - sine($realtime) / 2;
    #0.5;
  end

  real t_en, t_hi, s, m, sf, sc, ef, ec;
  int n;

  initial begin
    vdd = 1.8; en = 1'b0; mode(1'b0, 1'b0); drive(0.05, 0.05); hys1 = 1'b0; hys0 = 1'b0;
    // power-down: OUT low, ATEST open, whatever the inputs and the mode pins
    #SETTLE;
    check("power-down OUT low, +50 mV", out === 1'b0, $sformatf("OUT = %b", out));
    mode(1'b1, 1'b0); #SETTLE;
    check("power-down ATEST open", atp == 0.0 && atn == 0.0, $sformatf("ATP %f ATN %f", atp, atn));
    mode(1'b1, 1'b1); #SETTLE;
    check("power-down OUT low in TM=11", out === 1'b0, $sformatf("OUT = %b", out));
    // wake-up: EN rises with +10 mV in normal mode; OUT low for TWAKE, then high
    mode(1'b0, 1'b0); drive(0.01, -0.05);
    en = 1'b1; t_en = $realtime;
    #(`ZT_TWAKE_NS - 1.0);
    check("wake-up: OUT low until TWAKE", out === 1'b0, $sformatf("OUT = %b at %.1f ns", out, $realtime - t_en));
    @(posedge out) t_hi = $realtime - t_en;
    check("wake-up: OUT high after TWAKE + delay", t_hi >= `ZT_TWAKE_NS && t_hi < `ZT_TWAKE_NS + 10.0,
          $sformatf("OUT rose %.2f ns after EN, TWAKE %.1f ns", t_hi, `ZT_TWAKE_NS));
    // normal: INP/INN decide, TP/TN ignored; ATEST open
    drive(-0.01, 0.05); #SETTLE;
    check("normal: -10 mV low", out === 1'b0, $sformatf("OUT = %b", out));
    drive(0.01, -0.05); #SETTLE;
    check("normal: +10 mV high", out === 1'b1, $sformatf("OUT = %b", out));
    check("normal: ATEST open", atp == 0.0 && atn == 0.0, $sformatf("ATP %f ATN %f", atp, atn));
    // offset test: TP/TN decide
    mode(1'b0, 1'b1); drive(-0.05, 0.01); #SETTLE;
    check("offset test: TP/TN +10 mV high", out === 1'b1, $sformatf("OUT = %b", out));
    drive(0.05, -0.01); #SETTLE;
    check("offset test: TP/TN -10 mV low", out === 1'b0, $sformatf("OUT = %b", out));
    check("offset test: ATEST open", atp == 0.0 && atn == 0.0, $sformatf("ATP %f ATN %f", atp, atn));
    // gain test: TP/TN decide, ATEST carries A times the input past the trip point
    mode(1'b1, 1'b0); drive(-0.05, 0.002); #SETTLE;
    check("gain test: TP/TN +2 mV high", out === 1'b1, $sformatf("OUT = %b", out));
    check("gain test: ATP-ATN = A x 2 mV", $abs((atp - atn) - A * 0.002) < 1e-3 * A * 0.002,
          $sformatf("ATP-ATN %f V, A x 2 mV %f V", atp - atn, A * 0.002));
    check("gain test: ATEST common mode", $abs((atp + atn) / 2 - `ZT_ATEST_CM_V) < 1e-6,
          $sformatf("%f V", (atp + atn) / 2));
    drive(-0.05, 0.1); #SETTLE;
    check("gain test: ATEST limited", $abs(atp - atn) <= `ZT_ATEST_MAX_V + 1e-9,
          $sformatf("ATP-ATN %f V, limit %f V", atp - atn, `ZT_ATEST_MAX_V));
    // observe: INP/INN decide, ATEST driven by them
    mode(1'b1, 1'b1); drive(0.002, -0.05); #SETTLE;
    check("observe: INP/INN +2 mV high", out === 1'b1, $sformatf("OUT = %b", out));
    check("observe: ATP-ATN = A x 2 mV", $abs((atp - atn) - A * 0.002) < 1e-3 * A * 0.002,
          $sformatf("ATP-ATN %f V", atp - atn));

    // hysteresis: each code's band in normal mode, none at code 00
    mode(1'b0, 1'b0);
    band(1'b0, 1'b1, `ZT_VH01_MV * 1e-3);
    band(1'b1, 1'b0, `ZT_VH10_MV * 1e-3);
    band(1'b1, 1'b1, `ZT_VH11_MV * 1e-3);
    hys1 = 1'b0; hys0 = 1'b0;
    drive(0.4 * `ZT_VH01_MV * 1e-3, -0.05); #SETTLE;
    check("hysteresis 00: OUT rises inside code 01's band", out === 1'b1, $sformatf("OUT = %b", out));
    drive(-0.4 * `ZT_VH01_MV * 1e-3, 0.05); #SETTLE;
    check("hysteresis 00: OUT falls inside code 01's band", out === 1'b0, $sformatf("OUT = %b", out));
    // the same in offset test, on TP/TN
    hys1 = 1'b1; hys0 = 1'b1; mode(1'b0, 1'b1);
    drive(0.05, 0.6 * `ZT_VH11_MV * 1e-3); #SETTLE;
    check("hysteresis 11, offset test: OUT rises past the rising threshold", out === 1'b1,
          $sformatf("OUT = %b", out));
    drive(-0.05, -0.4 * `ZT_VH11_MV * 1e-3); #SETTLE;
    check("hysteresis 11, offset test: OUT holds high inside the band", out === 1'b1,
          $sformatf("OUT = %b", out));
    // EN low clears it: after the wake-up the threshold is the rising one again
    mode(1'b0, 1'b0); drive(0.4 * `ZT_VH11_MV * 1e-3, 0.05); #SETTLE;
    check("hysteresis 11: OUT holds high inside the band before power-down", out === 1'b1,
          $sformatf("OUT = %b", out));
    en = 1'b0; #SETTLE;
    en = 1'b1; #(`ZT_TWAKE_NS + SETTLE);
    check("hysteresis 11: OUT low inside the band after power-down and wake-up", out === 1'b0,
          $sformatf("OUT = %b", out));
    hys1 = 1'b0; hys0 = 1'b0;
    // back to power-down: OUT low at once, ATEST open
    en = 1'b0; #0.1;
    check("EN falls: OUT low", out === 1'b0, $sformatf("OUT = %b", out));
    check("EN falls: ATEST open", atp == 0.0 && atn == 0.0, $sformatf("ATP %f ATN %f", atp, atn));
    // enabled below the operating range: OUT unknown
    vdd = 1.5; en = 1'b1; #SETTLE;
    check("VDD 1.5 V enabled: OUT is X", out === 1'bx, $sformatf("OUT = %b", out));
    // the supply qualification: OUT low below V_off, and on the way up until V_on
    vdd = `ZT_VOFF_V - 0.05; #SETTLE;
    check("VDD below V_off: OUT low", out === 1'b0, $sformatf("OUT = %b", out));
    vdd = (`ZT_VON_V + `ZT_VOFF_V) / 2.0; #SETTLE;
    check("VDD rising between V_off and V_on: OUT low", out === 1'b0, $sformatf("OUT = %b", out));
    vdd = `ZT_VON_V + 0.01; #SETTLE;
    check("VDD just above V_on: OUT is X", out === 1'bx, $sformatf("OUT = %b", out));
    vdd = (`ZT_VON_V + `ZT_VOFF_V) / 2.0; #SETTLE;
    check("VDD falling between V_on and V_off: OUT is X", out === 1'bx, $sformatf("OUT = %b", out));
    vdd = 1.8; en = 1'b0;

    // offsets of the 200 instances
    m = 0.0; foreach (vos_all[i]) m += vos_all[i]; m /= NOS;
    s = 0.0; foreach (vos_all[i]) s += (vos_all[i] - m) ** 2; s = $sqrt(s / (NOS - 1));
    check("offset: sigma of 200 seeds within 15% of SIGMA_OS_MV",
          $abs(s * 1e3 - `ZT_SIGMA_OS_MV) < 0.15 * `ZT_SIGMA_OS_MV,
          $sformatf("sigma %.3f mV, parameter %.3f mV", s * 1e3, `ZT_SIGMA_OS_MV));
    check("offset: mean of 200 seeds within 3 sigma/sqrt(200)",
          $abs(m) < 3.0 * `ZT_SIGMA_OS_MV * 1e-3 / $sqrt(NOS),
          $sformatf("mean %.3f mV", m * 1e3));

    // noise at two update rates: 20 us, ATEST read every 1 ns less the sine
    n_en = 1'b1;
    #(`ZT_TWAKE_NS + 100.0);
    sf = 0.0; sc = 0.0; n = 0;
    repeat (20000) begin
      #1.0;
      ef = (nf_p - nf_n) / A - (sine($realtime) - VTRIP);
      ec = (nc_p - nc_n) / A - (sine($realtime) - VTRIP);
      sf += ef * ef; sc += ec * ec; n++;
    end
    sf = $sqrt(sf / n); sc = $sqrt(sc / n);
    check("noise: the same at 10 ps and 500 ps input updates (within 5%)",
          $abs(sf - sc) < 0.05 * sf, $sformatf("%.1f and %.1f uV rms", sf * 1e6, sc * 1e6));
    check("noise: within 5% of VN_UVRMS", $abs(sf * 1e6 - `ZT_VN_UVRMS) < 0.05 * `ZT_VN_UVRMS,
          $sformatf("%.1f uV rms, parameter %.1f", sf * 1e6, `ZT_VN_UVRMS));
    $display("mt failures=%0d checks=%0d", failures, checks);
    $display("mt noise fine_uv=%.3f coarse_uv=%.3f", sf * 1e6, sc * 1e6);
    $finish;
  end
endmodule
