// ---------------------------------------------------------------------------
// logic_tb.sv  self-checking bench of the correction logic
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD  = 100.0;
    localparam real START   = 10.0;
    localparam int  LATENCY = 5;
    localparam real HOLD    = 2.0;
    localparam int  SHOWN   = 10;

    // first sample of each case
    localparam int WALK       = 0;
    localparam int FLASH      = WALK + 24;
    localparam int EXTREMES   = FLASH + 16;
    localparam int EXHAUSTIVE = EXTREMES + 8;
    localparam int RANDOM     = EXHAUSTIVE + 4096;
    localparam int SAMPLES    = RANDOM + 2400;

    logic       phi1 = 0, phi2 = 0, rst_n = 1;
    logic [6:1] stage_hi, stage_lo;
    logic [2:0] flash;
    logic [7:0] code;
    logic       valid, error;

    lumpa_correct correct (.*);

    // ------------------------------------------------------------------------
    // Phases
    // ------------------------------------------------------------------------
    initial begin
        #(START);
        forever begin
            phi1 = 1;  #46;
            phi1 = 0;  #4;
            phi2 = 1;  #46;
            phi2 = 0;  #4;
        end
    end

    function automatic real instant(input int period, input real offset);
        return START + period * PERIOD + offset;
    endfunction

    function automatic int period_now();
        return $rtoi(($realtime - START) / PERIOD);
    endfunction

    // ------------------------------------------------------------------------
    // Samples
    // ------------------------------------------------------------------------
    // Sample n is the set of decisions of the conversion taken in period n.
    logic [6:1] sample_hi    [0:SAMPLES - 1];
    logic [6:1] sample_lo    [0:SAMPLES - 1];
    logic [2:0] sample_flash [0:SAMPLES - 1];
    integer     seed = 1;

    // value 0, 1, 2 for D = -1, 0, +1, and 3 for the forbidden pair
    task automatic set_stage(input int n, input int k, input int value);
        case (value)
            0:       begin sample_hi[n][k] = 1'b0;  sample_lo[n][k] = 1'b0;  end
            1:       begin sample_hi[n][k] = 1'b0;  sample_lo[n][k] = 1'b1;  end
            2:       begin sample_hi[n][k] = 1'b1;  sample_lo[n][k] = 1'b1;  end
            default: begin sample_hi[n][k] = 1'b1;  sample_lo[n][k] = 1'b0;  end
        endcase
    endtask

    task automatic set_all(input int n, input int value, input logic [2:0] pattern);
        for (int k = 1; k <= 6; k++) set_stage(n, k, value);
        sample_flash[n] = pattern;
    endtask

    // one forbidden pair in sixteen, the rest spread evenly
    function automatic int random_value();
        int draw;
        draw = $unsigned($random(seed)) % 16;
        return (draw < 5) ? 0 : (draw < 10) ? 1 : (draw < 15) ? 2 : 3;
    endfunction

    task automatic set_random(input int n);
        for (int k = 1; k <= 6; k++) set_stage(n, k, random_value());
        sample_flash[n] = $random(seed);
    endtask

    initial begin
        // every value of each stage, the others at D = 0
        for (int k = 1; k <= 6; k++)
            for (int value = 0; value < 4; value++) begin
                set_all(WALK + 4 * (k - 1) + value, 1, 3'b001);
                set_stage(WALK + 4 * (k - 1) + value, k, value);
            end

        // every flash pattern, bubbles included
        for (int pattern = 0; pattern < 8; pattern++) begin
            set_all(FLASH + pattern, 1, pattern);
            set_random(FLASH + 8 + pattern);
            sample_flash[FLASH + 8 + pattern] = pattern;
        end

        // codes 0 and 255, alternating and then in pairs
        for (int j = 0; j < 8; j++)
            if ((j < 4) ? j % 2 == 1 : j >= 6)
                set_all(EXTREMES + j, 2, 3'b111);
            else
                set_all(EXTREMES + j, 0, 3'b000);

        // every combination of the six stages
        for (int c = 0; c < 4096; c++) begin
            for (int k = 1; k <= 6; k++) set_stage(EXHAUSTIVE + c, k, (c >> (2 * (k - 1))) % 4);
            sample_flash[EXHAUSTIVE + c] = $random(seed);
        end

        for (int n = RANDOM; n < SAMPLES; n++) set_random(n);
    end

    // ------------------------------------------------------------------------
    // Decisions as the converter presents them
    // ------------------------------------------------------------------------
    // Stage k decides on sample n in half period 2n + k - 1, counted from
    // the fall of phi1 in period 0. The flash counts as stage 7.
    task automatic present(input int k, input int half);
        int n;
        n = (half - k + 1) / 2;
        if (k == 7)
            flash = (n >= 0 && n < SAMPLES) ? sample_flash[n] : 3'bx;
        else if (n >= 0 && n < SAMPLES) begin
            stage_hi[k] = sample_hi[n][k];
            stage_lo[k] = sample_lo[n][k];
        end else begin
            stage_hi[k] = 1'bx;
            stage_lo[k] = 1'bx;
        end
    endtask

    always @(negedge phi1) begin
        present(1, 2 * period_now());
        present(3, 2 * period_now());
        present(5, 2 * period_now());
        present(7, 2 * period_now());
    end

    always @(negedge phi2) begin
        present(2, 2 * period_now() + 1);
        present(4, 2 * period_now() + 1);
        present(6, 2 * period_now() + 1);
    end

    // A decision is held only until the edge that reads it. It is made
    // unknown HOLD after that edge, so that a register on the wrong phase or
    // edge picks up x rather than a value that happens to be right.
    always @(posedge phi1) begin
        #(HOLD);
        {stage_hi[1], stage_lo[1]} = 2'bxx;
        {stage_hi[3], stage_lo[3]} = 2'bxx;
        {stage_hi[5], stage_lo[5]} = 2'bxx;
        flash = 3'bx;
    end

    always @(posedge phi2) begin
        #(HOLD);
        {stage_hi[2], stage_lo[2]} = 2'bxx;
        {stage_hi[4], stage_lo[4]} = 2'bxx;
        {stage_hi[6], stage_lo[6]} = 2'bxx;
    end

    // ------------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------------
    // The releases fall in each part of the period, one pulse lasts 2 ns, and
    // the last reset comes while valid is still waiting after the one before.
    // No edge of rst_n falls on a check instant (25 and 75 ns into a period).
    localparam int RESETS = 8;
    real assert_at  [0:RESETS - 1];
    real release_at [0:RESETS - 1];
    int  first_valid = 1 << 30;
    int  resets = 0;

    initial begin
        assert_at[0] = 1.0;                        release_at[0] = instant(0, 20);
        assert_at[1] = instant(RANDOM + 300, 30);  release_at[1] = instant(RANDOM + 303, 70);
        assert_at[2] = instant(RANDOM + 600, 47);  release_at[2] = instant(RANDOM + 600, 49);
        assert_at[3] = instant(RANDOM + 900, 80);  release_at[3] = instant(RANDOM + 910, 97);
        assert_at[4] = instant(RANDOM + 1200, 5);  release_at[4] = instant(RANDOM + 1200, 99);
        assert_at[5] = instant(RANDOM + 1500, 60); release_at[5] = instant(RANDOM + 1501, 1);
        assert_at[6] = instant(RANDOM + 1800, 98); release_at[6] = instant(RANDOM + 1801, 52);
        assert_at[7] = instant(RANDOM + 1803, 40); release_at[7] = instant(RANDOM + 1805, 48);

        for (int r = 0; r < RESETS; r++) begin
            #(assert_at[r] - $realtime);
            rst_n = 0;
            first_valid = 1 << 30;
            #(release_at[r] - $realtime);
            rst_n = 1;
            resets++;

            // the first rising phi1 after release starts the count
            first_valid = $rtoi($ceil(($realtime - START) / PERIOD)) + LATENCY - 1;
        end
    end

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------
    // A stage counts 2 with both comparators high, 0 with none and 1
    // otherwise, the forbidden pair (hi without lo) included.
    function automatic int expected_code(input int n);
        int total;
        total = 0;
        for (int k = 1; k <= 6; k++)
            if (sample_hi[n][k] === sample_lo[n][k])
                total += (sample_hi[n][k] ? 2 : 0) << (7 - k);
            else
                total += 1 << (7 - k);
        for (int j = 0; j < 3; j++)
            if (sample_flash[n][j]) total++;
        return total;
    endfunction

    function automatic logic expected_error(input int n);
        return |(sample_hi[n] & ~sample_lo[n]);
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int failures = 0;
    int conversions = 0;
    int latency_edges = 0;

    task automatic report(input string text);
        failures++;
        if (failures <= SHOWN) $display("FAIL %s", text);
    endtask

    // the code of sample n is held through period n + LATENCY
    task automatic check(input int offset);
        int    period, n;
        logic  want_valid;
        string where;

        period     = period_now();
        n          = period - LATENCY;
        want_valid = rst_n && period >= first_valid;
        where      = $sformatf("period %0d +%0d ns", period, offset);
        if (period == first_valid) begin
            where = {where, " (first valid after reset)"};
            latency_edges++;
        end else if (rst_n && period == first_valid - 1) begin
            where = {where, " (last invalid after reset)"};
            latency_edges++;
        end

        if (valid !== want_valid)
            report($sformatf("%s: valid %b, expected %b", where, valid, want_valid));
        if (want_valid) begin
            if (code !== expected_code(n))
                report($sformatf("%s: code %0d, expected %0d for sample %0d", where, code, expected_code(n), n));
            if (error !== expected_error(n))
                report($sformatf("%s: error %b, expected %b for sample %0d", where, error, expected_error(n), n));
        end
    endtask

    always @(negedge rst_n) begin
        #1;
        if (valid !== 1'b0)
            report($sformatf("%0.1f ns: valid %b 1 ns after reset asserted", $realtime, valid));
    end

    initial begin
        for (int period = 0; period < SAMPLES + LATENCY; period++) begin
            #(instant(period, 25) - $realtime);
            check(25);
            #(instant(period, 75) - $realtime);
            check(75);
            if (valid === 1'b1) conversions++;
        end

        $display("logic_tb: %0d samples, %0d conversions checked, %0d resets, %0d latency edge checks",
                 SAMPLES, conversions, resets, latency_edges);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
