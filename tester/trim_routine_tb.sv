// jerboa-rail trim routine check

`timescale 1ns / 1ps

module trim_routine_tb;
  localparam real VIN = 3.3;
  localparam real VREF = 0.9;
  localparam real LOAD = 4.5e-3;
  localparam real TARGET_V = 1.2;
  localparam real VERIFY_PCT = 0.25;
  // code 16 taps 249 of the string's 332 units
  localparam real BETA_MID = 249.0 / 332.0;
  localparam real RESET_NS = 10.0e3;
  localparam real WATCH_NS = 1.0e3;
  localparam real POLL_NS = 1.0e3;
  // a part takes about 350 polls
  localparam int POLL_LIMIT = 2000;
  localparam int PARTS = 37;

  // Each part is the code, in 1/VOUT terms, that would give exactly TARGET_V. Half codes and
  // their neighbours at both ends and in the middle, and parts beyond the reach of 0 to 31.
  real exact_codes[PARTS] = '{
      -4.0, -1.5, -0.7, -0.5, -0.3,
      0.0, 0.45, 0.5, 0.55, 1.45, 1.5, 1.55,
      7.5, 8.0, 11.2, 15.45, 15.5, 15.55, 16.0, 16.45, 16.5, 16.55, 20.7, 24.0, 24.5,
      29.45, 29.5, 29.55, 30.45, 30.5, 30.55, 31.0, 31.3, 31.5,
      31.7, 33.0, 36.0
  };

  real vin, vref, iout, vout;
  logic en, start, comp, done, miss;
  logic [4:0] trim, code;
  logic [15:0] dac;
  real lsb_v, exact_code, offset, best_error, chosen_error, error_v, reading_v;
  int p, c, nearest, polls, failures, misses;
  bit expect_miss, either, part_ok;
  string verdict;

  jerboa_ldo dut (
      .vin(vin), .vref(vref), .en(en),
      .trim4(trim[4]), .trim3(trim[3]), .trim2(trim[2]), .trim1(trim[1]), .trim0(trim[0]),
      .iout(iout), .vout(vout)
  );

  trim_routine routine (
      .start(start), .comp(comp), .trim(trim), .dac(dac), .done(done), .miss(miss), .code(code)
  );

  assign comp = vout > routine.DAC_FULL_V * dac / (2.0 ** routine.DAC_BITS - 1.0);

  function automatic bit finite(input real x);
    finite = (x == x) && (x - x == 0.0);
  endfunction

  // settled output of a part at code c, from the divider law
  function automatic real law(input real part_offset, input integer c);
    law = VREF * (1.0 + part_offset) / (BETA_MID - dut.STEP * (c - 16))
        + dut.LINE * (VIN - dut.VIN_SET)
        - (LOAD - dut.I_TRIM) / (dut.G_OUT * (1.0 + dut.T0) + 1.0 / dut.RDIV);
  endfunction

  // offset of a part whose output is TARGET_V at a fractional code
  function automatic real offset_of(input real x);
    real core_v;
    core_v = TARGET_V - dut.LINE * (VIN - dut.VIN_SET)
           + (LOAD - dut.I_TRIM) / (dut.G_OUT * (1.0 + dut.T0) + 1.0 / dut.RDIV);
    offset_of = core_v * (BETA_MID - dut.STEP * (x - 16.0)) / VREF - 1.0;
  endfunction

  function automatic real distance(input real a, input real b);
    distance = a > b ? a - b : b - a;
  endfunction

  task automatic fail(input string what);
    failures = failures + 1;
    part_ok = 1'b0;
    $display("tester check FAILED: part %0d (exact code %.2f): %s", p + 1, exact_code, what);
  endtask

  // watch the output every microsecond
  initial begin
    #1;
    forever begin
      if (!finite(vout)) begin
        $display("tester check FAILED: output %f is not a finite number at %.3f us", vout, $realtime / 1.0e3);
        $fatal(1);
      end
      #(WATCH_NS);
    end
  end

  initial begin
    vin = VIN;
    vref = VREF;
    iout = LOAD;
    en = 1'b0;
    start = 1'b0;
    failures = 0;
    misses = 0;
    lsb_v = routine.DAC_FULL_V / (2.0 ** routine.DAC_BITS - 1.0);

    // hold reset, then power up
    #(RESET_NS);
    en = 1'b1;

    for (p = 0; p < PARTS; p = p + 1) begin
      exact_code = exact_codes[p];
      offset = offset_of(exact_code);
      part_ok = 1'b1;

      // draw the part and trim it
      dut.offset = offset;
      dut.step = dut.STEP;
      start = 1'b1;
      polls = 0;
      #(POLL_NS);
      while (done !== 1'b1 && polls < POLL_LIMIT) begin
        #(POLL_NS);
        polls = polls + 1;
      end
      start = 1'b0;
      if (done !== 1'b1) begin
        $display("tester check FAILED: part %0d (exact code %.2f): the routine did not finish in %0d polls",
                 p + 1, exact_code, POLL_LIMIT);
        $fatal(1);
      end
      // Test each signal on its own: Icarus 13 reports a concatenation of known bits as unknown here.
      if ($isunknown(code) || $isunknown(miss)) begin
        $display("tester check FAILED: part %0d (exact code %.2f): unknown result, code %b miss %b",
                 p + 1, exact_code, code, miss);
        $fatal(1);
      end

      // find the nearest code by the divider law
      nearest = 0;
      best_error = distance(law(offset, 0), TARGET_V);
      for (c = 1; c < 32; c = c + 1) begin
        error_v = distance(law(offset, c), TARGET_V);
        if (error_v < best_error) begin
          nearest = c;
          best_error = error_v;
        end
      end

      // Accept either verdict within two voltmeter steps of the verify limit, where the
      // reading's rounding decides it.
      expect_miss = best_error > VERIFY_PCT / 100.0 * TARGET_V;
      either = distance(best_error, VERIFY_PCT / 100.0 * TARGET_V) < 2.0 * lsb_v;

      // judge the reading, the code and the verdict
      reading_v = law(offset, 8);
      if (distance(routine.v_first, reading_v) > lsb_v)
        fail($sformatf("code 8 reads %.6f V, the divider law gives %.6f V", routine.v_first, reading_v));
      chosen_error = distance(law(offset, code), TARGET_V);
      if (chosen_error > best_error + 2.0 * lsb_v)
        fail($sformatf("code %0d is %.4f%% off, the nearest code %0d %.4f%%", code,
                       100.0 * chosen_error / TARGET_V, nearest, 100.0 * best_error / TARGET_V));
      if (!either && expect_miss && miss !== 1'b1)
        fail($sformatf("no miss, but the nearest code %0d is %.4f%% off", nearest, 100.0 * best_error / TARGET_V));
      if (!either && !expect_miss && miss !== 1'b0)
        fail($sformatf("listed as a miss, but code %0d is %.4f%% off", nearest, 100.0 * best_error / TARGET_V));
      if (part_ok && miss === 1'b1) misses = misses + 1;

      verdict = miss ? "miss" : "trimmed";
      if (!part_ok) verdict = {verdict, ", WRONG"};
      $display("tester check: part %0d exact %.2f code %0d nearest %0d error %.4f%% nearest %.4f%% %s",
               p + 1, exact_code, code, nearest, 100.0 * chosen_error / TARGET_V,
               100.0 * best_error / TARGET_V, verdict);
    end

    if (failures > 0) begin
      $display("tester check FAILED: %0d faults in %0d parts", failures, PARTS);
      $fatal(1);
    end
    $display("tester check: %0d parts, %0d misses as expected", PARTS, misses);
    $finish;
  end
endmodule
