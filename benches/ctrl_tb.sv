// Self-checking testbench of lna_ctrl driving the real-number model's envelope view
`timescale 1ns / 1fs

module ctrl_tb;

    localparam real PERIOD       = 31.25;      // 32 MHz
    localparam real DRIVE_DELAY  = 2.0;        // inputs change this long after a rising edge
    localparam int  START_CYCLES = 320;
    localparam int  HOLD_CYCLES  = 7;
    localparam real TONE_HZ      = 2.44e9;
    localparam real TONE_PEAK    = 3.1623e-3;  // -40 dBm available, incident wave
    localparam real TOLERANCE_DB = 1.0;
    localparam real MIN_STEP_DB  = 6.0;
    localparam int  CYCLE_LIMIT  = 12000;
    localparam int  PRINT_LIMIT  = 40;

    logic clk = 1'b0, rst_n = 1'b1, rx_en = 1'b0, gain_low = 1'b0;
    logic pd, mode, ready;

    lna_ctrl dut (.*);

    // The envelope view with its default band (2.40 to 2.48 GHz, a sample every
    // 4.17 ns), since the bench sequences run for hundreds of microseconds. The
    // tone sits at the band's centre, so its complex envelope is a constant.
    real rf_in_i = TONE_PEAK, rf_in_q = 0.0;
    real rf_out_i, rf_out_q, rf_reflected_i, rf_reflected_q;
    lna_model_bb model (.rf_in_i, .rf_in_q, .mode, .pd, .rf_out_i, .rf_out_q,
                        .rf_reflected_i, .rf_reflected_q);

    always #(PERIOD / 2) clk = !clk;

    int failures = 0, unknowns = 0, edges = 0;
    bit armed = 1'b0;

    function automatic void fail(string message);
        failures++;
        if (failures <= PRINT_LIMIT) $display("FAIL at %0.3f ns: %s", $realtime, message);
    endfunction

    initial begin
        if (model.CENTRE != TONE_HZ) begin
            $display("ctrl_tb: the envelope view is centred at %g Hz, not at the tone", model.CENTRE);
            $fatal(1);
        end
        $display("ctrl_tb: envelope view, TS = %g s", model.TS);
    end

    // gain of the latest sample: the output envelope's magnitude over the input's
    function automatic real gain_db();
        real output_amplitude;
        output_amplitude = $sqrt(rf_out_i * rf_out_i + rf_out_q * rf_out_q);
        if (!(output_amplitude > 0.0)) return -300.0;
        return 20.0 * $log10(output_amplitude / TONE_PEAK);
    endfunction

    // range gains for gain_low = 0 and 1, as the model is set
    real gain_reference[2];
    real worst_gain_error = 0.0;
    int  gain_checks = 0;

    initial begin
        gain_reference[0] = model.GAIN_HIGH_DB;
        gain_reference[1] = model.GAIN_LOW_DB;
        if (gain_reference[0] - gain_reference[1] < MIN_STEP_DB)
            fail($sformatf("a gain step of %0.2f dB leaves the gain check blind",
                           gain_reference[0] - gain_reference[1]));
    end

    // pd and mode as specified
    logic [1:0] reference_sync;
    logic reference_rx_en, reference_gain_low, reference_pd, reference_mode;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) reference_sync <= 2'b00;
        else reference_sync <= {reference_sync[0], 1'b1};

    always @(posedge clk or negedge reference_sync[1])
        if (!reference_sync[1]) begin
            reference_rx_en    <= 1'b0;
            reference_gain_low <= 1'b0;
            reference_pd       <= 1'b1;
            reference_mode     <= 1'b0;
        end else begin
            reference_rx_en    <= rx_en;
            reference_gain_low <= gain_low;
            reference_pd       <= !reference_rx_en;
            reference_mode     <= reference_rx_en && !reference_pd && reference_gain_low;
        end

    // unknown outputs
    function automatic void count_unknowns();
        if ($isunknown(pd)) unknowns++;
        if ($isunknown(mode)) unknowns++;
        if ($isunknown(ready)) unknowns++;
    endfunction

    always @(pd or mode or ready) if (armed) count_unknowns();

    always @(pd or mode)
        if (armed) begin
            #0.001;
            if (pd === 1'b1 && mode !== 1'b0) fail("mode high in power-down");
        end

    // ready against the times since pd fell and since mode last changed
    realtime pd_fall_time = 0.0, mode_change_time = 0.0;

    always @(negedge pd) pd_fall_time = $realtime;
    always @(mode) mode_change_time = $realtime;

    // A rise of ready that is gone 1 ps later is a zero-delay glitch (mode and
    // hold_count update in the same time step), so it is not judged.
    always @(posedge ready)
        if (armed) begin
            realtime rise;
            rise = $realtime;
            #0.001;
            if (ready === 1'b1) begin
                if (rise - pd_fall_time < START_CYCLES * PERIOD - 0.001)
                    fail($sformatf("ready rose %0.1f ns after pd fell", rise - pd_fall_time));
                if (rise - mode_change_time < HOLD_CYCLES * PERIOD - 0.001)
                    fail($sformatf("ready rose %0.1f ns after a mode change", rise - mode_change_time));
            end
        end

    // checks at every rising edge, on the values just before it
    int   start_edges = 0, hold_edges = HOLD_CYCLES + 1;
    logic last_mode = 1'b0, last_gain_low = 1'b0;

    always @(posedge clk) begin
        bit request_changed, free;
        real gain;

        edges++;
        if (edges > CYCLE_LIMIT) begin
            $display("ctrl_tb: no end after %0d cycles", CYCLE_LIMIT);
            $fatal(1);
        end

        if (armed) begin
            count_unknowns();
            if (pd !== reference_pd) fail($sformatf("pd = %b, expected %b", pd, reference_pd));
            if (mode !== reference_mode) fail($sformatf("mode = %b, expected %b", mode, reference_mode));
            if (pd === 1'b1 && mode !== 1'b0) fail("mode high in power-down");
            if (!rst_n && ready !== 1'b0) fail("ready high in reset");

            start_edges     = pd === 1'b0 ? start_edges + 1 : 0;
            hold_edges      = mode !== last_mode ? 1 : hold_edges + (hold_edges <= HOLD_CYCLES);
            request_changed = gain_low !== last_gain_low;
            free = pd === 1'b0 && start_edges > START_CYCLES && hold_edges > HOLD_CYCLES
                   && mode === gain_low && !request_changed;

            if (ready === 1'b1) begin
                if (pd !== 1'b0) fail("ready high in power-down");
                if (start_edges <= START_CYCLES)
                    fail($sformatf("ready high %0d cycles into the start wait", start_edges));
                if (hold_edges <= HOLD_CYCLES)
                    fail($sformatf("ready high %0d cycles after a mode change", hold_edges));
                if (request_changed) fail("ready high at the first edge after a gain_low change");
                if (mode !== gain_low) fail("ready high with mode unequal to gain_low");
                gain = gain_db();
                gain_checks++;
                if ($abs(gain - gain_reference[gain_low]) > worst_gain_error)
                    worst_gain_error = $abs(gain - gain_reference[gain_low]);
                if ($abs(gain - gain_reference[gain_low]) > TOLERANCE_DB)
                    fail($sformatf("gain %0.2f dB while ready, requested range %0.2f dB",
                                   gain, gain_reference[gain_low]));
            end else if (free) begin
                fail("ready low with nothing holding it");
            end

            last_mode     = mode;
            last_gain_low = gain_low;
        end
    end

    // stimulus
    task automatic cycles(int count);
        repeat (count) @(posedge clk);
        #(DRIVE_DELAY);
    endtask

    task automatic wait_ready(int limit);
        int waited = 0;
        do begin
            @(posedge clk);
            waited++;
        end while (ready !== 1'b1 && waited < limit);
        if (ready !== 1'b1) fail($sformatf("no ready within %0d cycles", limit));
        #(DRIVE_DELAY);
    endtask

    task automatic check_reset_values(string where);
        if (pd !== 1'b1 || mode !== 1'b0 || ready !== 1'b0)
            fail($sformatf("reset %s gave pd = %b, mode = %b, ready = %b", where, pd, mode, ready));
    endtask

    // Reset is asserted off the clock grid on purpose, and released off it too.
    task automatic reset_pulse(real offset, real width, string where);
        #(offset);
        rst_n = 1'b0;
        #0.001;
        check_reset_values(where);
        #(width);
        check_reset_values(where);
        rst_n = 1'b1;
        cycles(1);
    endtask

    task automatic request(logic value, int count);
        gain_low = value;
        cycles(count);
    endtask

    int seed = 11;

    initial begin
        // first reset, before the first clock edge
        // The checks start 1 ps after it, once the asynchronous reset has
        // passed through the zero-delay logic.
        #1.0;
        rst_n = 1'b0;
        #0.001;
        armed = 1'b1;
        check_reset_values("at start");
        #(3 * PERIOD + 5.0);
        check_reset_values("at start");
        rst_n = 1'b1;
        cycles(6);

        // first power-up in the high range, then the low range
        rx_en = 1'b1;
        wait_ready(START_CYCLES + 10);
        cycles(32);
        request(1'b1, 1);
        wait_ready(HOLD_CYCLES + 10);
        cycles(32);
        request(1'b0, 1);
        wait_ready(HOLD_CYCLES + 10);
        cycles(8);

        // back-to-back requests
        request(1'b1, 1);
        request(1'b0, 12);
        request(1'b1, 2);
        request(1'b0, 12);
        for (int index = 0; index < 10; index++) request(!gain_low, 1);
        cycles(12);
        request(1'b1, 3);
        request(1'b0, 3);
        request(1'b1, 5);
        request(1'b0, 7);
        request(1'b1, 8);
        request(1'b0, 9);
        wait_ready(HOLD_CYCLES + 10);
        request(1'b1, 12);

        // power-down from the low range, with requests while down
        rx_en = 1'b0;
        cycles(5);
        request(1'b0, 3);
        request(1'b1, 1);
        request(1'b0, 1);
        request(1'b1, 6);

        // requests during the start wait
        rx_en = 1'b1;
        cycles(40);
        request(1'b0, 100);
        request(1'b1, 1);
        request(1'b0, 2);
        request(1'b1, 150);
        wait_ready(START_CYCLES);
        cycles(20);

        // power-down for one cycle restarts the wait
        rx_en = 1'b0;
        cycles(1);
        rx_en = 1'b1;
        cycles(100);
        request(1'b0, 1);
        wait_ready(START_CYCLES + 10);
        cycles(10);

        // short receive request
        rx_en = 1'b0;
        cycles(10);
        rx_en = 1'b1;
        cycles(3);
        rx_en = 1'b0;
        cycles(10);

        // random requests while ready, fixed seed
        rx_en = 1'b1;
        wait_ready(START_CYCLES + 10);
        for (int index = 0; index < 400; index++) begin
            if ($unsigned($random(seed)) % 6 == 0) gain_low = !gain_low;
            cycles(1);
        end
        request(1'b0, 1);
        wait_ready(HOLD_CYCLES + 10);

        // reset during the start wait
        rx_en = 1'b0;
        cycles(4);
        rx_en = 1'b1;
        cycles(100);
        reset_pulse(7.0, 2 * PERIOD + 11.0, "during the start wait");
        request(1'b1, 1);
        wait_ready(START_CYCLES + 10);
        cycles(4);

        // reset during a hold
        request(1'b0, 3);
        reset_pulse(20.0, 40.0, "during a hold");
        wait_ready(START_CYCLES + 10);
        cycles(4);

        // reset while ready in the low range
        request(1'b1, 1);
        wait_ready(HOLD_CYCLES + 10);
        cycles(5);
        reset_pulse(13.0, 5.0, "while ready");
        wait_ready(START_CYCLES + 10);
        cycles(4);

        // reset in power-down
        rx_en = 1'b0;
        cycles(8);
        reset_pulse(3.0, 3 * PERIOD, "in power-down");
        cycles(8);
        rx_en = 1'b1;
        request(1'b0, 1);
        wait_ready(START_CYCLES + 10);
        cycles(10);

        if (gain_checks == 0) fail("no edge with ready high, so no gain was checked");
        $display("ctrl_tb: gain checked at %0d edges with ready high, worst error %0.3f dB",
                 gain_checks, worst_gain_error);
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
