// jerboa-rail model check

`timescale 1ns / 1ps

module jerboa_ldo_tb;
  localparam real VIN = 3.3;
  localparam real VREF = 0.9;
  localparam real TRIM_LOAD = 4.5e-3;
  localparam real LOAD_STEP = 10.0e-3;
  localparam real FULL_LOAD = 20.0e-3;
  localparam real LIGHT_LOAD = 0.2e-3;
  // code 16 taps 249 of the string's 332 units
  localparam real BETA_MID = 249.0 / 332.0;
  localparam real SETTLE_NS = 100.0e3;
  localparam real STILL_NS = 10.0e3;
  localparam real WATCH_NS = 1.0e3;
  localparam real SLOPE_NS = 1.0e3;
  localparam real WAKE_LIMIT_NS = 600.0e3;
  localparam real HOLD_NS = 300.0e3;
  localparam real EDGE_NS = 1.0e3;
  localparam real VREF_RAMP_NS = 1.0e6;
  localparam real VIN_RAMP_NS = 100.0e3;
  localparam real CODE_TOLERANCE_V = 5.0e-6;
  localparam real STILL_TOLERANCE_V = 1.0e-6;
  localparam real LOAD_TOLERANCE = 0.10;
  localparam real LIMIT_TOLERANCE = 0.05;
  localparam real DISCHARGE_TOLERANCE = 0.02;
  localparam real RAMP_TOLERANCE = 0.02;
  localparam real TIME_TOLERANCE_NS = 1.0e3;
  localparam real OVERSHOOT = 0.01;
  localparam real DISCHARGED_V = 50.0e-3;
  // the output moves by at most this much in one model step at the current limit
  localparam real EDGE_TOLERANCE_V = 2.0e-3;

  real vin, vref, iout, vout;
  logic en, ready;
  logic [4:0] code;
  integer checks, failures;
  real v_code16, v_code17, v_loaded, v_start, v_end, slope, expected, t_zero, t_edge;
  real dip, level, elapsed;

  // results of watch_wake
  real wake_leave_ns, wake_ready_ns, wake_within_ns, wake_peak, wake_slope, wake_ready_v;
  bit wake_rose, wake_early;

  jerboa_ldo dut (
      .vin(vin), .vref(vref), .en(en),
      .trim4(code[4]), .trim3(code[3]), .trim2(code[2]), .trim1(code[1]), .trim0(code[0]),
      .iout(iout), .vout(vout), .ready(ready)
  );

  function automatic bit finite(input real x);
    finite = (x == x) && (x - x == 0.0);
  endfunction

  // settled output of the divider law at the trim load
  function automatic real law(input integer c);
    law = vref * (1.0 + dut.OFFSET) / (BETA_MID - dut.STEP * (c - 16)) + dut.LINE * (vin - dut.VIN_SET);
  endfunction

  // output at which ready's comparator switches, rising or falling
  function automatic real threshold(input integer c, input bit rising);
    threshold = (rising ? dut.READY_RISE : dut.READY_FALL) * vref * (1.0 + dut.OFFSET) / (BETA_MID - dut.STEP * (c - 16));
  endfunction

  // time from the ramp's release to the end of the soft start
  function automatic real started_ns(input real supply);
    started_ns = 1.0e9 * (dut.RAMP_DELAY + (supply - dut.RAMP_HEADROOM) / dut.RAMP_SLOPE);
  endfunction

  // time from the ramp's release to the output within 1% of its target
  function automatic real within_ns(input real target);
    within_ns = 1.0e9 * (dut.RAMP_DELAY + 0.99 * target / dut.RAMP_SLOPE);
  endfunction

  function automatic bit near(input real a, input real b, input real tolerance);
    near = (a - b) <= tolerance && (b - a) <= tolerance;
  endfunction

  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("model check FAILED: %s", what);
    end
  endtask

  // Stop at once on an unknown output, since no later reading would mean anything.
  task automatic require_finite(input string where);
    if (!finite(vout) || $isunknown(ready)) begin
      $display("model check FAILED: output %f, ready %b %s at %.3f us", vout, ready, where, $realtime / 1.0e3);
      $fatal(1);
    end
  endtask

  // wait, then return the output once it has stopped moving
  task automatic settle(input string where, output real volts);
    real earlier;
    #(SETTLE_NS - STILL_NS);
    require_finite(where);
    earlier = vout;
    #(STILL_NS);
    require_finite(where);
    volts = vout;
    check((volts - earlier) < STILL_TOLERANCE_V && (earlier - volts) < STILL_TOLERANCE_V,
          $sformatf("output still moving %s: %.9f V then %.9f V", where, earlier, volts));
  endtask

  // falling slope of the output over SLOPE_NS, in V/s
  task automatic falling_slope(output real rate, output real v_mid);
    real first;
    require_finite("at the start of a slope");
    first = vout;
    #(SLOPE_NS);
    require_finite("at the end of a slope");
    rate = (first - vout) / (SLOPE_NS * 1.0e-9);
    v_mid = 0.5 * (first + vout);
  endtask

  // Follow a wake from now, a model step at a time, until ready rises or the limit passes.
  // Times are from now. ready may only rise with the soft start ended and the output above
  // the rising threshold.
  task automatic watch_wake(input real limit_ns, input real target);
    real start, v_back;
    integer n, steps, back;
    start = $realtime;
    wake_rose = 1'b0;
    wake_early = 1'b0;
    wake_leave_ns = -1.0;
    wake_ready_ns = -1.0;
    wake_within_ns = -1.0;
    wake_peak = 0.0;
    wake_slope = 0.0;
    wake_ready_v = 0.0;
    steps = $rtoi(limit_ns / dut.DT_NS);
    back = $rtoi(SLOPE_NS / dut.DT_NS);
    v_back = vout;
    for (n = 1; n <= steps && !wake_rose; n = n + 1) begin
      #(dut.DT_NS);
      require_finite("during a wake");
      if (vout > wake_peak) wake_peak = vout;
      if (wake_leave_ns < 0.0 && vout > 0.0) wake_leave_ns = $realtime - start;
      if (wake_within_ns < 0.0 && vout >= 0.99 * target) wake_within_ns = $realtime - start;
      if (n % back == 0) begin
        if ((vout - v_back) / (SLOPE_NS * 1.0e-9) > wake_slope) wake_slope = (vout - v_back) / (SLOPE_NS * 1.0e-9);
        v_back = vout;
      end
      if (ready === 1'b1) begin
        wake_rose = 1'b1;
        wake_ready_ns = $realtime - start;
        wake_ready_v = dut.v_state;
        if (!dut.started || dut.v_state < threshold(code, 1'b1)) wake_early = 1'b1;
      end
    end
  endtask

  // ready must hold its level for a time, sampled every model step
  task automatic hold_ready(input real span_ns, input bit level, input string where);
    integer n, flips;
    flips = 0;
    for (n = 0; n < $rtoi(span_ns / dut.DT_NS); n = n + 1) begin
      #(dut.DT_NS);
      require_finite(where);
      if (ready !== level) flips = flips + 1;
    end
    check(flips == 0, $sformatf("ready left %b for %0d model steps %s", level, flips, where));
  endtask

  // wait for ready to reach a level, and stop if it does not within the limit
  task automatic wait_ready(input bit level, input real limit_ns, input string where);
    real start;
    start = $realtime;
    while (ready !== level && $realtime - start < limit_ns) #(dut.DT_NS);
    if (ready !== level) begin
      $display("model check FAILED: ready did not go to %b within %.0f us %s", level, limit_ns / 1.0e3, where);
      $fatal(1);
    end
  endtask

  // check a finished wake against the parameters
  task automatic judge_wake(input string what, input real supply, input real target);
    check(wake_rose, $sformatf("%s: ready did not rise within %.0f us", what, WAKE_LIMIT_NS / 1.0e3));
    check(!wake_early, $sformatf("%s: ready rose at %.6f V with the soft start %s", what, wake_ready_v,
                                 dut.started ? "ended" : "running"));
    check(wake_ready_v >= threshold(code, 1'b1),
          $sformatf("%s: ready rose with the output at %.6f V, below its threshold %.6f V", what, wake_ready_v,
                    threshold(code, 1'b1)));
    check(near(wake_ready_ns, started_ns(supply), TIME_TOLERANCE_NS),
          $sformatf("%s: ready rose after %.2f us, the soft start ends after %.2f us", what, wake_ready_ns / 1.0e3,
                    started_ns(supply) / 1.0e3));
    check(near(wake_within_ns, within_ns(target), TIME_TOLERANCE_NS),
          $sformatf("%s: the output came within 1%% after %.2f us, the ramp gives %.2f us", what,
                    wake_within_ns / 1.0e3, within_ns(target) / 1.0e3));
    check(wake_slope <= (1.0 + RAMP_TOLERANCE) * dut.RAMP_SLOPE && wake_slope >= (1.0 - RAMP_TOLERANCE) * dut.RAMP_SLOPE,
          $sformatf("%s: the output rose at up to %.4f V/ms against a ramp of %.4f V/ms", what, 1.0e-3 * wake_slope,
                    1.0e-3 * dut.RAMP_SLOPE));
    check(wake_peak <= (1.0 + OVERSHOOT) * target,
          $sformatf("%s: the output peaked at %.6f V, %.3f%% above %.6f V", what, wake_peak,
                    100.0 * (wake_peak - target) / target, target));
  endtask

  // pull en low and wait until the output has run down to zero
  task automatic power_off(input string where);
    en = 1'b0;
    #(2.0 * SETTLE_NS);
    require_finite(where);
    check(vout == 0.0 && ready === 1'b0,
          $sformatf("%s: with en low the output is %.9f V and ready %b", where, vout, ready));
  endtask

  // watch the output every microsecond
  initial begin
    #1;
    forever begin
      require_finite("on the watch");
      #(WATCH_NS);
    end
  end

  initial begin
    checks = 0;
    failures = 0;
    vin = VIN;
    vref = VREF;
    iout = TRIM_LOAD;
    en = 1'b0;
    code = 5'd16;

    // hold reset
    $display("model check: reset, en low");
    #(STILL_NS);
    require_finite("in reset");
    check(vout == 0.0 && dut.i_pass == 0.0 && ready === 1'b0,
          $sformatf("in reset the output is %.9f V, the pass current %.6e A and ready %b", vout, dut.i_pass, ready));

    // wake from en at code 16
    $display("model check: wake from en at code 16 and the trim load");
    en = 1'b1;
    watch_wake(WAKE_LIMIT_NS, law(16));
    judge_wake("wake from en", VIN, law(16));
    check(near(wake_leave_ns, 1.0e9 * dut.RAMP_DELAY, TIME_TOLERANCE_NS),
          $sformatf("the output leaves 0 V %.2f us after en, the ramp's delay is %.2f us", wake_leave_ns / 1.0e3,
                    1.0e6 * dut.RAMP_DELAY));
    settle("after the wake at code 16", v_code16);
    check(v_code16 - law(16) < CODE_TOLERANCE_V && law(16) - v_code16 < CODE_TOLERANCE_V,
          $sformatf("code 16 settles at %.9f V, the divider law gives %.9f V", v_code16, law(16)));
    check(ready === 1'b1, "ready is low once the wake has settled");

    // step the code from 16 to 17
    $display("model check: code step 16 to 17");
    code = 5'd17;
    settle("at code 17", v_code17);
    expected = law(17) - law(16);
    check(expected > 0.0 && (v_code17 - v_code16) - expected < CODE_TOLERANCE_V
          && expected - (v_code17 - v_code16) < CODE_TOLERANCE_V,
          $sformatf("code 16 to 17 raises the output by %.3f uV, the divider law by %.3f uV",
                    1.0e6 * (v_code17 - v_code16), 1.0e6 * expected));
    code = 5'd16;
    settle("back at code 16", v_code16);
    check(ready === 1'b1, "ready is low after the code steps");

    // step the load from 4.5 to 14.5 mA
    $display("model check: load step 4.5 to 14.5 mA");
    iout = TRIM_LOAD + LOAD_STEP;
    settle("at 14.5 mA", v_loaded);
    expected = LOAD_STEP / (dut.G_OUT * (1.0 + dut.T0));
    check(v_code16 - v_loaded > (1.0 - LOAD_TOLERANCE) * expected
          && v_code16 - v_loaded < (1.0 + LOAD_TOLERANCE) * expected,
          $sformatf("4.5 to 14.5 mA lowers the output by %.4f mV, expected %.4f mV",
                    1.0e3 * (v_code16 - v_loaded), 1.0e3 * expected));

    // raise the load to full load
    $display("model check: full load 20 mA");
    iout = FULL_LOAD;
    settle("at 20 mA", v_loaded);
    expected = (FULL_LOAD - TRIM_LOAD) / (dut.G_OUT * (1.0 + dut.T0));
    check(v_code16 - v_loaded > (1.0 - LOAD_TOLERANCE) * expected
          && v_code16 - v_loaded < (1.0 + LOAD_TOLERANCE) * expected,
          $sformatf("4.5 to 20 mA lowers the output by %.4f mV, expected %.4f mV",
                    1.0e3 * (v_code16 - v_loaded), 1.0e3 * expected));
    iout = TRIM_LOAD;
    settle("back at 4.5 mA", v_code16);
    check(v_code16 - law(16) < CODE_TOLERANCE_V && law(16) - v_code16 < CODE_TOLERANCE_V,
          $sformatf("after the load step code 16 settles at %.9f V, the divider law gives %.9f V",
                    v_code16, law(16)));

    // step the load from 0.2 to 20 mA in 1 us
    $display("model check: load step 0.2 to 20 mA, ready held");
    iout = LIGHT_LOAD;
    settle("at 0.2 mA", v_start);
    dip = v_start;
    for (elapsed = 0.0; elapsed < EDGE_NS; elapsed = elapsed + dut.DT_NS) begin
      #(dut.DT_NS);
      iout = LIGHT_LOAD + (FULL_LOAD - LIGHT_LOAD) * (elapsed + dut.DT_NS) / EDGE_NS;
      if (vout < dip) dip = vout;
      check(ready === 1'b1, $sformatf("ready fell during the load's edge at %.6f V", vout));
    end
    fork
      hold_ready(SETTLE_NS, 1'b1, "after the step to 20 mA");
      for (elapsed = 0.0; elapsed < SETTLE_NS; elapsed = elapsed + dut.DT_NS) begin
        #(dut.DT_NS);
        if (vout < dip) dip = vout;
      end
    join
    check(v_start - dip < (1.0 - dut.READY_FALL) * law(16),
          $sformatf("the load step dips the output by %.3f mV", 1.0e3 * (v_start - dip)));
    $display("model check: the step dips the output by %.3f mV", 1.0e3 * (v_start - dip));
    iout = TRIM_LOAD;
    settle("back at 4.5 mA after the step", v_code16);

    // pull en low under load
    $display("model check: en low at the trim load");
    en = 1'b0;
    #(dut.DT_NS * 10.0);
    check(dut.i_pass == 0.0 && ready === 1'b0,
          $sformatf("with en low the pass current is %.6e A and ready %b", dut.i_pass, ready));
    falling_slope(slope, v_start);
    expected = (iout + v_start / dut.RDIV + v_start / dut.R_OFF) / dut.COUT;
    check(slope > (1.0 - DISCHARGE_TOLERANCE) * expected && slope < (1.0 + DISCHARGE_TOLERANCE) * expected,
          $sformatf("with en low the output falls at %.4f V/ms, expected %.4f V/ms", 1.0e-3 * slope,
                    1.0e-3 * expected));
    #(2.0 * SETTLE_NS);
    require_finite("with en low");
    check(vout == 0.0 && dut.i_pass == 0.0 && ready === 1'b0,
          $sformatf("with en low the output stays at %.9f V, the pass current at %.6e A and ready %b", vout,
                    dut.i_pass, ready));

    // power up again under load
    $display("model check: wake again at the trim load");
    en = 1'b1;
    watch_wake(WAKE_LIMIT_NS, law(16));
    judge_wake("second wake", VIN, law(16));
    settle("after the second wake", v_code16);
    check(v_code16 - law(16) < CODE_TOLERANCE_V && law(16) - v_code16 < CODE_TOLERANCE_V,
          $sformatf("after the second wake code 16 settles at %.9f V, the divider law gives %.9f V",
                    v_code16, law(16)));

    // load the output at twice the current limit
    $display("model check: load of twice the current limit, ready falls");
    t_zero = $realtime;
    iout = 2.0 * dut.ILIM;
    #(SLOPE_NS);
    falling_slope(slope, v_start);
    expected = (iout - dut.ILIM) / dut.COUT;
    check(slope > (1.0 - LIMIT_TOLERANCE) * expected && slope < (1.0 + LIMIT_TOLERANCE) * expected,
          $sformatf("at twice the current limit the output falls at %.4f V/ms, expected %.4f V/ms",
                    1.0e-3 * slope, 1.0e-3 * expected));
    #(SETTLE_NS);
    require_finite("in overload");
    check(vout == 0.0 && ready === 1'b0,
          $sformatf("at twice the current limit the output stays at %.9f V and ready at %b", vout, ready));

    // recover from the overload, with ready rising at its threshold
    $display("model check: recovery at the trim load");
    iout = TRIM_LOAD;
    wait_ready(1'b1, SETTLE_NS, "after the overload");
    level = dut.v_state;
    check(dut.started && level >= threshold(16, 1'b1) && level < threshold(16, 1'b1) + EDGE_TOLERANCE_V,
          $sformatf("after the overload ready rises at %.6f V, its threshold is %.6f V", level, threshold(16, 1'b1)));
    settle("after the overload", v_code16);
    check(v_code16 - law(16) < CODE_TOLERANCE_V && law(16) - v_code16 < CODE_TOLERANCE_V,
          $sformatf("after the overload code 16 settles at %.9f V, the divider law gives %.9f V",
                    v_code16, law(16)));

    // short the output, with ready falling at its threshold within 10 us
    $display("model check: short, ready falls");
    t_zero = $realtime;
    iout = 2.0 * dut.ILIM;
    wait_ready(1'b0, SETTLE_NS, "on the short");
    t_edge = $realtime - t_zero;
    level = dut.v_state;
    check(level <= threshold(16, 1'b0) && level > threshold(16, 1'b0) - EDGE_TOLERANCE_V,
          $sformatf("on the short ready falls at %.6f V, its threshold is %.6f V", level, threshold(16, 1'b0)));
    check(t_edge < 10.0e3, $sformatf("ready falls %.3f us after the short", t_edge / 1.0e3));
    iout = TRIM_LOAD;
    wait_ready(1'b1, SETTLE_NS, "after the short");
    settle("after the short", v_code16);

    // take vref away and bring it back late
    power_off("before vref is taken away");
    $display("model check: vref absent with en high, then arriving late");
    vref = 0.0;
    en = 1'b1;
    fork
      hold_ready(HOLD_NS, 1'b0, "with vref absent");
      begin
        v_end = 0.0;
        for (elapsed = 0.0; elapsed < HOLD_NS; elapsed = elapsed + WATCH_NS) begin
          #(WATCH_NS);
          if (vout > v_end) v_end = vout;
        end
      end
    join
    check(v_end == 0.0 && dut.i_pass == 0.0,
          $sformatf("with vref absent the output reaches %.9f V and the pass current is %.6e A", v_end, dut.i_pass));
    vref = VREF;
    watch_wake(WAKE_LIMIT_NS, law(16));
    judge_wake("vref arriving late", VIN, law(16));
    check(near(wake_leave_ns, 1.0e9 * dut.RAMP_DELAY, TIME_TOLERANCE_NS),
          $sformatf("the output leaves 0 V %.2f us after vref arrived, the ramp's delay is %.2f us",
                    wake_leave_ns / 1.0e3, 1.0e6 * dut.RAMP_DELAY));
    settle("after vref arrived", v_code16);
    check(v_code16 - law(16) < CODE_TOLERANCE_V && law(16) - v_code16 < CODE_TOLERANCE_V,
          $sformatf("after vref arrived code 16 settles at %.9f V, the divider law gives %.9f V", v_code16, law(16)));

    // drop vref below its floor while regulating
    $display("model check: vref below its floor while regulating, then back");
    vref = 0.95 * dut.VREF_FLOOR;
    #(dut.DT_NS * 2.0);
    check(ready === 1'b0 && dut.i_pass == 0.0 && dut.ramp < 0.0,
          $sformatf("with vref below its floor ready is %b, the pass current %.6e A and the ramp %.6f V", ready,
                    dut.i_pass, dut.ramp));
    #(SETTLE_NS);
    vref = VREF;
    watch_wake(WAKE_LIMIT_NS, law(16));
    judge_wake("vref back above its floor", VIN, law(16));
    settle("after vref came back", v_code16);

    // ramp vref slowly with en high
    power_off("before the slow vref");
    $display("model check: vref ramped over 1 ms with en high");
    vref = 0.0;
    en = 1'b1;
    t_zero = -1.0;
    v_end = 0.0;
    for (elapsed = 0.0; elapsed < VREF_RAMP_NS; elapsed = elapsed + WATCH_NS) begin
      #(WATCH_NS);
      vref = VREF * (elapsed + WATCH_NS) / VREF_RAMP_NS;
      if (t_zero < 0.0 && vref >= dut.VREF_FLOOR) t_zero = $realtime;
      if (vref < dut.VREF_FLOOR && vout > v_end) v_end = vout;
      check(vref >= dut.VREF_FLOOR || ready === 1'b0, $sformatf("ready is high with vref at %.4f V", vref));
    end
    check(v_end == 0.0, $sformatf("below the floor the slow vref lets the output reach %.9f V", v_end));
    watch_wake(WAKE_LIMIT_NS, law(16));
    t_edge = $realtime - t_zero;
    check(wake_rose && !wake_early, "the slow vref's wake gives no ready with the soft start ended");
    check(near(t_edge, started_ns(VIN), TIME_TOLERANCE_NS),
          $sformatf("with the slow vref ready rises %.2f us after vref passed its floor, the soft start ends after %.2f us",
                    t_edge / 1.0e3, started_ns(VIN) / 1.0e3));
    settle("after the slow vref", v_code16);
    check(v_code16 - law(16) < CODE_TOLERANCE_V && law(16) - v_code16 < CODE_TOLERANCE_V,
          $sformatf("after the slow vref code 16 settles at %.9f V, the divider law gives %.9f V", v_code16, law(16)));

    // drop en in the middle of a wake
    power_off("before the broken wake");
    $display("model check: en falling during a wake, then raised again");
    en = 1'b1;
    #(0.5 * within_ns(law(16)));
    v_start = vout;
    en = 1'b0;
    #(dut.DT_NS * 2.0);
    check(v_start > 0.0 && ready === 1'b0 && dut.ramp < 0.0 && dut.i_pass == 0.0,
          $sformatf("en falling at %.6f V leaves ready %b, the ramp at %.6f V and the pass current at %.6e A", v_start,
                    ready, dut.ramp, dut.i_pass));
    #(SETTLE_NS);
    en = 1'b1;
    watch_wake(WAKE_LIMIT_NS, law(16));
    judge_wake("wake after the broken one", VIN, law(16));
    settle("after the broken wake", v_code16);

    // ramp vin from zero with en and vref present
    power_off("before the supply ramp");
    $display("model check: vin ramped from zero");
    vin = 0.0;
    en = 1'b1;
    #(SETTLE_NS);
    check(vout == 0.0 && ready === 1'b0, $sformatf("without a supply the output is %.9f V and ready %b", vout, ready));
    v_end = 0.0;
    t_zero = -1.0;
    for (elapsed = 0.0; elapsed < VIN_RAMP_NS; elapsed = elapsed + dut.DT_NS) begin
      #(dut.DT_NS);
      vin = VIN * (elapsed + dut.DT_NS) / VIN_RAMP_NS;
      if (t_zero < 0.0 && vin >= dut.VIN_ON) t_zero = $realtime;
      if (ready !== 1'b0) v_end = vin;
    end
    check(v_end == 0.0, $sformatf("ready is high with vin at %.4f V during its ramp", v_end));
    watch_wake(WAKE_LIMIT_NS, law(16));
    t_edge = $realtime - t_zero;
    check(wake_rose && !wake_early, "the supply ramp's wake gives no ready with the soft start ended");
    check(near(t_edge, started_ns(VIN), 2.0 * TIME_TOLERANCE_NS),
          $sformatf("ready rises %.2f us after vin passed %.3f V, the soft start ends after %.2f us", t_edge / 1.0e3,
                    dut.VIN_ON, started_ns(VIN) / 1.0e3));
    settle("after the supply ramp", v_code16);
    check(v_code16 - law(16) < CODE_TOLERANCE_V && law(16) - v_code16 < CODE_TOLERANCE_V,
          $sformatf("after the supply ramp code 16 settles at %.9f V, the divider law gives %.9f V", v_code16, law(16)));

    // discharge with no load
    $display("model check: discharge with en low and no load");
    iout = 0.0;
    settle("with no load", v_start);
    t_zero = $realtime;
    en = 1'b0;
    while (vout >= DISCHARGED_V && $realtime - t_zero < 5.0 * SETTLE_NS) #(dut.DT_NS);
    t_edge = $realtime - t_zero;
    expected = 1.0e9 * dut.COUT * $ln(v_start / DISCHARGED_V) / (1.0 / dut.R_OFF + 1.0 / dut.RDIV);
    check(t_edge > (1.0 - DISCHARGE_TOLERANCE) * expected && t_edge < (1.0 + DISCHARGE_TOLERANCE) * expected,
          $sformatf("with no load the output falls below 50 mV in %.2f us, expected %.2f us", t_edge / 1.0e3,
                    expected / 1.0e3));
    check(ready === 1'b0, "ready is high while discharging");

    if (failures > 0) begin
      $display("model check FAILED: %0d of %0d checks", failures, checks);
      $fatal(1);
    end
    $display("model check: %0d checks passed", checks);
    $finish;
  end
endmodule
