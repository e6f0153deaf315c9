// Table search grid on the model: S21 of the listed code pairs at the listed frequencies of one band

module rtps_search #(
    parameter PARAMS = "params.txt"
);

    logic [4:0] code_a, code_b;
    logic       band;
    real        frequency, gain_db, phase_deg;

    rtps_model #(.PARAMS(PARAMS)) model (.*);

    string points_path, out_path;
    int    points, out, frequencies, pairs, band_number, a, b;
    real   grid [0:63];

    initial begin
        if (!$value$plusargs("points=%s", points_path) || !$value$plusargs("out=%s", out_path))
            $fatal(1, "rtps_search: give +points=FILE and +out=FILE");
        points = $fopen(points_path, "r");
        if (points == 0)
            $fatal(1, "rtps_search: cannot open %s", points_path);
        if ($fscanf(points, " %d %d %d", band_number, frequencies, pairs) != 3 || frequencies > 64)
            $fatal(1, "rtps_search: %s has no header line 'band frequencies pairs'", points_path);
        for (int k = 0; k < frequencies; k++)
            if ($fscanf(points, " %g", grid[k]) != 1)
                $fatal(1, "rtps_search: %s lists fewer than %0d frequencies", points_path, frequencies);
        out = $fopen(out_path, "w");
        band = band_number[0];
        #1;

        for (int pair = 0; pair < pairs; pair++) begin
            if ($fscanf(points, " %d %d", a, b) != 2)
                $fatal(1, "rtps_search: %s lists fewer than %0d code pairs", points_path, pairs);
            code_a = a[4:0];
            code_b = b[4:0];
            for (int k = 0; k < frequencies; k++) begin
                frequency = grid[k];
                #1;
                $fwrite(out, "%0d %0d %.6e %.9f %.9f\n", a, b, frequency, gain_db, phase_deg);
            end
        end
        $fclose(out);
        $finish;
    end

endmodule
