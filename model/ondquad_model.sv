`timescale 1ns / 1fs

// Phasors are held as 64-bit real bit patterns, real part first, because
// Icarus has no unpacked structs.
package complex_pkg;

  typedef logic [127:0] complex_t;

  function automatic complex_t cplx(input real re_part, input real im_part);
    return {$realtobits(re_part), $realtobits(im_part)};
  endfunction

  function automatic real re(input complex_t z);
    return $bitstoreal(z[127:64]);
  endfunction

  function automatic real im(input complex_t z);
    return $bitstoreal(z[63:0]);
  endfunction

  function automatic complex_t add(input complex_t a, input complex_t b);
    return cplx(re(a) + re(b), im(a) + im(b));
  endfunction

  function automatic complex_t sub(input complex_t a, input complex_t b);
    return cplx(re(a) - re(b), im(a) - im(b));
  endfunction

  function automatic complex_t mul(input complex_t a, input complex_t b);
    return cplx(re(a) * re(b) - im(a) * im(b), re(a) * im(b) + im(a) * re(b));
  endfunction

  function automatic complex_t scale(input complex_t a, input real k);
    return cplx(k * re(a), k * im(a));
  endfunction

  function automatic complex_t conj(input complex_t a);
    return cplx(re(a), -im(a));
  endfunction

  function automatic complex_t cexp(input complex_t a);
    return cplx($exp(re(a)) * $cos(im(a)), $exp(re(a)) * $sin(im(a)));
  endfunction

  function automatic real magnitude(input complex_t a);
    return $sqrt(re(a) * re(a) + im(a) * im(a));
  endfunction

  function automatic real degrees(input complex_t a);
    return $atan2(im(a), re(a)) * 180.0 / 3.14159265358979323846;
  endfunction

  // into (-180, 180]
  function automatic real wrap(input real angle);
    real wrapped;
    wrapped = angle;
    while (wrapped > 180.0) wrapped = wrapped - 360.0;
    while (wrapped <= -180.0) wrapped = wrapped + 360.0;
    return wrapped;
  endfunction

endpackage

// ondquad from its characterised laws: the lo phasors at the mixer tail
// gates, squared into 2.4 GHz tail currents, differenced per mixer and
// converted with the rf tone to I and Q baseband
module ondquad_model
  import complex_pkg::*;
#(
  parameter real SAMPLE_NS = 0.05
) (
  input  logic [3:0] ph,
  input  logic [3:0] gn,
  input  real        rf_amplitude,
  input  real        f_if,
  output real        bb_i,
  output real        bb_q,
  output real        phase_error_deg,
  output real        gain_error_db
);

  localparam int P0 = 0, P45 = 1, P90 = 2, P135 = 3;
  localparam real PI = 3.14159265358979323846;

  // lo terms: base phasor at codes 0 and 0, then the natural log of its
  // change a phase code step and a gain code step
  localparam int BASE = 0, PHASE = 1, GAIN = 2;

  // Q conversion terms: base, bit 0, bit 1, a unit of bits 2 and 3, code squared
  localparam int BIT0 = 1, BIT1 = 2, UPPER = 3, SQUARE = 4;

  complex_t lo [0:3][0:2];
  complex_t mixer_i;
  complex_t mixer_q [0:4];
  bit       given_lo [0:3][0:2];
  bit       given_i;
  bit       given_q [0:4];
  bit       loaded;

  complex_t p [0:3];
  complex_t tail [0:3];
  complex_t difference_i, difference_q;
  complex_t conversion_q;
  complex_t baseband_i, baseband_q;

  task automatic set_lo(input int phase, input int term, input real re_part, input real im_part);
    lo[phase][term] = cplx(re_part, im_part);
    given_lo[phase][term] = 1;
  endtask

  task automatic set_mixer_i(input real re_part, input real im_part);
    mixer_i = cplx(re_part, im_part);
    given_i = 1;
  endtask

  task automatic set_mixer_q(input int term, input real re_part, input real im_part);
    mixer_q[term] = cplx(re_part, im_part);
    given_q[term] = 1;
  endtask

  // every parameter given, then the outputs follow
  task automatic ready;
    for (int phase = 0; phase < 4; phase++)
      for (int term = 0; term < 3; term++)
        if (!given_lo[phase][term])
          $fatal(1, "ondquad_model: lo phasor %0d term %0d not given", phase, term);
    if (!given_i)
      $fatal(1, "ondquad_model: I mixer conversion not given");
    for (int term = 0; term < 5; term++)
      if (!given_q[term])
        $fatal(1, "ondquad_model: Q mixer conversion term %0d not given", term);
    loaded = 1;
  endtask

  function automatic int lo_term(input string name);
    if (name == "base") return BASE;
    if (name == "phase") return PHASE;
    if (name == "gain") return GAIN;
    return -1;
  endfunction

  function automatic int mixer_term(input string name);
    if (name == "base") return BASE;
    if (name == "bit0") return BIT0;
    if (name == "bit1") return BIT1;
    if (name == "upper") return UPPER;
    if (name == "square") return SQUARE;
    return -1;
  endfunction

  // lines "lo PHASE TERM RE IM", "mixer_i RE IM" and "mixer_q TERM RE IM"
  task automatic load(input string path);
    int file, count, phase, term;
    string kind, name, line;
    real re_part, im_part;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "ondquad_model: cannot open %s", path);
    while ($fgets(line, file)) begin
      if (line.len() < 2 || line[0] == "#")
        continue;
      count = $sscanf(line, "%s", kind);
      if (kind == "lo") begin
        count = $sscanf(line, "%s %d %s %f %f", kind, phase, name, re_part, im_part);
        term = lo_term(name);
        if (count != 5 || phase < 0 || phase > 3 || term < 0)
          $fatal(1, "ondquad_model: %s: bad line '%s'", path, line);
        set_lo(phase, term, re_part, im_part);
      end else if (kind == "mixer_i") begin
        count = $sscanf(line, "%s %f %f", kind, re_part, im_part);
        if (count != 3)
          $fatal(1, "ondquad_model: %s: bad line '%s'", path, line);
        set_mixer_i(re_part, im_part);
      end else if (kind == "mixer_q") begin
        count = $sscanf(line, "%s %s %f %f", kind, name, re_part, im_part);
        term = mixer_term(name);
        if (count != 4 || term < 0)
          $fatal(1, "ondquad_model: %s: bad line '%s'", path, line);
        set_mixer_q(term, re_part, im_part);
      end else begin
        $fatal(1, "ondquad_model: %s: unknown line '%s'", path, line);
      end
    end
    $fclose(file);
    ready();
  endtask

  function automatic complex_t phasor(input int phase, input logic [3:0] phase_code, input logic [3:0] gain_code);
    return mul(lo[phase][BASE], cexp(add(scale(lo[phase][PHASE], real'(phase_code)), scale(lo[phase][GAIN], real'(gain_code)))));
  endfunction

  function automatic complex_t gain_trimmed(input logic [3:0] code);
    complex_t sum;
    sum = mixer_q[BASE];
    if (code[0])
      sum = add(sum, mixer_q[BIT0]);
    if (code[1])
      sum = add(sum, mixer_q[BIT1]);
    sum = add(sum, scale(mixer_q[UPPER], 4 * code[2] + 8 * code[3]));
    return add(sum, scale(mixer_q[SQUARE], real'(code) * real'(code)));
  endfunction

  always @(ph, gn, rf_amplitude, loaded) begin
    if (^{ph, gn} === 1'bx) begin
      phase_error_deg = 0.0 / 0.0;
      gain_error_db = 0.0 / 0.0;
    end else if (loaded) begin
      for (int phase = 0; phase < 4; phase++) begin
        p[phase] = phasor(phase, ph, gn);

        // 2.4 GHz part of v^2 for v = |P| cos(wt + arg P)
        tail[phase] = scale(mul(p[phase], p[phase]), 0.5);
      end

      difference_i = sub(tail[P0], tail[P90]);
      difference_q = sub(tail[P45], tail[P135]);
      conversion_q = gain_trimmed(gn);

      // the rf tone lies above 4 f_lo, so baseband follows rf times the conjugate lo
      baseband_i = scale(mul(mixer_i, conj(difference_i)), rf_amplitude);
      baseband_q = scale(mul(conversion_q, conj(difference_q)), rf_amplitude);

      phase_error_deg = wrap(degrees(baseband_q) - degrees(baseband_i) - 90.0);
      gain_error_db = 20.0 * $log10(magnitude(baseband_q) / magnitude(baseband_i));
    end
  end

  // baseband waveforms on a fixed time grid, once the parameters are in
  initial begin
    wait (loaded);
    forever begin
      bb_i = magnitude(baseband_i) * $cos(2.0 * PI * f_if * $realtime * 1e-9 + degrees(baseband_i) * PI / 180.0);
      bb_q = magnitude(baseband_q) * $cos(2.0 * PI * f_if * $realtime * 1e-9 + degrees(baseband_q) * PI / 180.0);
      #(SAMPLE_NS);
    end
  end

endmodule
