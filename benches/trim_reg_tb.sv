`timescale 1ns / 1ps

module trim_reg_tb;

  // rst_n starts high, so the codes are unknown until its first falling edge
  logic       load = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] ph = 4'd0;
  logic [3:0] gn = 4'd0;
  logic [3:0] ph_q, gn_q;

  real rf_amplitude = 14.14e-3;
  real f_if = 5e6;
  real bb_i, bb_q, phase_error_deg, gain_error_db;

  int failures = 0;

  trim_reg dut (
    .load(load), .rst_n(rst_n), .ph(ph), .gn(gn), .ph_q(ph_q), .gn_q(gn_q)
  );

  ondquad_model #(.SAMPLE_NS(10.0)) model (
    .ph(ph_q), .gn(gn_q), .rf_amplitude(rf_amplitude), .f_if(f_if),
    .bb_i(bb_i), .bb_q(bb_q),
    .phase_error_deg(phase_error_deg), .gain_error_db(gain_error_db)
  );

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %.3f ns: %s", $realtime, message);
  endtask

  task automatic expect_codes(input logic [3:0] phase_code, input logic [3:0] gain_code, input string step);
    // Each output is tested alone because Icarus 13 can report a known
    // concatenation as unknown inside an automatic task.
    if ($isunknown(ph_q) || $isunknown(gn_q))
      fail($sformatf("%s: unknown output, ph_q %b gn_q %b", step, ph_q, gn_q));
    else if (ph_q !== phase_code || gn_q !== gain_code)
      fail($sformatf("%s: ph_q %0d gn_q %0d, expected %0d %0d", step, ph_q, gn_q, phase_code, gain_code));
  endtask

  // pins change with load low and high, and only the rising edge takes them
  task automatic capture(input logic [3:0] phase_code, input logic [3:0] gain_code);
    ph = phase_code;
    gn = gain_code;
    #5 load = 1'b1;
    #5 expect_codes(phase_code, gain_code, "load rising");
    ph = ~phase_code;
    gn = ~gain_code;
    #5 expect_codes(phase_code, gain_code, "pins moved, load high");
    load = 1'b0;
    #5 expect_codes(phase_code, gain_code, "load falling");
    ph = gain_code;
    gn = phase_code;
    #5 expect_codes(phase_code, gain_code, "pins moved, load low");
  endtask

  // Ideal plant by the design rules, with code 8 nominal for both trims. C and
  // S have equal amplitude at 1.2 GHz and S lags C by 90 degrees, P0 = C,
  // P90 = S, P135 = S - C and P45 = C + S. Each phase step turns P45 by
  // 0.6 degree toward S, and each gain step adds 0.15 dB at code 8 to a Q
  // mixer against an I mixer of 1.
  localparam real LO_VOLTS = 0.3;
  localparam real PHASE_STEP = 0.6 * 3.14159265358979323846 / 180.0;
  localparam real GAIN_STEP = 10.0 ** (0.15 / 20.0) - 1.0;

  task automatic set_ideal_plant;
    model.set_lo(0, 0, LO_VOLTS, 0.0);
    model.set_lo(1, 0, LO_VOLTS * $cos(8 * PHASE_STEP) + LO_VOLTS * $sin(8 * PHASE_STEP),
                 LO_VOLTS * $sin(8 * PHASE_STEP) - LO_VOLTS * $cos(8 * PHASE_STEP));
    model.set_lo(2, 0, 0.0, -LO_VOLTS);
    model.set_lo(3, 0, -LO_VOLTS, -LO_VOLTS);
    for (int phase = 0; phase < 4; phase++) begin
      model.set_lo(phase, 1, 0.0, phase == 1 ? -PHASE_STEP : 0.0);
      model.set_lo(phase, 2, 0.0, 0.0);
    end
    model.set_mixer_i(1.0, 0.0);
    model.set_mixer_q(0, 1.0 - 8 * GAIN_STEP, 0.0);
    model.set_mixer_q(1, GAIN_STEP, 0.0);
    model.set_mixer_q(2, 2 * GAIN_STEP, 0.0);
    model.set_mixer_q(3, GAIN_STEP, 0.0);
    model.set_mixer_q(4, 0.0, 0.0);
    model.ready();
  endtask

  // each code through the register, then the model's figure must rise
  task automatic sweep(input bit phase_trim);
    real figure, last;
    string name;
    name = phase_trim ? "phase" : "gain";
    for (int code = 0; code < 16; code++) begin
      ph = phase_trim ? code : 4'd8;
      gn = phase_trim ? 4'd8 : code;
      #5 load = 1'b1;
      #5 load = 1'b0;
      #5 expect_codes(ph, gn, $sformatf("%s sweep", name));
      figure = phase_trim ? phase_error_deg : gain_error_db;
      if (phase_error_deg != phase_error_deg || gain_error_db != gain_error_db)
        fail($sformatf("%s code %0d: model output is NaN", name, code));
      else if (code > 0 && !(figure > last))
        fail($sformatf("%s code %0d: %s error %.4f, not above %.4f at the code below", name, code, name, figure, last));
      last = figure;
    end
  endtask

  initial begin
    set_ideal_plant();

    // first reset, asynchronous
    #10 rst_n = 1'b0;
    #1ps expect_codes(8, 8, "first reset");

    // reset low holds 8 whatever load and the pins do
    ph = 4'd3;
    gn = 4'd12;
    #5 expect_codes(8, 8, "pins moved, reset low");
    load = 1'b1;
    #5 expect_codes(8, 8, "load rising, reset low");
    ph = 4'd10;
    gn = 4'd5;
    #5 expect_codes(8, 8, "pins moved, reset low, load high");

    // release with load high, then low
    rst_n = 1'b1;
    #5 expect_codes(8, 8, "reset rising, load high");
    load = 1'b0;
    #5 expect_codes(8, 8, "load falling after reset");

    capture(4'd3, 4'd12);
    capture(4'd10, 4'd5);
    capture(4'd15, 4'd0);
    capture(4'd0, 4'd15);
    capture(4'd6, 4'd9);

    // reset with load low acts at once
    rst_n = 1'b0;
    #1ps expect_codes(8, 8, "reset falling, load low");
    ph = 4'd1;
    gn = 4'd14;
    #5 rst_n = 1'b1;
    #5 expect_codes(8, 8, "reset rising, load low");

    // reset with load high acts at once
    capture(4'd7, 4'd2);
    load = 1'b1;
    #5 rst_n = 1'b0;
    #1ps expect_codes(8, 8, "reset falling, load high");
    #5 load = 1'b0;
    #5 rst_n = 1'b1;
    #5 expect_codes(8, 8, "reset released");

    sweep(1'b1);
    sweep(1'b0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
