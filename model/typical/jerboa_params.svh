// jerboa-rail model parameters, corner typical
// Written by benches/model.py (bench model) from simulations of the extracted core, pass
// group and divider. model/typical/jerboa_params.svh is this file from the typical corner,
// copied by make model-typical. Do not edit; run the bench again.
`define JERBOA_OFFSET -7.120433316e-04  // codes 8 and 24 at the trim load, run char
`define JERBOA_STEP 3.005807226e-03  // codes 8 and 24 at the trim load, run char
`define JERBOA_LINE 3.366666667e-04  // code 16 at 3.0 and 3.6 V, run char
`define JERBOA_VIN_SET 3.300000000e+00  // supply of the corner
`define JERBOA_I_TRIM 4.500000000e-03  // trim load of the tester condition
`define JERBOA_T0 4.433709326e+02  // loop gain at the lowest frequency, run loop/small_signal
`define JERBOA_G_OUT 9.167048276e-03  // 2 pi f_out 0.47 uF - 1/RDIV, f_out the loop gain's -3 dB point, run loop/small_signal
`define JERBOA_F_FIRST 3.747572125e+06  // excess phase of the loop gain, run loop/small_signal
`define JERBOA_F_GATE 1.181680313e+08  // excess phase of the loop gain, run loop/small_signal
`define JERBOA_VGS_PASS 1.012394000e+00  // pass VGS at code 16 and the trim load, run char
`define JERBOA_G_PASS 6.438909290e-02  // 15.5 mA over the pass VGS from the trim load to 20 mA, run char
`define JERBOA_ILIM 4.359928000e-02  // settled short of 0.1 Ohm, run char
`define JERBOA_R_LOAD 1.192455297e-01  // load-line law on codes 0, 4, 8, 16 and 31, run line
`define JERBOA_R_SLOPE 1.641257982e-01  // load-line law on codes 0, 4, 8, 16 and 31, run line
`define JERBOA_S_LOG 4.664578802e-04  // load-line law on codes 0, 4, 8, 16 and 31, run line
`define JERBOA_S_HEAD 1.357308787e-05  // load-line law on codes 0, 4, 8, 16 and 31, run line
`define JERBOA_V_HEAD 2.041737945e-02  // load-line law on codes 0, 4, 8, 16 and 31, run line
`define JERBOA_I_KNEE 7.038822279e-05  // load-line law, code 16 from 0 to 20 mA, run line
