// ---------------------------------------------------------------------------
// logic_reset_tb.sv  unknown outputs of the correction logic around reset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real PERIOD  = 100.0;
    localparam real START   = 10.0;
    localparam int  LATENCY = 5;
    localparam int  HELD    = 8;
    localparam int  SHOWN   = 10;

    logic phi1 = 0, phi2 = 0, rst_n = 1;

    // ------------------------------------------------------------------------
    // Two copies, inputs unknown and inputs random
    // ------------------------------------------------------------------------
    logic [6:1] unknown_hi = 'x, unknown_lo = 'x;
    logic [2:0] unknown_flash = 'x;
    logic [7:0] unknown_code;
    logic       unknown_valid, unknown_error;

    logic [6:1] random_hi, random_lo;
    logic [2:0] random_flash;
    logic [7:0] random_code;
    logic       random_valid, random_error;
    integer     seed = 1;

    lumpa_correct unknown_inputs (
        .phi1     (phi1),
        .phi2     (phi2),
        .rst_n    (rst_n),
        .stage_hi (unknown_hi),
        .stage_lo (unknown_lo),
        .flash    (unknown_flash),
        .code     (unknown_code),
        .valid    (unknown_valid),
        .error    (unknown_error)
    );

    lumpa_correct random_inputs (
        .phi1     (phi1),
        .phi2     (phi2),
        .rst_n    (rst_n),
        .stage_hi (random_hi),
        .stage_lo (random_lo),
        .flash    (random_flash),
        .code     (random_code),
        .valid    (random_valid),
        .error    (random_error)
    );

    // ------------------------------------------------------------------------
    // Phases and random decisions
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

    initial begin
        random_hi    = $random(seed);
        random_lo    = $random(seed);
        random_flash = $random(seed);
    end

    always @(negedge phi1 or negedge phi2) begin
        random_hi    = $random(seed);
        random_lo    = $random(seed);
        random_flash = $random(seed);
    end

    // ------------------------------------------------------------------------
    // Count
    // ------------------------------------------------------------------------
    int unknowns = 0;
    int instants = 0;
    int shown    = 0;

    function automatic int count_unknown(input logic [9:0] bits);
        int total;
        total = 0;
        for (int i = 0; i < 10; i++)
            if (bits[i] === 1'bx || bits[i] === 1'bz) total++;
        return total;
    endfunction

    // From the second rising phi1 after release the unknown inputs reach the
    // code and error of their copy, so only its valid is counted from then on.
    task automatic count(input logic data_known);
        int found;
        instants++;
        found = count_unknown({random_code, random_valid, random_error});
        if (data_known)
            found += count_unknown({unknown_code, unknown_valid, unknown_error});
        else
            found += count_unknown({8'b0, unknown_valid, 1'b0});
        unknowns += found;
        if (found > 0 && shown < SHOWN) begin
            shown++;
            $display("%0.1f ns, rst_n %b: random inputs code %b valid %b error %b, unknown inputs code %b valid %b error %b",
                     $realtime, rst_n, random_code, random_valid, random_error,
                     unknown_code, unknown_valid, unknown_error);
        end
    endtask

    function automatic real instant(input int period, input real offset);
        return START + period * PERIOD + offset;
    endfunction

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // rst_n is pulled low with an edge before the first phi1, because a low
    // level from time 0 is no event for the asynchronous reset.
    initial begin
        #2 rst_n = 0;

        // held
        #(5.0 - $realtime);                count(1);
        #(instant(0, 25) - $realtime);     count(1);
        #(instant(1, 75) - $realtime);     count(1);
        #(instant(4, 25) - $realtime);     count(1);
        #(instant(HELD - 1, 75) - $realtime);  count(1);

        // released in phi1 of period HELD, so valid is due in HELD + LATENCY
        #(instant(HELD, 30) - $realtime);  rst_n = 1;
        #1;                                count(1);
        for (int period = HELD + 1; period < HELD + LATENCY; period++) begin
            #(instant(period, 25) - $realtime);  count(period == HELD + 1);
            #(instant(period, 75) - $realtime);  count(period == HELD + 1);
        end

        $display("logic_reset_tb: outputs of both copies counted at %0d instants", instants);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
