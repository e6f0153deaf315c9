// Linear stand-in for rtps_model, which the hand-written logic case is computed from
`timescale 1ns / 1ps

module rtps_model #(parameter string PARAMS = "params.txt") (
    input  logic       band,
    input  logic [4:0] code_a,
    input  logic [4:0] code_b,
    input  real        frequency,
    output real        gain_db,
    output real        phase_deg
);

    real slope_deg_per_ghz;
    real raw;

    initial begin
        int file;
        file = $fopen(PARAMS, "r");
        if (file == 0) $fatal(1, "rtps_model: cannot open %s", PARAMS);
        if ($fscanf(file, "slope_deg_per_ghz %f", slope_deg_per_ghz) != 1)
            $fatal(1, "rtps_model: %s is garbled", PARAMS);
        $fclose(file);
    end

    always @* begin
        if (band)
            raw = 150.0 + 10.75 * code_a + 0.5 * code_b + slope_deg_per_ghz * (frequency / 1e9 - 39.0);
        else
            raw = -35.0 + 11.5 * code_a - 0.25 * code_b + slope_deg_per_ghz * (frequency / 1e9 - 28.0);
        raw = raw - 360.0 * $floor(raw / 360.0);
        phase_deg = raw > 180.0 ? raw - 360.0 : raw;
        gain_db = -13.4 - 0.05 * code_a - 0.02 * code_b - 0.8 * band;
    end

endmodule
