`timescale 1ns / 1fs

// one trim measurement on the model, as an ngspice ascii raw file
module model_tone;

  logic [3:0] ph, gn;
  real        rf_amplitude, f_if;
  real        bb_i, bb_q, phase_error_deg, gain_error_db;

  ondquad_model model (
    .ph(ph), .gn(gn), .rf_amplitude(rf_amplitude), .f_if(f_if),
    .bb_i(bb_i), .bb_q(bb_q),
    .phase_error_deg(phase_error_deg), .gain_error_db(gain_error_db)
  );

  string parameters, raw;
  int    phase_code, gain_code, file, points;
  real   stop_ns, step_ns;

  initial begin
    if (!$value$plusargs("parameters=%s", parameters))
      $fatal(1, "model_tone: no +parameters");
    if (!$value$plusargs("raw=%s", raw))
      $fatal(1, "model_tone: no +raw");
    if (!$value$plusargs("ph=%d", phase_code) || phase_code < 0 || phase_code > 15)
      $fatal(1, "model_tone: +ph must be a code from 0 to 15");
    if (!$value$plusargs("gn=%d", gain_code) || gain_code < 0 || gain_code > 15)
      $fatal(1, "model_tone: +gn must be a code from 0 to 15");
    if (!$value$plusargs("f_if=%f", f_if))
      f_if = 5e6;
    if (!$value$plusargs("stop_ns=%f", stop_ns))
      stop_ns = 200.0;
    if (!$value$plusargs("step_ns=%f", step_ns))
      step_ns = 0.5;

    // -30 dBm available from 2 x 50 ohm, half of the source voltage at the pins
    rf_amplitude = 14.14e-3;
    ph = phase_code[3:0];
    gn = gain_code[3:0];
    model.load(parameters);

    points = $rtoi(stop_ns / step_ns + 0.5) + 1;
    file = $fopen(raw, "w");
    if (file == 0)
      $fatal(1, "model_tone: cannot write %s", raw);
    $fdisplay(file, "Title: ondquad model, phase code %0d, gain code %0d", phase_code, gain_code);
    $fdisplay(file, "Date: none");
    $fdisplay(file, "Plotname: Transient Analysis");
    $fdisplay(file, "Flags: real");
    $fdisplay(file, "No. Variables: 5");
    $fdisplay(file, "No. Points: %0d", points);
    $fdisplay(file, "Variables:");
    $fdisplay(file, "\t0\ttime\ttime");
    $fdisplay(file, "\t1\tv(bb_ip)\tvoltage");
    $fdisplay(file, "\t2\tv(bb_in)\tvoltage");
    $fdisplay(file, "\t3\tv(bb_qp)\tvoltage");
    $fdisplay(file, "\t4\tv(bb_qn)\tvoltage");
    $fdisplay(file, "Values:");

    // Each sample is read a quarter grid step after the model updates, so
    // that no read races an update, and is stamped with the update time.
    #(0.25 * model.SAMPLE_NS);
    for (int point = 0; point < points; point++) begin
      #(point == 0 ? 0.0 : step_ns);
      $fdisplay(file, " %0d\t%.12e", point, ($realtime - 0.25 * model.SAMPLE_NS) * 1e-9);
      $fdisplay(file, "\t%.12e", 0.5 * bb_i);
      $fdisplay(file, "\t%.12e", -0.5 * bb_i);
      $fdisplay(file, "\t%.12e", 0.5 * bb_q);
      $fdisplay(file, "\t%.12e", -0.5 * bb_q);
    end
    $fclose(file);
    $display("phase_error_signed_deg = %.6f", phase_error_deg);
    $display("gain_error_signed_db = %.6f", gain_error_db);
    $finish;
  end

endmodule
