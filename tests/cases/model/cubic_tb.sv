`timescale 1ps / 1fs

// A noiseless sweep of rf_in from -1 V to 1 V, one input level a sample

`ifndef LNA_MODEL_CORNER
`define LNA_MODEL_CORNER lna_model_params_known
`endif

module cubic_tb;
    parameter real TS = 25.0e-12;
    parameter int LEVELS = 4001;

    localparam real TIME_UNIT = 1.0e-12;

    // a phase that the model takes as a delay of exactly two samples
    localparam real TWO_SAMPLES_DEG = -720.0 * TS * 2.44e9 - 1.0e-6;

    real rf_in = -1.0;
    real rf_out;
    real rf_reflected;
    logic mode;
    logic pd = 1'b0;

    lna_model #(
        .TS(TS),
        .NF_HIGH_DB(0.0),
        .NF_LOW_DB(0.0),
        .PHASE_HIGH_DEG(TWO_SAMPLES_DEG),
        .PHASE_LOW_DEG(TWO_SAMPLES_DEG)
    ) dut (
        .rf_in(rf_in),
        .mode(mode),
        .pd(pd),
        .rf_out(rf_out),
        .rf_reflected(rf_reflected)
    );

    string path;
    integer channel;
    integer low;

    initial begin
        if (!$value$plusargs("mode=%d", low))
            $fatal(1, "cubic_tb: +mode=0|1 is missing");
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "cubic_tb: +out=FILE is missing");
        mode = low != 0 ? 1'b1 : 1'b0;
        channel = $fopen(path, "w");
        if (channel == 0)
            $fatal(1, "cubic_tb: cannot write %s", path);
        #(TS / 2.0 / TIME_UNIT);
        for (int k = 0; k < LEVELS; k++) begin
            $fwrite(channel, "%.12e %.9e %.9e\n", k * TS, rf_in, rf_out);
            rf_in = -1.0 + 2.0 * (k + 1) / (LEVELS - 1);
            #(TS / TIME_UNIT);
        end
        $fclose(channel);
        $finish;
    end
endmodule
