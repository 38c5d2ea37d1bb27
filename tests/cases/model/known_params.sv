`timescale 1ps / 1fs

// Known model parameters for the model tests, a different value for every edge and range
package lna_model_params_known;
    localparam real GAIN_HIGH_DB = 20.0;
    localparam real GAIN_LOW_DB = 6.0;
    localparam real PHASE_HIGH_DEG = -150.0;
    localparam real PHASE_LOW_DEG = 100.0;
    localparam real NF_HIGH_DB = 2.0;
    localparam real NF_LOW_DB = 8.0;
    localparam real S11_HIGH_DB = -15.0;
    localparam real S11_LOW_DB = -9.0;
    localparam real S11_PHASE_HIGH_DEG = 30.0;
    localparam real S11_PHASE_LOW_DEG = -60.0;
    localparam real TO_LOW_DELAY = 3.0e-9;
    localparam real TO_LOW_TAU = 2.0e-9;
    localparam real TO_HIGH_DELAY = 1.0e-9;
    localparam real TO_HIGH_TAU = 0.5e-9;
    localparam real RESTART = 200.0e-9;
endpackage

package lna_model_iip3_known;
    localparam real IIP3_HIGH_DBM = -5.0;
    localparam real IIP3_LOW_DBM = 3.0;
endpackage

// The high range clips below its cubic's peak, the low range holds at the peak first.
package lna_model_sat;
    localparam real PSAT_HIGH_DBM = 5.0;
    localparam real PSAT_LOW_DBM = 6.0;
endpackage
