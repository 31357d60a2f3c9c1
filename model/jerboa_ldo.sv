// jerboa-rail real-number model

`timescale 1ns / 1ps

`include "jerboa_params.svh"

// Volts, amperes, farads, hertz; time in ns, the state stepping every DT_NS.
// Each parameter comes from the model bench on the extracted core at one corner, and the
// defaults are the set in jerboa_params.svh that the include path finds.
module jerboa_ldo #(
    parameter real OFFSET = `JERBOA_OFFSET,      // relative error of the loop at the trim load
    parameter real STEP = `JERBOA_STEP,          // feedback ratio per code
    parameter real LINE = `JERBOA_LINE,          // dvout/dvin at the trim load, V/V
    parameter real VIN_SET = `JERBOA_VIN_SET,    // supply of OFFSET and STEP
    parameter real I_TRIM = `JERBOA_I_TRIM,      // load of OFFSET and STEP
    parameter real T0 = `JERBOA_T0,              // DC loop gain, V/V
    parameter real G_OUT = `JERBOA_G_OUT,        // output conductance beside the divider
    parameter real F_FIRST = `JERBOA_F_FIRST,    // first-stage pole
    parameter real F_GATE = `JERBOA_F_GATE,      // gate pole
    parameter real VGS_PASS = `JERBOA_VGS_PASS,  // pass VGS at the trim load
    parameter real G_PASS = `JERBOA_G_PASS,      // pass current per volt of VGS, 4.5 to 20 mA
    parameter real ILIM = `JERBOA_ILIM,          // current limit
    parameter real R_LOAD = `JERBOA_R_LOAD,      // load line, resistance at 1.2 V
    parameter real R_SLOPE = `JERBOA_R_SLOPE,    // load line, resistance per volt of output
    parameter real S_LOG = `JERBOA_S_LOG,        // load line, log slope at ample headroom
    parameter real S_HEAD = `JERBOA_S_HEAD,      // load line, log slope added at 1.2 V by lost headroom
    parameter real V_HEAD = `JERBOA_V_HEAD,      // load line, headroom's e-fold in output
    parameter real I_KNEE = `JERBOA_I_KNEE,      // load line, knee of the log
    parameter real RDIV = 83.0e3,                // string of 332 units of 250 Ohm, design value
    parameter real COUT = 0.47e-6,               // the application's output capacitor
    parameter real DT_NS = 10.0
) (
    input real vin,
    input real vref,
    input logic en,
    input logic trim4,
    input logic trim3,
    input logic trim2,
    input logic trim1,
    input logic trim0,
    input real iout,  // load current that the chip draws from vout (not a pin of the macro)
    output real vout
);

  // code 16 taps 249 of the string's 332 units
  localparam real BETA_MID = 249.0 / 332.0;
  localparam real PI = 3.14159265358979;
  localparam real DT = DT_NS * 1.0e-9;
  localparam real A_FIRST = 1.0 - $exp(-2.0 * PI * F_FIRST * DT);
  localparam real A_GATE = 1.0 - $exp(-2.0 * PI * F_GATE * DT);
  // Scale the gate's swing so that the loop gain is T0 and the output pole sits at
  // (G_OUT + 1/RDIV) / COUT, as measured, with G_PASS free to carry the full load. The loop
  // alone then droops by R_LOOP, which the set point gives back so that the settled output
  // follows the load line.
  localparam real K_GATE = T0 * (G_OUT + 1.0 / RDIV) / G_PASS;
  localparam real R_LOOP = 1.0 / ((1.0 + T0) * (G_OUT + 1.0 / RDIV));

  // A part's own offset and step. They start at the parameters; a bench that draws parts sets
  // them before it starts the routine on each part.
  real offset, step;

  real v_state, x_first, x_gate;
  real v_set, v_target, i_line, error, i_pass;
  integer code;

  function automatic real clamp(input real x, input real low, input real high);
    clamp = x < low ? low : (x > high ? high : x);
  endfunction

  // Settled output above the trim-load output, at a load and a trim-load output level. The log
  // is the pass device leaving strong inversion toward the bleeder's current, and it steepens
  // as a low output takes headroom from the first stage.
  function automatic real load_line(input real load, input real level);
    load_line = -(R_LOAD + R_SLOPE * (level - 1.2)) * (load - I_TRIM)
        - (S_LOG + S_HEAD * $exp((1.2 - level) / V_HEAD)) * $ln((load + I_KNEE) / (I_TRIM + I_KNEE));
  endfunction

  wire known = !$isunknown({en, trim4, trim3, trim2, trim1, trim0});

  initial begin
    offset = OFFSET;
    step = STEP;
    v_state = 0.0;
    x_first = 0.0;
    x_gate = 0.0;
    i_pass = 0.0;
  end

  always #(DT_NS) begin
    // divider law, linear in 1/VOUT
    code = {trim4, trim3, trim2, trim1, trim0};
    v_set = vref * (1.0 + offset) / (BETA_MID - step * (code - 16)) + LINE * (vin - VIN_SET);

    // load line, less the droop that the linear loop makes itself
    i_line = clamp(iout, 0.0, ILIM);
    v_target = v_set + load_line(i_line, v_set) + R_LOOP * (i_line - I_TRIM);
    error = v_target - v_state;

    if (known && en) begin
      // first stage and gate, VGS between zero and vin - vout
      x_first = x_first + A_FIRST * (K_GATE * error - x_first);
      x_gate = x_gate + A_GATE * (x_first - x_gate);
      x_first = clamp(x_first, -VGS_PASS, vin - v_state - VGS_PASS);
      x_gate = clamp(x_gate, -VGS_PASS, vin - v_state - VGS_PASS);

      // pass device linearised at the trim point, held by the current limit
      i_pass = clamp(I_TRIM + v_target / RDIV + G_PASS * x_gate + G_OUT * error, 0.0, ILIM);
    end else begin
      // amplifier and pass device off
      x_first = -VGS_PASS;
      x_gate = -VGS_PASS;
      i_pass = 0.0;
    end

    // output node
    v_state = v_state + DT / COUT * (i_pass - iout - v_state / RDIV);
    if (v_state < 0.0) v_state = 0.0;
  end

  assign vout = known ? v_state : 0.0 / 0.0;

endmodule
