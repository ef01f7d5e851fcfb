`timescale 1ps / 1fs

module bench;

  real inp, inn, out, residue;
  logic track = 0, sample = 0, hold = 0;

  trackhold model (.inp(inp), .inn(inn), .track(track), .sample(sample), .hold(hold), .out(out), .residue(residue));

  localparam real PERIOD_PS = 100000.0;
  localparam real COMMON_V = 0.6;
  localparam real AMPLITUDE_V = 0.25;
  localparam real PI = 3.141592653589793;

  integer samples, cycles, file, index;
  real sample_ps, hold_start_ps, hold_end_ps, frequency;
  string path;

  task automatic drive();
    real phase;
    phase = 2 * PI * frequency * $realtime * 1e-12;
    inp = COMMON_V + AMPLITUDE_V * $sin(phase);
    inn = COMMON_V - AMPLITUDE_V * $sin(phase);
  endtask

  // steps the input up to time end_ps, every step_ps
  task automatic run_to(real end_ps, real step_ps);
    while ($realtime + step_ps < end_ps) begin
      #(step_ps);
      drive();
    end
    #(end_ps - $realtime);
    drive();
  endtask

  initial begin
    if (!$value$plusargs("samples=%d", samples)) $fatal(1, "bench: no +samples=");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "bench: no +cycles=");
    if (!$value$plusargs("sample_ps=%g", sample_ps)) $fatal(1, "bench: no +sample_ps=");
    if (!$value$plusargs("hold_start_ps=%g", hold_start_ps)) $fatal(1, "bench: no +hold_start_ps=");
    if (!$value$plusargs("hold_end_ps=%g", hold_end_ps)) $fatal(1, "bench: no +hold_end_ps=");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "bench: no +out=");
    if (!(sample_ps < hold_start_ps && hold_start_ps < hold_end_ps && hold_end_ps < PERIOD_PS))
      $fatal(1, "bench: phases out of order");
    frequency = cycles / (samples * PERIOD_PS * 1e-12);
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "bench: cannot write %s", path);
    drive();

    for (index = 0; index < samples; index++) begin
      track = 1;
      sample = 1;

      // the bottom plates settle in a few ns, so the input is stepped finely only near the sampling edge;
      // 25 ps steps move the figures by at most 0.001 dB from 10 ps at the five corners, at half the run time
      run_to(index * PERIOD_PS + sample_ps - 8000.0, 1000.0);
      run_to(index * PERIOD_PS + sample_ps, 25.0);
      sample = 0;
      run_to(index * PERIOD_PS + sample_ps + 900.0, 100.0);
      track = 0;

      run_to(index * PERIOD_PS + hold_start_ps, 1000.0);
      hold = 1;
      run_to(index * PERIOD_PS + hold_end_ps, 1000.0);
      hold = 0;
      #1;
      $fdisplay(file, "%.12e %.12e", out, residue);
      run_to((index + 1) * PERIOD_PS, 1000.0);
    end

    $fclose(file);
    $finish;
  end

endmodule
