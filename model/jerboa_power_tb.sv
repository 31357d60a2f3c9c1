// jerboa-rail model power figures

`timescale 1ns / 1ps

// Runs the cases of the model bench's transistor runs on the model and prints each figure as
// "model_figure NAME VALUE": the wake from en at 1 uF and 10 mA, ready's thresholds on slow
// pulls of the output, the discharge of 1 uF with no load, and ready's fall on a short of
// 0.1 Ohm at 0.47 uF and the trim load. Edges fall half a model step after a model step.
module jerboa_power_tb;
  parameter real VIN = 3.3;
  parameter real VREF = 0.9;
  parameter real EN_NS = 10.0e3;
  parameter real WAKE_NS = 340.0e3;
  parameter real FINAL_NS = 20.0e3;
  parameter real WAKE_COUT = 1.0e-6;
  parameter real WAKE_LOAD = 10.0e-3;
  parameter real TRIM_LOAD = 4.5e-3;
  parameter real PULL = 1.0e-3;
  parameter real DISCHARGED_V = 50.0e-3;
  parameter real SHORT_OHM = 0.1;
  parameter real SHORT_EDGE_NS = 1.0e3;
  parameter real LIMIT_NS = 2.0e6;

  localparam real DT_NS = 10.0;
  localparam int SAMPLES = $rtoi(WAKE_NS / DT_NS);

  real vin, vref, iout, vout, iout_short, vout_short;
  logic en, ready, en_short, ready_short;
  logic [4:0] code;
  real trace[SAMPLES];
  real start, final_v, peak, within_ns, ready_ns, level, conductance;
  integer n, count;

  jerboa_ldo #(.COUT(WAKE_COUT)) dut (
      .vin(vin), .vref(vref), .en(en),
      .trim4(code[4]), .trim3(code[3]), .trim2(code[2]), .trim1(code[1]), .trim0(code[0]),
      .iout(iout), .vout(vout), .ready(ready)
  );

  jerboa_ldo shorted (
      .vin(vin), .vref(vref), .en(en_short),
      .trim4(code[4]), .trim3(code[3]), .trim2(code[2]), .trim1(code[1]), .trim0(code[0]),
      .iout(iout_short), .vout(vout_short), .ready(ready_short)
  );

  task automatic fail(input string reason);
    begin
      $display("model_error %s", reason);
      $fatal(1);
    end
  endtask

  // step until ready reaches a level, or fail at the limit
  task automatic wait_ready(input bit level, input string where);
    real begun;
    begun = $realtime;
    while (ready !== level && $realtime - begun < LIMIT_NS) #(DT_NS);
    if (ready !== level) fail($sformatf("ready did not go to %b %s", level, where));
  endtask

  initial begin
    vin = VIN;
    vref = VREF;
    code = 5'd16;
    iout = WAKE_LOAD;
    en = 1'b0;
    iout_short = TRIM_LOAD;
    en_short = 1'b1;
    #(EN_NS + 0.5 * DT_NS);

    // wake from en, one sample a model step
    start = $realtime;
    en = 1'b1;
    ready_ns = -1.0;
    for (n = 0; n < SAMPLES; n = n + 1) begin
      #(DT_NS);
      trace[n] = vout;
      if (ready_ns < 0.0 && ready === 1'b1) ready_ns = $realtime - start;
    end
    if (ready_ns < 0.0) fail("ready did not rise in the wake");
    final_v = 0.0;
    count = $rtoi(FINAL_NS / DT_NS);
    for (n = SAMPLES - count; n < SAMPLES; n = n + 1) final_v = final_v + trace[n] / count;
    peak = 0.0;
    within_ns = -1.0;
    for (n = 0; n < SAMPLES; n = n + 1) begin
      if (trace[n] > peak) peak = trace[n];
      if (within_ns < 0.0 && trace[n] >= 0.99 * final_v) within_ns = (n + 1) * DT_NS;
    end
    $display("model_figure wake_us %.6f", within_ns / 1.0e3);
    $display("model_figure ready_after_us %.6f", ready_ns / 1.0e3);
    $display("model_figure overshoot_pct %.6f", 100.0 * (peak - final_v) / final_v);

    // pull the output down past ready's fall, then let it rise past ready's rise
    iout = dut.ILIM + PULL;
    wait_ready(1'b0, "on the slow pull down");
    level = dut.v_state;
    $display("model_figure fall_v %.9f", level);
    iout = dut.ILIM - PULL;
    wait_ready(1'b1, "on the slow rise");
    level = dut.v_state;
    $display("model_figure rise_v %.9f", level);

    // discharge 1 uF with no load
    iout = 0.0;
    #(WAKE_NS);
    start = $realtime;
    en = 1'b0;
    while (vout >= DISCHARGED_V && $realtime - start < LIMIT_NS) #(DT_NS);
    if (vout >= DISCHARGED_V) fail("the output did not discharge");
    $display("model_figure discharge_ms %.6f", ($realtime - start) / 1.0e6);

    // short the other instance through 0.1 Ohm with a 1 us edge
    if (ready_short !== 1'b1) fail("the shorted instance is not ready");
    start = $realtime;
    ready_ns = -1.0;
    while (ready_ns < 0.0 && $realtime - start < LIMIT_NS) begin
      conductance = ($realtime - start) >= SHORT_EDGE_NS ? 1.0 / SHORT_OHM
                  : ($realtime - start) / SHORT_EDGE_NS / SHORT_OHM;
      iout_short = TRIM_LOAD + conductance * vout_short;
      #(DT_NS);
      if (ready_short === 1'b0) ready_ns = $realtime - start;
    end
    if (ready_ns < 0.0) fail("ready did not fall on the short");
    $display("model_figure short_ready_us %.6f", ready_ns / 1.0e3);
    $finish;
  end
endmodule
