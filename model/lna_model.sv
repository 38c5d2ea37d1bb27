`timescale 1ps / 1fs

// Real-number carrier model of the Komva LNA for the radio's top-level simulations.
// Once every TS it reads the incident wave rf_in, delays it by each range's phase at
// 2.44 GHz, adds the range's input-referred noise, and passes the sum through a cubic
// gain that is clipped at pi/4 of the saturated output, so that a hard-driven tone has
// exactly the saturated fundamental. A mode edge moves the gain to the other range
// after a delay with a first-order time constant, and pd holds rf_out at zero until
// RESTART after it falls.
//
// rf_in is the incident wave, half the EMF of a matched 50 ohm source, and any source
// noise must already be in it. rf_out is the voltage across a 50 ohm load. Drive rf_in
// between the sampling instants, not on them. Not modelled: S22 and reverse isolation,
// frequency dependence beyond the phase, supply and temperature beyond the corner of
// the parameters, and the input reflection in power-down, which stays that of the range.

// parameter package, one per corner and reading (model/params)
`ifndef LNA_MODEL_CORNER
`define LNA_MODEL_CORNER lna_model_params_tt_bare
`endif

// IIP3 from the typical two-tone, one package per reading (model/params)
`ifndef LNA_MODEL_IIP3
`define LNA_MODEL_IIP3 lna_model_iip3_bare
`endif

module lna_model #(
    parameter real TS = 25.0e-12,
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
    input real rf_in,
    input logic mode,
    input logic pd,
    output real rf_out,
    output real rf_reflected
);
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0 = 290.0;
    localparam real Z0 = 50.0;
    localparam real PI = 3.141592653589793;
    localparam real CARRIER = 2.44e9;
    localparam real TIME_UNIT = 1.0e-12;

    // TS limits: the time precision, and 8 samples a period at the band's top
    // (2.48 GHz), which the phase delay's interpolation needs
    localparam real TS_MIN = 1.0e-15;
    localparam real TS_MAX = 1.0 / (8.0 * 2.48e9);

    // input history for the phase delays: a carrier period, the interpolation's
    // six taps and the least delay of two samples
    localparam int TAPS = 6;
    localparam int HISTORY = (TS >= TS_MIN && TS <= TS_MAX) ? $rtoi($ceil(1.0 / (CARRIER * TS))) + TAPS + 2 : TAPS + 2;

    // peak wave of a power in dBm on 50 ohm
    function automatic real peak_wave(input real power_dbm);
        return $sqrt(2.0 * Z0 * 1.0e-3 * $pow(10.0, power_dbm / 10.0));
    endfunction

    // input-referred noise per sample, white up to 1/(2 TS)
    function automatic real noise_sigma(input real nf_db);
        return $sqrt(BOLTZMANN * T0 * Z0 * ($pow(10.0, nf_db / 10.0) - 1.0) / (2.0 * TS));
    endfunction

    // The phase at 2.44 GHz as a delay of at least two samples, so that the
    // interpolation has three samples on each side.
    function automatic real phase_delay(input real phase_deg);
        real turns;
        turns = -phase_deg / 360.0 - 2.0 * TS * CARRIER;
        turns = turns - $floor(turns);
        return 2.0 * TS + turns / CARRIER;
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

    // y = a1 x - a3 x^3, held beyond the cubic's peak input sqrt(a1 / (3 a3)),
    // then clipped at pi/4 of the saturated output's peak
    function automatic real limited(input real x, input real a1, input real a3, input real clip);
        real peak;
        real y;
        peak = $sqrt(a1 / (3.0 * a3));
        if (x > peak)
            x = peak;
        else if (x < -peak)
            x = -peak;
        y = a1 * x - a3 * x * x * x;
        if (y > clip)
            y = clip;
        else if (y < -clip)
            y = -clip;
        return y;
    endfunction

    // gaussian draws

    // splitmix64 and Box-Muller, the same sequence in every simulator
    longint unsigned random_state = 64'(SEED);
    real spare = 0.0;
    bit spare_ready = 1'b0;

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

    function automatic real normal();
        real radius;
        real angle;
        if (spare_ready) begin
            spare_ready = 1'b0;
            return spare;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * PI * uniform();
        spare = radius * $sin(angle);
        spare_ready = 1'b1;
        return radius * $cos(angle);
    endfunction

    // input history and its delayed readings

    // Each sample is kept twice, HISTORY apart, so that a reading never wraps.
    real history[0:2*HISTORY-1];
    int newest = 0;

    // the four delays: S21 and S11 of each range
    localparam logic [1:0] GAIN_HIGH = 2'd0;
    localparam logic [1:0] GAIN_LOW = 2'd1;
    localparam logic [1:0] REFLECTED_HIGH = 2'd2;
    localparam logic [1:0] REFLECTED_LOW = 2'd3;
    real tap_weight[0:3][0:TAPS-1];
    int tap_start[0:3];

    // Six-point Lagrange weights on the samples from whole - 2 to whole + 3
    // samples back, for a delay of (whole + mu) TS. At 8 samples a period the
    // gain error stays under 0.01 dB.
    task automatic set_taps(input logic [1:0] which, input real delay);
        real position;
        real mu;
        int whole;
        position = delay / TS;
        whole = $rtoi($floor(position));
        mu = position - whole;
        tap_start[which] = whole - 2;
        for (int i = 0; i < TAPS; i++) begin
            tap_weight[which][i] = 1.0;
            for (int j = 0; j < TAPS; j++)
                if (j != i)
                    tap_weight[which][i] = tap_weight[which][i] * (mu + 2.0 - j) / (i - j);
        end
    endtask

    // rf_in one of the four delays ago
    function automatic real delayed(input logic [1:0] which);
        int index;
        index = newest - tap_start[which] + HISTORY;
        return tap_weight[which][0] * history[index] + tap_weight[which][1] * history[index - 1]
             + tap_weight[which][2] * history[index - 2] + tap_weight[which][3] * history[index - 3]
             + tap_weight[which][4] * history[index - 4] + tap_weight[which][5] * history[index - 5];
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
            $fatal(1, "lna_model: TS must be positive, got %g s", TS);
        if (TS < TS_MIN)
            $fatal(1, "lna_model: TS of %g s is shorter than the 1 fs time precision", TS);
        if (TS > TS_MAX)
            $fatal(1, "lna_model: TS of %g s gives fewer than 8 samples a period at 2.48 GHz (at most %g s)", TS, TS_MAX);
        if (NF_HIGH_DB < 0.0 || NF_LOW_DB < 0.0)
            $fatal(1, "lna_model: a noise figure is negative (%g, %g dB)", NF_HIGH_DB, NF_LOW_DB);
        if (TO_LOW_DELAY < 0.0 || TO_LOW_TAU < 0.0 || TO_HIGH_DELAY < 0.0 || TO_HIGH_TAU < 0.0 || RESTART < 0.0)
            $fatal(1, "lna_model: a delay, time constant or restart time is negative");
        // The cubic's held peak, a1 A/3 at an IIP3 of peak A, lies below the clip
        // when IIP3 is low against the saturated output, and then sets the limit.
        if (2.0 / 3.0 * A1_HIGH * $sqrt(A1_HIGH / (3.0 * A3_HIGH)) < CLIP_HIGH)
            $warning("lna_model: the high range's cubic flattens below its clip, so it saturates under PSAT_HIGH_DBM");
        if (2.0 / 3.0 * A1_LOW * $sqrt(A1_LOW / (3.0 * A3_LOW)) < CLIP_LOW)
            $warning("lna_model: the low range's cubic flattens below its clip, so it saturates under PSAT_LOW_DBM");
        for (int k = 0; k < 2 * HISTORY; k++)
            history[k] = 0.0;
        set_taps(GAIN_HIGH, phase_delay(PHASE_HIGH_DEG));
        set_taps(GAIN_LOW, phase_delay(PHASE_LOW_DEG));
        set_taps(REFLECTED_HIGH, phase_delay(S11_PHASE_HIGH_DEG));
        set_taps(REFLECTED_LOW, phase_delay(S11_PHASE_LOW_DEG));
    end

    // unknown pins
    // A two-state simulator reads an X or Z as 0 or 1, so these warnings come
    // only from a four-state one.
    always @(mode)
        if ($isunknown(mode))
            $warning("lna_model: mode is %b at %t; the range stays as it was", mode, $realtime);

    always @(pd)
        if ($isunknown(pd))
            $warning("lna_model: pd is %b at %t; the output is held at zero", pd, $realtime);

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
        real z;
        real high_out;
        real low_out;
        real high_reflected;
        real low_reflected;

        // A level given in a declaration raises no event, so each sample looks at the pins too.
        if (!checked) begin
            if ($isunknown(mode))
                $warning("lna_model: mode is %b at the first sample", mode);
            if ($isunknown(pd))
                $warning("lna_model: pd is %b at the first sample", pd);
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

        newest = newest == HISTORY - 1 ? 0 : newest + 1;
        history[newest] = rf_in;
        history[newest + HISTORY] = rf_in;

        // The noise goes in after the delay, which would otherwise filter it.
        // A range with no share is left out.
        z = normal();
        high_out = 0.0;
        low_out = 0.0;
        high_reflected = 0.0;
        low_reflected = 0.0;
        if (share < 1.0) begin
            high_out = limited(delayed(GAIN_HIGH) + SIGMA_HIGH * z, A1_HIGH, A3_HIGH, CLIP_HIGH);
            high_reflected = S11_HIGH * delayed(REFLECTED_HIGH);
        end
        if (share > 0.0) begin
            low_out = limited(delayed(GAIN_LOW) + SIGMA_LOW * z, A1_LOW, A3_LOW, CLIP_LOW);
            low_reflected = S11_LOW * delayed(REFLECTED_LOW);
        end

        // While the range changes, both ranges' outputs are mixed by the share.
        if (pd === 1'b0 && t >= restart_end)
            rf_out = (1.0 - share) * high_out + share * low_out;
        else
            rf_out = 0.0;
        rf_reflected = (1.0 - share) * high_reflected + share * low_reflected;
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
