// ---------------------------------------------------------------------------
// lumpa_model.sv  real-number model of the LUMPA converter
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// Stage k (1 to 6) decides on its input v against its two thresholds and
// passes on the residue
//
//     D       = +1 if v > thr_hi[k], -1 if v < thr_lo[k], else 0
//     residue = gain[k] * v - D * weight[k] * vref + offset[k]
//
// where gain is the measured closed-loop gain (capacitor ratio and finite
// loop gain together) and weight the measured DAC weight. The noise of a
// stage enters at its input as a seeded normal value of rms noise[k]. The
// flash counts how many of its three thresholds the last residue exceeds.
// The decisions reach the product correction logic at the instants the
// converter gives them: odd stages and the flash as phi1 ends, even stages
// as phi2 ends.
//
// The parameters come from block runs of the transistor circuit at one
// corner and mismatch sample (scripts/model_blocks.tcl):
//   vref, gain, weight, offset   stage residues at held inputs (the whole
//                                converter core, front cells extracted)
//   thr_hi, thr_lo, flash_thr    trip point of every comparator with the
//                                ladder, by successive approximation
//   noise                        .noise of the sampling network (kT/C);
//                                the OTA's hold-phase noise is not in it
module lumpa_model (
    input  logic       phi1,
    input  logic       phi2,
    input  logic       rst_n,
    input  real        vin,
    output logic [7:0] code,
    output logic       valid,
    output logic       error
);

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    real vref;
    real gain   [1:6];
    real weight [1:6];
    real offset [1:6];
    real noise  [1:6];
    real thr_hi [1:6];
    real thr_lo [1:6];
    real flash_thr [0:2];
    integer seed;

    // A parameter file holds "name value" lines, names as above with the
    // stage or flash index appended (gain1, thr_hi3, flash_thr0). Every
    // parameter starts unset, and a file that leaves one unset fails.
    localparam real UNSET = 1.0e30;

    task automatic load(input string path);
        integer handle, count, index, missing;
        string  name, last;
        real    value;

        vref = UNSET;
        seed = -1;
        for (int k = 1; k <= 6; k++) begin
            gain[k]   = UNSET;  weight[k] = UNSET;  offset[k] = UNSET;
            noise[k]  = UNSET;  thr_hi[k] = UNSET;  thr_lo[k] = UNSET;
        end
        for (int k = 0; k < 3; k++) flash_thr[k] = UNSET;

        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "lumpa_model: no parameter file %s", path);
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%s %f\n", name, value);
            if (count != 2) $fatal(1, "lumpa_model: unreadable line in %s", path);
            if (name == "vref") vref = value;
            else if (name == "seed") seed = $rtoi(value);
            else begin
                last  = name.substr(name.len() - 1, name.len() - 1);
                index = last.atoi();
                name  = name.substr(0, name.len() - 2);
                if (name == "flash_thr" ? index < 0 || index > 2 : index < 1 || index > 6)
                    $fatal(1, "lumpa_model: index %0d out of range for %s in %s", index, name, path);
                if      (name == "gain")      gain[index]      = value;
                else if (name == "weight")    weight[index]    = value;
                else if (name == "offset")    offset[index]    = value;
                else if (name == "noise")     noise[index]     = value;
                else if (name == "thr_hi")    thr_hi[index]    = value;
                else if (name == "thr_lo")    thr_lo[index]    = value;
                else if (name == "flash_thr") flash_thr[index] = value;
                else $fatal(1, "lumpa_model: unknown parameter %s in %s", name, path);
            end
        end
        $fclose(handle);

        missing = (vref == UNSET) + (seed < 0);
        for (int k = 1; k <= 6; k++)
            missing += (gain[k] == UNSET) + (weight[k] == UNSET) + (offset[k] == UNSET)
                     + (noise[k] == UNSET) + (thr_hi[k] == UNSET) + (thr_lo[k] == UNSET);
        for (int k = 0; k < 3; k++) missing += (flash_thr[k] == UNSET);
        if (missing != 0) $fatal(1, "lumpa_model: %0d parameters missing in %s", missing, path);
    endtask

    // ------------------------------------------------------------------------
    // Noise
    // ------------------------------------------------------------------------
    // Box-Muller on the seeded generator, so a run repeats exactly
    function automatic real normal();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // ------------------------------------------------------------------------
    // Pipeline of one sample
    // ------------------------------------------------------------------------
    // The decisions of one sample, packed as {hi, lo, flash}: stage_hi and
    // stage_lo are each stage's comparator outputs, a thermometer pair, and
    // flash the three flash comparators.
    function automatic logic [14:0] convert(input real sample);
        logic [6:1] hi, lo;
        logic [2:0] count;
        real v, d;
        v = sample;
        for (int k = 1; k <= 6; k++) begin
            v = v + noise[k] * normal();
            hi[k] = v > thr_hi[k];
            lo[k] = v > thr_lo[k];
            d = (hi[k] ? 1.0 : 0.0) + (lo[k] ? 1.0 : 0.0) - 1.0;
            v = gain[k] * v - d * weight[k] * vref + offset[k];
        end
        for (int j = 0; j < 3; j++) count[j] = v > flash_thr[j];
        return {hi, lo, count};
    endfunction

    // ------------------------------------------------------------------------
    // Decision timing
    // ------------------------------------------------------------------------
    // Sample n is taken as phi1 falls in period n. Stage k decides on it
    // (k - 1) half periods later, and the flash three periods later, so the
    // odd stages show samples n, n - 1 and n - 2 as phi1 falls in period n,
    // and the even stages samples n, n - 1 and n - 2 as phi2 falls.
    logic [6:1] history_hi [0:3];
    logic [6:1] history_lo [0:3];
    logic [2:0] history_flash [0:3];
    logic [6:1] stage_hi, stage_lo;
    logic [2:0] flash;

    initial begin
        stage_hi = '0;
        stage_lo = '0;
        flash    = '0;
        for (int n = 0; n < 4; n++) begin
            history_hi[n]    = '0;
            history_lo[n]    = '0;
            history_flash[n] = '0;
        end
    end

    always @(negedge phi1) begin
        for (int n = 3; n > 0; n--) begin
            history_hi[n]    = history_hi[n - 1];
            history_lo[n]    = history_lo[n - 1];
            history_flash[n] = history_flash[n - 1];
        end
        {history_hi[0], history_lo[0], history_flash[0]} = convert(vin);
        stage_hi[1] = history_hi[0][1];  stage_lo[1] = history_lo[0][1];
        stage_hi[3] = history_hi[1][3];  stage_lo[3] = history_lo[1][3];
        stage_hi[5] = history_hi[2][5];  stage_lo[5] = history_lo[2][5];
        flash       = history_flash[3];
    end

    always @(negedge phi2) begin
        stage_hi[2] = history_hi[0][2];  stage_lo[2] = history_lo[0][2];
        stage_hi[4] = history_hi[1][4];  stage_lo[4] = history_lo[1][4];
        stage_hi[6] = history_hi[2][6];  stage_lo[6] = history_lo[2][6];
    end

    // ------------------------------------------------------------------------
    // Correction logic of the product
    // ------------------------------------------------------------------------
    lumpa_correct correct (
        .phi1     (phi1),
        .phi2     (phi2),
        .rst_n    (rst_n),
        .stage_hi (stage_hi),
        .stage_lo (stage_lo),
        .flash    (flash),
        .code     (code),
        .valid    (valid),
        .error    (error)
    );

endmodule
