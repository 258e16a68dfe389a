`timescale 1ns / 1ps

module ec_channel_model #(
  parameter real STEP_MV       = 0.52,
  parameter real THRESHOLD_MV  = 2.0,
  parameter real HYSTERESIS_MV = 0.2,
  parameter real TRIM_TAU_NS   = 60.0,
  parameter real NOISE_TAU_NS  = 20.0,
  parameter real SHAPING_NS    = 20.0,
  parameter real TIME_STEP_NS  = 5.0
) (
  input  logic       pd,
  input  logic       cal,
  input  logic [5:0] trim,
  output logic       comp
);

  // set by the bench
  real offset_mv    = 0.0;
  real noise_mv     = 0.02;
  real charge_fc    = 4.0;
  real gain_mv_fc   = 1.0;
  real dead_ns      = 100.0;
  int  mean_wait_ns = 100;
  bit  pulses_on    = 1'b1;
  int  noise_seed   = 11;
  int  pulse_seed   = 23;

  // pulses that reached the comparator, and those that arrived with Rin open or powered down
  int pulses  = 0;
  int blocked = 0;

  real trim_mv  = 0.0;
  real noise    = 0.0;
  real input_mv = 0.0;
  real starts[$];

  function automatic real gauss();
    return $dist_normal(noise_seed, 0, 1_000_000) / 1.0e6;
  endfunction

  // CR-RC shaping of each pulse, peak at SHAPING_NS
  function automatic real shaped(real now);
    real sum = 0.0;
    real t;
    while (starts.size() > 0 && now - starts[0] > 15.0 * SHAPING_NS) void'(starts.pop_front());
    foreach (starts[index]) begin
      t = (now - starts[index]) / SHAPING_NS;
      sum += charge_fc * gain_mv_fc * t * $exp(1.0 - t);
    end
    return sum;
  endfunction

  // detector: Poisson arrivals after a dead time, so each pulse makes its own comparator edge;
  // Rin is open while cal is high, so those pulses never reach the comparator
  initial begin
    forever begin
      #(dead_ns + $dist_exponential(pulse_seed, mean_wait_ns));
      if (pulses_on) begin
        if (pd !== 1'b0 || cal !== 1'b0) begin
          blocked++;
        end else begin
          starts.push_back($realtime);
          pulses++;
        end
      end
    end
  end

  // comparator: against vbl with the half-step while cal is high, against vth with
  // hysteresis while counting; the trim settles with TRIM_TAU_NS, and a higher code
  // lowers the offset seen at the comparator
  real follow, correlation, target, difference;

  initial begin
    follow      = 1.0 - $exp(-TIME_STEP_NS / TRIM_TAU_NS);
    correlation = $exp(-TIME_STEP_NS / NOISE_TAU_NS);
    comp        = 1'b0;
    forever begin
      #(TIME_STEP_NS);
      noise = correlation * noise + $sqrt(1.0 - correlation * correlation) * noise_mv * gauss();
      if ($isunknown(trim) || $isunknown(cal)) begin
        comp = 1'bx;
      end else begin
        target   = (trim - 31.5 - (cal ? 0.5 : 0.0)) * STEP_MV;
        trim_mv += follow * (target - trim_mv);
        input_mv = cal ? 0.0 : shaped($realtime);
        difference = input_mv + offset_mv - trim_mv + noise - (cal ? 0.0 : THRESHOLD_MV);
        if (pd !== 1'b0)
          comp = 1'b0;
        else if (cal)
          comp = difference > 0.0;
        else
          comp = difference > (comp ? -HYSTERESIS_MV : HYSTERESIS_MV) / 2.0;
      end
    end
  end

endmodule
