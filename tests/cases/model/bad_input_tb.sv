`timescale 1ps / 1fs

// Both views under a tone with NaN and infinite samples in it, then a tone and a step of 1e30 V

`ifndef LNA_MODEL_CORNER
`define LNA_MODEL_CORNER lna_model_params_known
`endif

module bad_input_tb;
    localparam real TS = 25.0e-12;
    localparam real ENVELOPE_TS = 4.0e-9;
    localparam real TIME_UNIT = 1.0e-12;
    localparam real PI = 3.141592653589793;
    localparam logic [63:0] NAN = 64'h7ff8000000000000;
    localparam logic [63:0] INFINITY = 64'h7ff0000000000000;
    localparam logic [63:0] MINUS_INFINITY = 64'hfff0000000000000;

    real rf_in = 0.0;
    real rf_out;
    real rf_reflected;
    real rf_in_i = 0.0;
    real rf_in_q = 0.0;
    real rf_out_i;
    real rf_out_q;
    real rf_reflected_i;
    real rf_reflected_q;
    logic mode = 1'b0;
    logic pd = 1'b0;

    lna_model #(.TS(TS), .NF_HIGH_DB(0.0), .NF_LOW_DB(0.0)) carrier (
        .rf_in(rf_in),
        .mode(mode),
        .pd(pd),
        .rf_out(rf_out),
        .rf_reflected(rf_reflected)
    );

    lna_model_bb #(.TS(ENVELOPE_TS), .NF_HIGH_DB(0.0), .NF_LOW_DB(0.0)) envelope (
        .rf_in_i(rf_in_i),
        .rf_in_q(rf_in_q),
        .mode(mode),
        .pd(pd),
        .rf_out_i(rf_out_i),
        .rf_out_q(rf_out_q),
        .rf_reflected_i(rf_reflected_i),
        .rf_reflected_q(rf_reflected_q)
    );

    string path;
    integer channel;
    real amplitude;
    real t;

    // carrier: a 10 mV tone with a NaN at 5 ns, +inf at 6 ns and -inf and NaN at 7 ns,
    // a 1e30 V tone from 10 ns and a 1e30 V step from 20 ns
    initial begin
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "bad_input_tb: +out=FILE is missing");
        channel = $fopen(path, "w");
        if (channel == 0)
            $fatal(1, "bad_input_tb: cannot write %s", path);
        #(TS / 2.0 / TIME_UNIT);
        for (int k = 0; k * TS < 30.0e-9; k++) begin
            $fwrite(channel, "carrier %.12e %.9e %.9e\n", k * TS, rf_out, rf_reflected);
            t = (k + 1) * TS;
            amplitude = t < 10.0e-9 ? 10.0e-3 : 1.0e30;
            rf_in = amplitude * $sin(2.0 * PI * 2.44e9 * t);
            if (k == 200)
                rf_in = $bitstoreal(NAN);
            else if (k == 240)
                rf_in = $bitstoreal(INFINITY);
            else if (k == 280)
                rf_in = $bitstoreal(MINUS_INFINITY);
            else if (k == 281)
                rf_in = $bitstoreal(NAN);
            else if (t >= 20.0e-9)
                rf_in = 1.0e30;
            #(TS / TIME_UNIT);
        end
    end

    // envelope: 10 mV with a NaN in I at 40 ns and +inf in Q at 80 ns, then
    // 1e30 V from 120 ns
    initial begin
        #(ENVELOPE_TS / 2.0 / TIME_UNIT);
        for (int k = 0; k * ENVELOPE_TS < 200.0e-9; k++) begin
            $fwrite(channel, "envelope %.12e %.9e %.9e\n", k * ENVELOPE_TS, rf_out_i, rf_out_q);
            t = (k + 1) * ENVELOPE_TS;
            rf_in_i = t < 120.0e-9 ? 10.0e-3 : 1.0e30;
            rf_in_q = t < 120.0e-9 ? 0.0 : -1.0e30;
            if (k == 9)
                rf_in_i = $bitstoreal(NAN);
            else if (k == 19)
                rf_in_q = $bitstoreal(INFINITY);
            #(ENVELOPE_TS / TIME_UNIT);
        end
        $fclose(channel);
        $finish;
    end
endmodule
