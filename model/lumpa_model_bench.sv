// ---------------------------------------------------------------------------
// lumpa_model_bench.sv  sine and level runs of the real-number model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// Plusargs
//   +params=FILE     model parameters
//   +codes=FILE      output, one code per conversion
//   +sine=N,M,A      N conversions of a sine of M cycles, amplitude A (V)
//   +levels=FILE     or one conversion for each level in FILE (V)
module lumpa_model_bench;

    localparam real PERIOD  = 100.0;
    localparam real START   = 10.0;
    localparam int  LATENCY = 5;
    localparam real PI      = 3.141592653589793;

    logic phi1 = 0, phi2 = 0, rst_n = 1;
    real  vin  = 0.0;
    logic [7:0] code;
    logic valid, error;

    lumpa_model model (.*);

    // ------------------------------------------------------------------------
    // Phases
    // ------------------------------------------------------------------------
    // 100 ns period, phi2 half a period after phi1, 4 ns apart at each end
    always begin
        #(START);
        forever begin
            phi1 = 1;  #46;
            phi1 = 0;  #4;
            phi2 = 1;  #46;
            phi2 = 0;  #4;
        end
    end

    // an edge, because a level at time 0 is no event for the logic
    initial begin
        #5 rst_n = 0;
        #1 rst_n = 1;
    end

    // ------------------------------------------------------------------------
    // Input
    // ------------------------------------------------------------------------
    string params_path, codes_path, levels_path, sine_text;
    int    conversions, cycles, handle, out, count;
    real   amplitude, level;
    real   levels [$];

    initial begin
        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "model bench: +params= missing");
        if (!$value$plusargs("codes=%s", codes_path))   $fatal(1, "model bench: +codes= missing");
        model.load(params_path);

        if ($value$plusargs("sine=%s", sine_text)) begin
            if ($sscanf(sine_text, "%d,%d,%f", conversions, cycles, amplitude) != 3)
                $fatal(1, "model bench: +sine=%s is not N,M,A", sine_text);
            for (int n = 0; n < conversions; n++)
                levels.push_back(amplitude * $sin(2.0 * PI * cycles * n / conversions));
        end else if ($value$plusargs("levels=%s", levels_path)) begin
            handle = $fopen(levels_path, "r");
            if (handle == 0) $fatal(1, "model bench: no levels file %s", levels_path);
            while ($fscanf(handle, "%f", level) == 1) levels.push_back(level);
            $fclose(handle);
            conversions = levels.size();
        end else
            $fatal(1, "model bench: give +sine= or +levels=");
        if (conversions < 1) $fatal(1, "model bench: no conversions");

        // each level is set in the middle of the phi2 before its sample
        vin = levels[0];
        for (int n = 1; n < conversions; n++) begin
            #(START + (n - 0.25) * PERIOD - $realtime);
            vin = levels[n];
        end
    end

    // ------------------------------------------------------------------------
    // Codes
    // ------------------------------------------------------------------------
    // The code of conversion n is read in the middle of period n + LATENCY.
    initial begin
        out = 0;
        wait (conversions > 0);
        out = $fopen(codes_path, "w");
        if (out == 0) $fatal(1, "model bench: cannot write %s", codes_path);
        count = 0;
        #(START + LATENCY * PERIOD + PERIOD / 2);
        while (count < conversions) begin
            if (valid !== 1'b1 || $isunknown(code)) $fatal(1, "model bench: no valid code for conversion %0d", count);
            $fdisplay(out, "%0d", code);
            count++;
            #(PERIOD);
        end
        $fclose(out);
        $finish;
    end

endmodule
