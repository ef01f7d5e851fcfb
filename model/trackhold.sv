`timescale 1ps / 1fs

// The third harmonic of the transistors comes mostly from vcmi, not from the sampling switch's
// body effect or the amplifier's gain curve. The charge that the sampling network trades with
// vcmi in each track phase is an even function of the signal, so vcmi moves at twice the input
// frequency, and the top-plate switches, whose on-resistance follows vcmi, carry the signal
// current at the sampling instant. The two mix into 3 fin. The switch's Ron(v), the lag of Cb's
// bottom plate, the input node's capacitance, the gain curve and slewing in hold are modelled too,
// each with coefficients that can be set to zero on their own.
module trackhold (
  input real inp,
  input real inn,
  input logic track,
  input logic sample,
  input logic hold,
  output real out,
  output real residue
);

  // parameters, read once from the file named by +parameters=
  real source_ohm, ron_center_v, ron_ohm, ron_ohm_per_v, ron_ohm_per_v2;
  real plate_hz, plate_hz_per_v, plate_hz_per_v2, plate_hz_per_v3, plate_hz_per_v4;
  real ron_ohm_per_lag_v, ron_ohm_per_lag_v2;
  real track_farad, sampling_farad;
  real top_ohm, top_ohm_per_v;
  real vcmi_v, vcmi_level_per_v2, vcmi_cross_per_v2, vcmi_radps;
  real gain_inv0, gain_inv1, gain_inv2, gain_inv3, gain_inv4, beta;
  real loop_ugf_hz, slew_v_per_s;
  real sampled_noise_v, hold_noise_v;
  real input_farad, input_farad_per_v, input_farad_per_v2;

  integer seed;
  logic noise;

  // state: the two bottom plates in track, the held value in hold
  real bottomp, bottomn, slopep, slopen;
  real platep, platen;
  real input_slope, last_input, last_time, last_inp, last_inn;
  real target, hold_start;

  localparam int COUNT = 33;

  function automatic string parameter_name(int index);
    case (index)
      0: return "source_ohm";
      1: return "ron_center_v";
      2: return "ron_ohm";
      3: return "ron_ohm_per_v";
      4: return "ron_ohm_per_v2";
      5: return "plate_hz";
      6: return "plate_hz_per_v";
      7: return "plate_hz_per_v2";
      8: return "plate_hz_per_v3";
      9: return "plate_hz_per_v4";
      10: return "ron_ohm_per_lag_v";
      11: return "ron_ohm_per_lag_v2";
      12: return "track_farad";
      13: return "sampling_farad";
      14: return "top_ohm";
      15: return "top_ohm_per_v";
      16: return "vcmi_v";
      17: return "vcmi_level_per_v2";
      18: return "vcmi_cross_per_v2";
      19: return "vcmi_radps";
      20: return "gain_inv0";
      21: return "gain_inv1";
      22: return "gain_inv2";
      23: return "gain_inv3";
      24: return "gain_inv4";
      25: return "beta";
      26: return "loop_ugf_hz";
      27: return "slew_v_per_s";
      28: return "sampled_noise_v";
      29: return "hold_noise_v";
      30: return "input_farad";
      31: return "input_farad_per_v";
      32: return "input_farad_per_v2";
      default: return "";
    endcase
  endfunction

  // one "name value" line for each parameter; anything else stops the run
  task automatic read_parameters();
    string path, name, rest;
    reg [8*256-1:0] line;
    real value;
    real values [0:COUNT-1];
    bit [COUNT-1:0] seen;
    integer file, index, match, fields;
    seen = 0;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "model: no +parameters= file given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    while ($fgets(line, file)) begin
      fields = $sscanf(line, "%s %g %s", name, value, rest);
      if (fields > 0 && fields != 2) $fatal(1, "model: %s: garbled line %0s", path, line);
      if (fields == 2) begin
        match = -1;
        for (index = 0; index < COUNT; index++) if (name == parameter_name(index)) match = index;
        if (match < 0) $fatal(1, "model: %s: unknown parameter %s", path, name);
        if (seen[match]) $fatal(1, "model: %s: %s given twice", path, name);
        seen[match] = 1;
        values[match] = value;
      end
    end
    $fclose(file);
    for (index = 0; index < COUNT; index++)
      if (!seen[index]) $fatal(1, "model: %s: no %s", path, parameter_name(index));

    source_ohm = values[0];
    ron_center_v = values[1];
    ron_ohm = values[2];
    ron_ohm_per_v = values[3];
    ron_ohm_per_v2 = values[4];
    plate_hz = values[5];
    plate_hz_per_v = values[6];
    plate_hz_per_v2 = values[7];
    plate_hz_per_v3 = values[8];
    plate_hz_per_v4 = values[9];
    ron_ohm_per_lag_v = values[10];
    ron_ohm_per_lag_v2 = values[11];
    track_farad = values[12];
    sampling_farad = values[13];
    top_ohm = values[14];
    top_ohm_per_v = values[15];
    vcmi_v = values[16];
    vcmi_level_per_v2 = values[17];
    vcmi_cross_per_v2 = values[18];
    vcmi_radps = values[19];
    gain_inv0 = values[20];
    gain_inv1 = values[21];
    gain_inv2 = values[22];
    gain_inv3 = values[23];
    gain_inv4 = values[24];
    beta = values[25];
    loop_ugf_hz = values[26];
    slew_v_per_s = values[27];
    sampled_noise_v = values[28];
    hold_noise_v = values[29];
    input_farad = values[30];
    input_farad_per_v = values[31];
    input_farad_per_v2 = values[32];
    if (track_farad <= 0 || sampling_farad <= 0 || beta <= 0 || loop_ugf_hz <= 0 || slew_v_per_s <= 0
        || vcmi_radps <= 0 || sampled_noise_v < 0 || hold_noise_v < 0)
      $fatal(1, "model: %s: a capacitance, beta, bandwidth, slew, frequency or noise is out of range", path);
  endtask

  function automatic real ron(real side);
    real x = side - ron_center_v;
    return ron_ohm + ron_ohm_per_v * x + ron_ohm_per_v2 * x * x;
  endfunction

  // Cb's bottom plate follows the input through a transmission gate of conductance g(x) per farad;
  // the lag behind the input takes as much from the boost
  function automatic real plate_rate(real side);
    real x = side - ron_center_v;
    return plate_hz + x * (plate_hz_per_v + x * (plate_hz_per_v2 + x * (plate_hz_per_v3 + x * plate_hz_per_v4)));
  endfunction

  // the rest of the input node (Cb's plate branch, the wires) draws C(x) dv/dt through the source
  function automatic real input_node(real side, real slope);
    real x = side - ron_center_v;
    return side - source_ohm * (input_farad + x * (input_farad_per_v + x * input_farad_per_v2)) * slope;
  endfunction

  function automatic real ron_lagging(real side, real lag);
    real x = side - ron_center_v;
    return ron(side) + (ron_ohm_per_lag_v + ron_ohm_per_lag_v2 * x) * lag;
  endfunction

  // static inverse gain at differential output v: the input the amplifier needs is v / A(v)
  function automatic real inverse_gain(real v);
    return gain_inv0 + v * (gain_inv1 + v * (gain_inv2 + v * (gain_inv3 + v * gain_inv4)));
  endfunction

  function automatic real inverse_gain_slope(real v);
    return gain_inv1 + v * (2 * gain_inv2 + v * (3 * gain_inv3 + v * 4 * gain_inv4));
  endfunction

  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  initial begin
    read_parameters();
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    noise = $test$plusargs("noise");
    out = 0.0;
    residue = 0.0;
    bottomp = ron_center_v;
    bottomn = ron_center_v;
    slopep = 0.0;
    slopen = 0.0;
    input_slope = 0.0;
    last_input = 0.0;
    last_time = 0.0;
    last_inp = 0.0;
    last_inn = 0.0;
  end

  // the bottom plates leave the outputs, which hold the last sample; Cb's plates start on the input
  always @(posedge track) begin
    bottomp = ron_center_v + out / 2;
    bottomn = ron_center_v - out / 2;
    platep = inp;
    platen = inn;
  end

  // track: each bottom plate charges through the source and the sampling switch, backward Euler
  always @(inp, inn) begin
    real now, step, gp, gn, hp, hn, nodep, noden;
    now = $realtime * 1e-12;
    step = now - last_time;
    if (step > 0) begin
      input_slope = (inp - inn - last_input) / step;
      if (track) begin
        nodep = input_node(inp, (inp - last_inp) / step);
        noden = input_node(inn, (inn - last_inn) / step);
        hp = step * plate_rate(nodep);
        hn = step * plate_rate(noden);
        if (hp <= 0 || hn <= 0) $fatal(1, "model: Cb's plate conductance is not positive at %g V", hp <= 0 ? inp : inn);
        platep = (platep + hp * nodep) / (1 + hp);
        platen = (platen + hn * noden) / (1 + hn);
        gp = step / ((source_ohm + ron_lagging(bottomp, nodep - platep)) * track_farad);
        gn = step / ((source_ohm + ron_lagging(bottomn, noden - platen)) * track_farad);
        slopep = ((bottomp + gp * nodep) / (1 + gp) - bottomp) / step;
        slopen = ((bottomn + gn * noden) / (1 + gn) - bottomn) / step;
        bottomp = bottomp + slopep * step;
        bottomn = bottomn + slopen * step;
      end
    end
    last_input = inp - inn;
    last_inp = inp;
    last_inn = inn;
    last_time = now;
  end

  // sampling instant: the top plates open while they carry Cs dv/dt through a vcmi-dependent ron
  always @(negedge sample) begin
    real level, slope, vcmi, rtop, held, v, error;
    integer step;
    level = inp - inn;
    slope = input_slope / vcmi_radps;
    vcmi = vcmi_v + vcmi_level_per_v2 * (level * level - slope * slope) + vcmi_cross_per_v2 * level * slope;
    rtop = top_ohm + top_ohm_per_v * (vcmi - vcmi_v);
    held = (bottomp - rtop * sampling_farad * slopep) - (bottomn - rtop * sampling_farad * slopen);
    if (noise) held = held + sampled_noise_v * gauss();

    // flip-around: v + v / (beta A(v)) = held, by Newton's method
    v = held;
    for (step = 0; step < 8; step++) begin
      error = v + v * inverse_gain(v) / beta - held;
      v = v - error / (1 + (inverse_gain(v) + v * inverse_gain_slope(v)) / beta);
    end
    target = v;
  end

  always @(posedge hold) hold_start = $realtime * 1e-12;

  // hold: slew from the shorted output at twice the per-side rate, then settle with the loop
  always @(negedge hold) begin
    real elapsed, tau, rate, slewing, v;
    elapsed = $realtime * 1e-12 - hold_start;
    tau = 1.0 / (2 * 3.141592653589793 * loop_ugf_hz);
    rate = 2 * slew_v_per_s;
    slewing = (target > 0 ? target : -target) / rate - tau;
    if (slewing < 0) slewing = 0;
    if (slewing == 0) v = target * (1 - $exp(-elapsed / tau));
    else if (elapsed <= slewing) v = (target > 0 ? rate : -rate) * elapsed;
    else v = target - (target > 0 ? rate : -rate) * tau * $exp(-(elapsed - slewing) / tau);
    residue = v - target;
    if (noise) v = v + hold_noise_v * gauss();
    out = v;
  end

endmodule
