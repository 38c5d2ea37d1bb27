`timescale 1ps / 1fs

// Real-number model of the Komva LNA for the radio's top-level simulations.
// Once every TS it samples the incident wave rf_in, adds the range's input-referred
// noise, and passes the sum through a cubic gain that holds its peak beyond the
// cubic's maximum. A mode edge moves the gain to the other range after a delay with
// a first-order time constant, and pd holds rf_out at zero until RESTART after it falls.
//
// Not modelled: S22 and reverse isolation, frequency dependence (every figure is the
// 2.44 GHz one), supply and temperature beyond the corner that the parameters came
// from, and the input reflection in power-down, which stays that of the range.
//
// rf_in is the incident wave, half the EMF of a matched 50 ohm source, and any
// source noise must already be in it. rf_out is the voltage across a 50 ohm load.
// Because rf_in is read at multiples of TS, drive it between those instants.
module lna_model #(
    parameter real TS = 25.0e-12,
    parameter int SEED = 1,
    parameter real GAIN_HIGH_DB = lna_model_params::GAIN_HIGH_DB,
    parameter real GAIN_LOW_DB = lna_model_params::GAIN_LOW_DB,
    parameter real NF_HIGH_DB = lna_model_params::NF_HIGH_DB,
    parameter real NF_LOW_DB = lna_model_params::NF_LOW_DB,
    parameter real S11_HIGH_DB = lna_model_params::S11_HIGH_DB,
    parameter real S11_LOW_DB = lna_model_params::S11_LOW_DB,
    parameter real IIP3_HIGH_DBM = lna_model_iip3::IIP3_HIGH_DBM,
    parameter real IIP3_LOW_DBM = lna_model_iip3::IIP3_LOW_DBM,
    parameter real TO_LOW_DELAY = lna_model_params::TO_LOW_DELAY,
    parameter real TO_LOW_TAU = lna_model_params::TO_LOW_TAU,
    parameter real TO_HIGH_DELAY = lna_model_params::TO_HIGH_DELAY,
    parameter real TO_HIGH_TAU = lna_model_params::TO_HIGH_TAU,
    parameter real RESTART = lna_model_params::RESTART
) (
    input real rf_in,
    input logic mode,
    input logic pd,
    output real rf_out,
    output real rf_reflected
);
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0 = 290.0;
    localparam real Z0 = 50.0;
    localparam real TIME_UNIT = 1.0e-12;

    // peak incident wave of an available power in dBm
    function automatic real peak_wave(input real power_dbm);
        return $sqrt(2.0 * Z0 * 1.0e-3 * $pow(10.0, power_dbm / 10.0));
    endfunction

    // input-referred noise per sample, white up to 1/(2 TS)
    function automatic real noise_sigma(input real nf_db);
        return $sqrt(BOLTZMANN * T0 * Z0 * ($pow(10.0, nf_db / 10.0) - 1.0) / (2.0 * TS));
    endfunction

    // y = a1 x - a3 x^3, held at its value at the peak input sqrt(a1 / (3 a3))
    function automatic real cubic(input real x, input real a1, input real a3);
        real peak;
        peak = $sqrt(a1 / (3.0 * a3));
        if (x > peak)
            x = peak;
        else if (x < -peak)
            x = -peak;
        return a1 * x - a3 * x * x * x;
    endfunction

    // range coefficients
    localparam real A1_HIGH = $pow(10.0, GAIN_HIGH_DB / 20.0);
    localparam real A1_LOW = $pow(10.0, GAIN_LOW_DB / 20.0);
    localparam real A3_HIGH = 4.0 * A1_HIGH / (3.0 * peak_wave(IIP3_HIGH_DBM) ** 2);
    localparam real A3_LOW = 4.0 * A1_LOW / (3.0 * peak_wave(IIP3_LOW_DBM) ** 2);
    localparam real S11_HIGH = $pow(10.0, S11_HIGH_DB / 20.0);
    localparam real S11_LOW = $pow(10.0, S11_LOW_DB / 20.0);
    localparam real SIGMA_HIGH = noise_sigma(NF_HIGH_DB);
    localparam real SIGMA_LOW = noise_sigma(NF_LOW_DB);

    localparam int PENDING_SIZE = 16;

    integer seed = SEED;

    // range state: share 0 is the high range, 1 the low range
    real share = 0.0;
    real share_target = 0.0;
    real share_tau = 0.0;
    real share_time = 0.0;

    // range changes waiting out their delay, in the order in which they act
    real pending_time[0:PENDING_SIZE-1];
    real pending_target[0:PENDING_SIZE-1];
    real pending_tau[0:PENDING_SIZE-1];
    int pending_count = 0;

    logic mode_level = 1'bx;
    logic pd_level = 1'bx;
    real restart_end = 0.0;

    function automatic real now();
        return $realtime * TIME_UNIT;
    endfunction

    task automatic settle_to(input real t);
        if (t > share_time) begin
            if (share_tau > 0.0)
                share = share_target + (share - share_target) * $exp(-(t - share_time) / share_tau);
            else
                share = share_target;
            share_time = t;
        end
    endtask

    // parameter checks
    initial begin
        if (!(TS > 0.0))
            $fatal(1, "lna_model: TS must be positive, got %g", TS);
        if (NF_HIGH_DB < 0.0 || NF_LOW_DB < 0.0)
            $fatal(1, "lna_model: a noise figure is negative (%g, %g dB)", NF_HIGH_DB, NF_LOW_DB);
        if (TO_LOW_DELAY < 0.0 || TO_LOW_TAU < 0.0 || TO_HIGH_DELAY < 0.0 || TO_HIGH_TAU < 0.0 || RESTART < 0.0)
            $fatal(1, "lna_model: a delay, time constant or restart time is negative");
    end

    // mode edges
    // The first known level sets the range at once. An unknown mode keeps the range.
    task automatic follow_mode();
        if (mode === 1'b0 || mode === 1'b1) begin
            if (mode_level !== 1'b0 && mode_level !== 1'b1) begin
                share = mode ? 1.0 : 0.0;
                share_target = share;
                share_time = now();
            end else if (mode !== mode_level) begin
                schedule(mode ? now() + TO_LOW_DELAY : now() + TO_HIGH_DELAY,
                         mode ? 1.0 : 0.0,
                         mode ? TO_LOW_TAU : TO_HIGH_TAU);
            end
            mode_level = mode;
        end
    endtask

    always @(mode)
        follow_mode();

    // An edge whose delay is shorter overtakes the changes still waiting, and
    // a pin that toggles faster than the delay lets the newest edge replace the last.
    task automatic schedule(input real t, input real target, input real tau);
        while (pending_count > 0 && pending_time[pending_count - 1] >= t)
            pending_count = pending_count - 1;
        if (pending_count == PENDING_SIZE)
            pending_count = pending_count - 1;
        pending_time[pending_count] = t;
        pending_target[pending_count] = target;
        pending_tau[pending_count] = tau;
        pending_count = pending_count + 1;
    endtask

    // power-down edges
    // The first known level takes effect at once. An unknown pd counts as power-down.
    task automatic follow_pd();
        if (pd === 1'b0 || pd === 1'b1) begin
            if (pd === 1'b0 && pd_level === 1'b1)
                restart_end = now() + RESTART;
            pd_level = pd;
        end
    endtask

    always @(pd)
        follow_pd();

    // one sample
    task automatic step();
        real t;
        real z;
        real high_out;
        real low_out;
        int index;

        // A level given in a declaration raises no event, so each sample looks at the pins too.
        follow_mode();
        follow_pd();

        t = now();
        while (pending_count > 0 && pending_time[0] <= t) begin
            settle_to(pending_time[0]);
            share_target = pending_target[0];
            share_tau = pending_tau[0];
            for (index = 1; index < pending_count; index = index + 1) begin
                pending_time[index - 1] = pending_time[index];
                pending_target[index - 1] = pending_target[index];
                pending_tau[index - 1] = pending_tau[index];
            end
            pending_count = pending_count - 1;
        end
        settle_to(t);

        // $dist_normal returns integers, so a deviation of 1e6 is scaled to a unit normal.
        z = $dist_normal(seed, 0, 1000000) / 1.0e6;
        high_out = cubic(rf_in + SIGMA_HIGH * z, A1_HIGH, A3_HIGH);
        low_out = cubic(rf_in + SIGMA_LOW * z, A1_LOW, A3_LOW);

        // While the range changes, both ranges' outputs are mixed by the share.
        if (pd === 1'b0 && t >= restart_end)
            rf_out = (1.0 - share) * high_out + share * low_out;
        else
            rf_out = 0.0;
        rf_reflected = ((1.0 - share) * S11_HIGH + share * S11_LOW) * rf_in;
    endtask

    initial begin
        forever begin
            step();
            #(TS / TIME_UNIT);
        end
    end
endmodule
