`timescale 1ps / 1fs

// Complex-envelope model of the Komva LNA around 2.44 GHz, the twin of lna_model.
// Once every TS it reads the incident wave's envelope (rf_in_i + j rf_in_q), adds the
// range's input-referred noise, and applies the cubic in envelope form, limited as the
// carrier view's clip limits a tone, then each range's complex gain. Mode edges, pd and
// the restart follow exactly the carrier view's timing, sampled at TS.
//
// A carrier view input x(t) = Re{(rf_in_i + j rf_in_q) exp(j 2 pi 2.44 GHz t)} has the
// same power, so a tone of peak A on rf_in is rf_in_i = A here. TS sets the band that
// the envelope holds, 1/(2 TS) on each side of 2.44 GHz, which must reach 2.40 and
// 2.48 GHz. Edges and the restart are resolved to one TS.

// parameter package, one per corner and reading (model/params)
`ifndef LNA_MODEL_CORNER
`define LNA_MODEL_CORNER lna_model_params_tt_bare
`endif

// IIP3 from the typical two-tone, one package per reading (model/params)
`ifndef LNA_MODEL_IIP3
`define LNA_MODEL_IIP3 lna_model_iip3_bare
`endif

module lna_model_bb #(
    parameter real TS = 10.0e-9,
    parameter int SEED = 1,
    parameter real GAIN_HIGH_DB = `LNA_MODEL_CORNER::GAIN_HIGH_DB,
    parameter real GAIN_LOW_DB = `LNA_MODEL_CORNER::GAIN_LOW_DB,
    parameter real PHASE_HIGH_DEG = `LNA_MODEL_CORNER::PHASE_HIGH_DEG,
    parameter real PHASE_LOW_DEG = `LNA_MODEL_CORNER::PHASE_LOW_DEG,
    parameter real NF_HIGH_DB = `LNA_MODEL_CORNER::NF_HIGH_DB,
    parameter real NF_LOW_DB = `LNA_MODEL_CORNER::NF_LOW_DB,
    parameter real S11_HIGH_DB = `LNA_MODEL_CORNER::S11_HIGH_DB,
    parameter real S11_LOW_DB = `LNA_MODEL_CORNER::S11_LOW_DB,
    parameter real S11_PHASE_HIGH_DEG = `LNA_MODEL_CORNER::S11_PHASE_HIGH_DEG,
    parameter real S11_PHASE_LOW_DEG = `LNA_MODEL_CORNER::S11_PHASE_LOW_DEG,
    parameter real IIP3_HIGH_DBM = `LNA_MODEL_IIP3::IIP3_HIGH_DBM,
    parameter real IIP3_LOW_DBM = `LNA_MODEL_IIP3::IIP3_LOW_DBM,
    parameter real PSAT_HIGH_DBM = lna_model_sat::PSAT_HIGH_DBM,
    parameter real PSAT_LOW_DBM = lna_model_sat::PSAT_LOW_DBM,
    parameter real TO_LOW_DELAY = `LNA_MODEL_CORNER::TO_LOW_DELAY,
    parameter real TO_LOW_TAU = `LNA_MODEL_CORNER::TO_LOW_TAU,
    parameter real TO_HIGH_DELAY = `LNA_MODEL_CORNER::TO_HIGH_DELAY,
    parameter real TO_HIGH_TAU = `LNA_MODEL_CORNER::TO_HIGH_TAU,
    parameter real RESTART = `LNA_MODEL_CORNER::RESTART
) (
    input real rf_in_i,
    input real rf_in_q,
    input logic mode,
    input logic pd,
    output real rf_out_i,
    output real rf_out_q,
    output real rf_reflected_i,
    output real rf_reflected_q
);
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0 = 290.0;
    localparam real Z0 = 50.0;
    localparam real PI = 3.141592653589793;
    localparam real TIME_UNIT = 1.0e-12;

    // TS limits: the time precision, and a half band of 40 MHz
    localparam real TS_MIN = 1.0e-15;
    localparam real TS_MAX = 1.0 / (2.0 * 40.0e6);

    // peak wave of a power in dBm on 50 ohm
    function automatic real peak_wave(input real power_dbm);
        return $sqrt(2.0 * Z0 * 1.0e-3 * $pow(10.0, power_dbm / 10.0));
    endfunction

    // Input-referred noise per sample and part, white over 1/TS. Each of I and Q
    // carries the whole one-sided density of the carrier view's noise.
    function automatic real noise_sigma(input real nf_db);
        return $sqrt(BOLTZMANN * T0 * Z0 * ($pow(10.0, nf_db / 10.0) - 1.0) / TS);
    endfunction

    // range coefficients
    localparam real A1_HIGH = $pow(10.0, GAIN_HIGH_DB / 20.0);
    localparam real A1_LOW = $pow(10.0, GAIN_LOW_DB / 20.0);
    localparam real A3_HIGH = 4.0 * A1_HIGH / (3.0 * peak_wave(IIP3_HIGH_DBM) ** 2);
    localparam real A3_LOW = 4.0 * A1_LOW / (3.0 * peak_wave(IIP3_LOW_DBM) ** 2);
    localparam real CLIP_HIGH = PI / 4.0 * peak_wave(PSAT_HIGH_DBM);
    localparam real CLIP_LOW = PI / 4.0 * peak_wave(PSAT_LOW_DBM);
    localparam real S11_HIGH = $pow(10.0, S11_HIGH_DB / 20.0);
    localparam real S11_LOW = $pow(10.0, S11_LOW_DB / 20.0);
    localparam real SIGMA_HIGH = noise_sigma(NF_HIGH_DB);
    localparam real SIGMA_LOW = noise_sigma(NF_LOW_DB);
    localparam real RADIANS = PI / 180.0;

    // complex gains' phases and the reflections, as I and Q parts
    localparam real TURN_HIGH_I = $cos(PHASE_HIGH_DEG * RADIANS);
    localparam real TURN_HIGH_Q = $sin(PHASE_HIGH_DEG * RADIANS);
    localparam real TURN_LOW_I = $cos(PHASE_LOW_DEG * RADIANS);
    localparam real TURN_LOW_Q = $sin(PHASE_LOW_DEG * RADIANS);
    localparam real S11_HIGH_I = S11_HIGH * $cos(S11_PHASE_HIGH_DEG * RADIANS);
    localparam real S11_HIGH_Q = S11_HIGH * $sin(S11_PHASE_HIGH_DEG * RADIANS);
    localparam real S11_LOW_I = S11_LOW * $cos(S11_PHASE_LOW_DEG * RADIANS);
    localparam real S11_LOW_Q = S11_LOW * $sin(S11_PHASE_LOW_DEG * RADIANS);

    // Where the carrier view's held and clipped cubic goes flat: the level and
    // the input at which a1 x - a3 x^3 reaches it, by bisection.
    real level_high;
    real level_low;
    real knee_high;
    real knee_low;

    task automatic flat_part(input real a1, input real a3, input real clip, output real level, output real knee);
        real peak;
        real low;
        real high;
        real middle;
        peak = $sqrt(a1 / (3.0 * a3));
        level = 2.0 / 3.0 * a1 * peak;
        knee = peak;
        if (clip < level) begin
            level = clip;
            low = 0.0;
            high = peak;
            for (int k = 0; k < 60; k++) begin
                middle = (low + high) / 2.0;
                if (a1 * middle - a3 * middle * middle * middle < clip)
                    low = middle;
                else
                    high = middle;
            end
            knee = (low + high) / 2.0;
        end
    endtask

    // Fundamental of the carrier view's nonlinearity for a tone of peak r: the
    // cubic's own a1 r - 3/4 a3 r^3 below the knee, and the describing function
    // of the flat part above it, which tends to 4/pi of the clip, the saturated output.
    function automatic real fundamental(input real r, input real a1, input real a3, input real level, input real knee);
        real angle;
        if (r <= knee)
            return a1 * r - 0.75 * a3 * r * r * r;
        angle = $asin(knee / r);
        return 4.0 / PI * (a1 * r * (angle / 2.0 - $sin(2.0 * angle) / 4.0)
                           - a3 * r * r * r * (3.0 * angle / 8.0 - $sin(2.0 * angle) / 4.0 + $sin(4.0 * angle) / 32.0)
                           + level * $cos(angle));
    endfunction

    // gaussian draws

    // splitmix64 and Box-Muller, the same sequence in every simulator
    longint unsigned random_state = 64'(SEED);

    function automatic real uniform();
        longint unsigned z;
        random_state = random_state + 64'h9e3779b97f4a7c15;
        z = random_state;
        z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
        z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
        z = z ^ (z >> 31);
        // 53 bits in (0, 1], so that the logarithm stays finite
        return (real'(z >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    // range state: share 0 is the high range, 1 the low range
    real share = 0.0;
    real share_target = 0.0;
    real share_tau = 0.0;
    real share_time = 0.0;

    // range changes waiting out their delay, in the order in which they act
    localparam int PENDING_SIZE = 16;
    real pending_time[0:PENDING_SIZE-1];
    real pending_target[0:PENDING_SIZE-1];
    real pending_tau[0:PENDING_SIZE-1];
    int pending_count = 0;

    bit mode_known = 1'b0;
    bit mode_level = 1'b0;
    bit pd_known = 1'b0;
    bit pd_level = 1'b1;
    real restart_end = 0.0;
    bit checked = 1'b0;

    // Under Verilator 5.046, $realtime inside a product is rounded to whole time units,
    // so it goes through a variable first.
    function automatic real now();
        real t;
        t = $realtime;
        return t * TIME_UNIT;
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
            $fatal(1, "lna_model_bb: TS must be positive, got %g s", TS);
        if (TS < TS_MIN)
            $fatal(1, "lna_model_bb: TS of %g s is shorter than the 1 fs time precision", TS);
        if (TS > TS_MAX)
            $fatal(1, "lna_model_bb: TS of %g s cannot hold 2.40 to 2.48 GHz around 2.44 GHz (at most %g s)", TS, TS_MAX);
        if (NF_HIGH_DB < 0.0 || NF_LOW_DB < 0.0)
            $fatal(1, "lna_model_bb: a noise figure is negative (%g, %g dB)", NF_HIGH_DB, NF_LOW_DB);
        if (TO_LOW_DELAY < 0.0 || TO_LOW_TAU < 0.0 || TO_HIGH_DELAY < 0.0 || TO_HIGH_TAU < 0.0 || RESTART < 0.0)
            $fatal(1, "lna_model_bb: a delay, time constant or restart time is negative");
        // The cubic's held peak, a1 A/3 at an IIP3 of peak A, lies below the clip
        // when IIP3 is low against the saturated output, and then sets the limit.
        if (2.0 / 3.0 * A1_HIGH * $sqrt(A1_HIGH / (3.0 * A3_HIGH)) < CLIP_HIGH)
            $warning("lna_model_bb: the high range's cubic flattens below its clip, so it saturates under PSAT_HIGH_DBM");
        if (2.0 / 3.0 * A1_LOW * $sqrt(A1_LOW / (3.0 * A3_LOW)) < CLIP_LOW)
            $warning("lna_model_bb: the low range's cubic flattens below its clip, so it saturates under PSAT_LOW_DBM");
        flat_part(A1_HIGH, A3_HIGH, CLIP_HIGH, level_high, knee_high);
        flat_part(A1_LOW, A3_LOW, CLIP_LOW, level_low, knee_low);
    end

    // unknown pins
    // A two-state simulator reads an X or Z as 0 or 1, so these warnings come
    // only from a four-state one.
    always @(mode)
        if ($isunknown(mode))
            $warning("lna_model_bb: mode is %b at %t; the range stays as it was", mode, $realtime);

    always @(pd)
        if ($isunknown(pd))
            $warning("lna_model_bb: pd is %b at %t; the output is held at zero", pd, $realtime);

    // mode edges
    // The first known level sets the range at once. An unknown mode keeps the range.
    task automatic follow_mode();
        if (mode === 1'b0 || mode === 1'b1) begin
            if (!mode_known) begin
                share = mode ? 1.0 : 0.0;
                share_target = share;
                share_time = now();
                mode_known = 1'b1;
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
            if (pd === 1'b0 && pd_known && pd_level)
                restart_end = now() + RESTART;
            pd_level = pd;
            pd_known = 1'b1;
        end
    endtask

    always @(pd)
        follow_pd();

    // one sample
    task automatic step();
        real t;
        real radius;
        real angle;
        real noise_i;
        real noise_q;
        real high_i;
        real high_q;
        real low_i;
        real low_q;
        real input_i;
        real input_q;
        real magnitude;
        real scale;
        real reflected_i;
        real reflected_q;

        // A level given in a declaration raises no event, so each sample looks at the pins too.
        if (!checked) begin
            if ($isunknown(mode))
                $warning("lna_model_bb: mode is %b at the first sample", mode);
            if ($isunknown(pd))
                $warning("lna_model_bb: pd is %b at the first sample", pd);
            checked = 1'b1;
        end
        follow_mode();
        follow_pd();

        t = now();
        while (pending_count > 0 && pending_time[0] <= t) begin
            settle_to(pending_time[0]);
            share_target = pending_target[0];
            share_tau = pending_tau[0];
            for (int index = 1; index < pending_count; index++) begin
                pending_time[index - 1] = pending_time[index];
                pending_target[index - 1] = pending_target[index];
                pending_tau[index - 1] = pending_tau[index];
            end
            pending_count = pending_count - 1;
        end
        settle_to(t);

        // one complex unit normal, both ranges alike
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * PI * uniform();
        noise_i = radius * $cos(angle);
        noise_q = radius * $sin(angle);

        // Each range's envelope nonlinearity scales the input, then its phase
        // turns it. A range with no share is left out.
        high_i = 0.0;
        high_q = 0.0;
        low_i = 0.0;
        low_q = 0.0;
        if (share < 1.0) begin
            input_i = rf_in_i + SIGMA_HIGH * noise_i;
            input_q = rf_in_q + SIGMA_HIGH * noise_q;
            magnitude = $sqrt(input_i * input_i + input_q * input_q);
            scale = magnitude > knee_high ? fundamental(magnitude, A1_HIGH, A3_HIGH, level_high, knee_high) / magnitude
                                          : A1_HIGH - 0.75 * A3_HIGH * magnitude * magnitude;
            high_i = scale * (input_i * TURN_HIGH_I - input_q * TURN_HIGH_Q);
            high_q = scale * (input_i * TURN_HIGH_Q + input_q * TURN_HIGH_I);
        end
        if (share > 0.0) begin
            input_i = rf_in_i + SIGMA_LOW * noise_i;
            input_q = rf_in_q + SIGMA_LOW * noise_q;
            magnitude = $sqrt(input_i * input_i + input_q * input_q);
            scale = magnitude > knee_low ? fundamental(magnitude, A1_LOW, A3_LOW, level_low, knee_low) / magnitude
                                         : A1_LOW - 0.75 * A3_LOW * magnitude * magnitude;
            low_i = scale * (input_i * TURN_LOW_I - input_q * TURN_LOW_Q);
            low_q = scale * (input_i * TURN_LOW_Q + input_q * TURN_LOW_I);
        end

        // While the range changes, both ranges' outputs are mixed by the share.
        if (pd === 1'b0 && t >= restart_end) begin
            rf_out_i = (1.0 - share) * high_i + share * low_i;
            rf_out_q = (1.0 - share) * high_q + share * low_q;
        end else begin
            rf_out_i = 0.0;
            rf_out_q = 0.0;
        end

        reflected_i = (1.0 - share) * S11_HIGH_I + share * S11_LOW_I;
        reflected_q = (1.0 - share) * S11_HIGH_Q + share * S11_LOW_Q;
        rf_reflected_i = reflected_i * rf_in_i - reflected_q * rf_in_q;
        rf_reflected_q = reflected_i * rf_in_q + reflected_q * rf_in_i;
    endtask

    // The first sample waits for the other processes of time zero, so that
    // levels set there are read.
    initial begin
        #0;
        forever begin
            step();
            #(TS / TIME_UNIT);
        end
    end
endmodule
