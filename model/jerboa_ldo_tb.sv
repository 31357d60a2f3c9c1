// jerboa-rail model check

`timescale 1ns / 1ps

module jerboa_ldo_tb;
  localparam real VIN = 3.3;
  localparam real VREF = 0.9;
  localparam real TRIM_LOAD = 4.5e-3;
  localparam real LOAD_STEP = 10.0e-3;
  localparam real FULL_LOAD = 20.0e-3;
  // code 16 taps 249 of the string's 332 units
  localparam real BETA_MID = 249.0 / 332.0;
  localparam real SETTLE_NS = 100.0e3;
  localparam real STILL_NS = 10.0e3;
  localparam real WATCH_NS = 1.0e3;
  localparam real SLOPE_NS = 1.0e3;
  localparam real CODE_TOLERANCE_V = 5.0e-6;
  localparam real STILL_TOLERANCE_V = 1.0e-6;
  localparam real LIMIT_TOLERANCE = 0.05;
  localparam real DISCHARGE_TOLERANCE = 0.02;

  real vin, vref, iout, vout;
  logic en;
  logic [4:0] code;
  integer checks, failures;
  real v_code16, v_code17, v_loaded, v_start, v_end, slope, expected;

  jerboa_ldo dut (
      .vin(vin), .vref(vref), .en(en),
      .trim4(code[4]), .trim3(code[3]), .trim2(code[2]), .trim1(code[1]), .trim0(code[0]),
      .iout(iout), .vout(vout)
  );

  function automatic bit finite(input real x);
    finite = (x == x) && (x - x == 0.0);
  endfunction

  // settled output of the divider law at the trim load
  function automatic real law(input integer c);
    law = VREF * (1.0 + dut.OFFSET) / (BETA_MID - dut.STEP * (c - 16)) + dut.LINE * (VIN - dut.VIN_SET);
  endfunction

  // settled output at a load, by the load-line law
  function automatic real loaded(input integer c, input real load);
    real level;
    level = law(c);
    loaded = level - (dut.R_LOAD + dut.R_SLOPE * (level - 1.2)) * (load - TRIM_LOAD)
        - (dut.S_LOG + dut.S_HEAD * $exp((1.2 - level) / dut.V_HEAD))
        * $ln((load + dut.I_KNEE) / (TRIM_LOAD + dut.I_KNEE));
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
    if (!finite(vout)) begin
      $display("model check FAILED: output %f is not a finite number %s at %.3f us", vout, where, $realtime / 1.0e3);
      $fatal(1);
    end
  endtask

  // compare a settled output with the load-line law
  task automatic check_loaded(input integer c, input real volts, input string where);
    expected = loaded(c, iout);
    check(volts - expected < CODE_TOLERANCE_V && expected - volts < CODE_TOLERANCE_V,
          $sformatf("code %0d %s settles at %.9f V, the load-line law gives %.9f V", c, where, volts, expected));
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
    check(vout == 0.0 && dut.i_pass == 0.0,
          $sformatf("in reset the output is %.9f V and the pass current %.6e A", vout, dut.i_pass));

    // power up at code 16
    $display("model check: power-up at code 16 and the trim load");
    en = 1'b1;
    settle("after power-up at code 16", v_code16);
    check(v_code16 - law(16) < CODE_TOLERANCE_V && law(16) - v_code16 < CODE_TOLERANCE_V,
          $sformatf("code 16 settles at %.9f V, the divider law gives %.9f V", v_code16, law(16)));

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

    // step the load from 4.5 to 14.5 mA
    $display("model check: load step 4.5 to 14.5 mA");
    iout = TRIM_LOAD + LOAD_STEP;
    settle("at 14.5 mA", v_loaded);
    check_loaded(16, v_loaded, "at 14.5 mA");

    // raise the load to full load
    $display("model check: full load 20 mA");
    iout = FULL_LOAD;
    settle("at 20 mA", v_loaded);
    check_loaded(16, v_loaded, "at 20 mA");
    check(v_code16 - v_loaded > 1.0e-3, $sformatf("4.5 to 20 mA lowers the output by only %.4f mV",
                                                  1.0e3 * (v_code16 - v_loaded)));

    // drop the load to none
    $display("model check: no load at code 16");
    iout = 0.0;
    settle("at no load", v_loaded);
    check_loaded(16, v_loaded, "at no load");
    check(v_loaded - v_code16 > 1.0e-3, $sformatf("4.5 to 0 mA raises the output by only %.4f mV",
                                                  1.0e3 * (v_loaded - v_code16)));

    // no load at code 0, reached with the trim load because the output falls slowly with none
    $display("model check: no load at code 0");
    iout = TRIM_LOAD;
    code = 5'd0;
    settle("at code 0", v_loaded);
    iout = 0.0;
    settle("at code 0 and no load", v_loaded);
    check_loaded(0, v_loaded, "at code 0 and no load");
    code = 5'd16;
    iout = TRIM_LOAD;
    settle("back at 4.5 mA", v_code16);
    check(v_code16 - law(16) < CODE_TOLERANCE_V && law(16) - v_code16 < CODE_TOLERANCE_V,
          $sformatf("after the load steps code 16 settles at %.9f V, the divider law gives %.9f V",
                    v_code16, law(16)));

    // pull en low under load
    $display("model check: en low at the trim load");
    en = 1'b0;
    #(dut.DT_NS * 10.0);
    check(dut.i_pass == 0.0, $sformatf("with en low the pass current is %.6e A", dut.i_pass));
    falling_slope(slope, v_start);
    expected = (iout + v_start / dut.RDIV) / dut.COUT;
    check(slope > (1.0 - DISCHARGE_TOLERANCE) * expected && slope < (1.0 + DISCHARGE_TOLERANCE) * expected,
          $sformatf("with en low the output falls at %.4f V/ms, expected %.4f V/ms", 1.0e-3 * slope,
                    1.0e-3 * expected));
    #(2.0 * SETTLE_NS);
    require_finite("with en low");
    check(vout == 0.0 && dut.i_pass == 0.0,
          $sformatf("with en low the output stays at %.9f V and the pass current at %.6e A", vout, dut.i_pass));

    // power up again under load
    $display("model check: power-up again at the trim load");
    en = 1'b1;
    settle("after the second power-up", v_code16);
    check(v_code16 - law(16) < CODE_TOLERANCE_V && law(16) - v_code16 < CODE_TOLERANCE_V,
          $sformatf("after the second power-up code 16 settles at %.9f V, the divider law gives %.9f V",
                    v_code16, law(16)));

    // load the output at twice the current limit
    $display("model check: load of twice the current limit");
    iout = 2.0 * dut.ILIM;
    #(SLOPE_NS);
    falling_slope(slope, v_start);
    expected = (iout - dut.ILIM) / dut.COUT;
    check(slope > (1.0 - LIMIT_TOLERANCE) * expected && slope < (1.0 + LIMIT_TOLERANCE) * expected,
          $sformatf("at twice the current limit the output falls at %.4f V/ms, expected %.4f V/ms",
                    1.0e-3 * slope, 1.0e-3 * expected));
    #(SETTLE_NS);
    require_finite("in overload");
    check(vout == 0.0, $sformatf("at twice the current limit the output stays at %.9f V", vout));

    // recover from the overload
    $display("model check: recovery at the trim load");
    iout = TRIM_LOAD;
    settle("after the overload", v_code16);
    check(v_code16 - law(16) < CODE_TOLERANCE_V && law(16) - v_code16 < CODE_TOLERANCE_V,
          $sformatf("after the overload code 16 settles at %.9f V, the divider law gives %.9f V",
                    v_code16, law(16)));

    if (failures > 0) begin
      $display("model check FAILED: %0d of %0d checks", failures, checks);
      $fatal(1);
    end
    $display("model check: %0d checks passed", checks);
    $finish;
  end
endmodule
