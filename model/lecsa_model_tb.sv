// Drives the LECSA model with an impulse or a sine and writes one output sample a clock period.
module lecsa_model_tb;
  localparam real PI = 3.14159265358979;

  reg  clk = 0;
  real vin, vcm, vout;

  lecsa_model dut (.clk(clk), .vin(vin), .vcm(vcm), .vout(vout));

  string stimulus, out_path, trace_path;
  integer periods, start, impulse_at, fd, trace_fd, n;
  real amplitude, frequency, period, phase2_vin;
  bit phase2_garbage;

  // OPTIONS
  initial begin
    if (!$value$plusargs("stim=%s", stimulus)) $fatal(1, "lecsa_model_tb: no +stim=impulse|sine");
    if (!(stimulus == "impulse" || stimulus == "sine")) $fatal(1, "lecsa_model_tb: unknown stimulus %s", stimulus);
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "lecsa_model_tb: no +out=FILE");
    if (!$value$plusargs("periods=%d", periods)) $fatal(1, "lecsa_model_tb: no +periods=N");
    if (!$value$plusargs("amp=%f", amplitude)) $fatal(1, "lecsa_model_tb: no +amp=V");
    if (!$value$plusargs("vcm=%f", vcm)) $fatal(1, "lecsa_model_tb: no +vcm=V");
    if (!$value$plusargs("start=%d", start)) start = 0;
    if (!$value$plusargs("impulse_at=%d", impulse_at)) impulse_at = 0;
    if (stimulus == "sine" && !$value$plusargs("freq=%f", frequency))
      $fatal(1, "lecsa_model_tb: a sine needs +freq=HZ");
    if (!$value$plusargs("period=%f", period)) period = 1e-6;
    phase2_garbage = $value$plusargs("phase2_vin=%f", phase2_vin);

    fd = $fopen(out_path, "w");
    if (fd == 0) $fatal(1, "lecsa_model_tb: cannot write %s", out_path);
    trace_fd = 0;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_fd = $fopen(trace_path, "w");
      if (trace_fd == 0) $fatal(1, "lecsa_model_tb: cannot write %s", trace_path);
    end
    vin = vcm;
  end

  // STATE TRACE
  // +trace=FILE writes the period, the phase that has just ended, the three OTA outputs and
  // the three virtual grounds after every edge, about vcm.
  task automatic trace(input integer period_index, input integer phase);
    if (trace_fd != 0)
      $fdisplay(trace_fd, "%0d %0d %.15e %.15e %.15e %.15e %.15e %.15e", period_index, phase,
                dut.vo[1], dut.vo[2], dut.vo[3], dut.vg[1], dut.vg[2], dut.vg[3]);
  endtask

  // CLOCK AND STIMULUS
  // One period is 1000 time units: phase 1 while clk is high, then phase 2. The input is set
  // early in phase 1, and period n's output is taken just after the rising edge that ends its
  // phase 2, where the next stage samples it.
  initial begin
    #1;
    for (n = 0; n <= start + periods; n = n + 1) begin
      clk = 1;
      #1 if (n > start) begin
        $fdisplay(fd, "%.12e", vout - vcm);
        trace(n - start - 1, 2);
      end
      if (n < start + periods) begin
        if (stimulus == "impulse")
          vin = vcm + ((n == start + impulse_at) ? amplitude : 0.0);
        else
          vin = vcm + amplitude * $sin(2.0 * PI * frequency * period * (n - start));
        #498 clk = 0;
        #1 begin
          if (phase2_garbage) vin = phase2_vin;
          if (n >= start) trace(n - start, 1);
        end
        #500;
      end
    end
    $fclose(fd);
    if (trace_fd != 0) $fclose(trace_fd);
    $finish;
  end
endmodule
