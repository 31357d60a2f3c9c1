// jerboa-rail model parameters, corner typical
// Written by benches/model.py (bench model) from simulations of the extracted core, pass
// group and divider. model/typical/jerboa_params.svh is this file from the typical corner,
// copied by make model-typical. Do not edit; run the bench again.
`define JERBOA_OFFSET -7.120433316e-04  // codes 8 and 24 at the trim load, run char
`define JERBOA_STEP 3.005807226e-03  // codes 8 and 24 at the trim load, run char
`define JERBOA_LINE 3.366666667e-04  // code 16 at 3.0 and 3.6 V, run char
`define JERBOA_VIN_SET 3.300000000e+00  // supply of the corner
`define JERBOA_I_TRIM 4.500000000e-03  // trim load of the tester condition
`define JERBOA_T0 4.433708273e+02  // loop gain at the lowest frequency, run loop/small_signal
`define JERBOA_G_OUT 9.167042743e-03  // 2 pi f_out 0.47 uF - 1/RDIV, f_out the loop gain's -3 dB point, run loop/small_signal
`define JERBOA_F_FIRST 3.747572125e+06  // excess phase of the loop gain, run loop/small_signal
`define JERBOA_F_GATE 1.181680313e+08  // excess phase of the loop gain, run loop/small_signal
`define JERBOA_VGS_PASS 1.012394000e+00  // pass VGS at code 16 and the trim load, run char
`define JERBOA_G_PASS 6.438909290e-02  // 15.5 mA over the pass VGS from the trim load to 20 mA, run char
`define JERBOA_ILIM 4.359928000e-02  // settled short of 0.1 Ohm, run char
`define JERBOA_RAMP_SLOPE 1.242605379e+04  // output slope from 20 to 70% of its final value, en raised at 1 uF and 10 mA, run wake
`define JERBOA_RAMP_DELAY 1.213927400e-05  // en to where that slope's line leaves 0 V, run wake
`define JERBOA_RAMP_HEADROOM 9.253996849e-01  // vin less that line at ready's rise, run wake
`define JERBOA_VREF_FLOOR 7.530000000e-01  // falling vref at ready's fall, output held at code 16, run ready
`define JERBOA_READY_RISE 9.510938867e-01  // rising output at ready's rise over the divider law at code 16, runs ready and points
`define JERBOA_READY_FALL 9.027261134e-01  // falling output at ready's fall over the divider law at code 16, runs ready and points
`define JERBOA_R_OFF 2.061542900e+02  // beside RDIV, discharges 1 uF from 1.2 V to 50 mV in the time of the en-low current, run ready
`define JERBOA_VIN_ON 1.152951000e+00  // falling supply where an output held at 0 V draws 1 mA, run ready
