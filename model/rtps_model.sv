// Real-number model of the Rigduo reflection-type phase shifter. It returns the gain and phase
// of S21 for one band and pair of DAC codes at one frequency. The coupler is solved as a
// four-port from its lumped elements, each load's reflection comes from its pi network (Cin,
// C1 bank, switched transformer, Cpi, C2 bank), and S21 is the coupler's transmission with both
// reflections put back on its thru and coupled ports. Every value comes from the parameter
// file that the block runs write at one corner.

module rtps_model #(
    parameter PARAMS = "params.txt"
) (
    input  logic       band,
    input  logic [4:0] code_a,
    input  logic [4:0] code_b,
    input  real        frequency,
    output real        gain_db,
    output real        phase_deg
);

    localparam int  Codes    = 32;
    localparam int  MaxCv    = 512;
    localparam real Z0       = 50.0;
    localparam real Pi       = 3.14159265358979323846;
    localparam real BandEdge = 33.5e9;

    // parameters
    real frequencies [0:1];
    real vrf;
    real dac_volts [0:Codes-1];
    int  cv_points;
    real cv_volts [0:MaxCv-1];
    real c1_c [0:1][0:MaxCv-1], c1_q [0:1][0:MaxCv-1];
    real c2_c [0:1][0:MaxCv-1], c2_q [0:1][0:MaxCv-1];
    real ron [0:1], con [0:1], coff [0:1], qoff [0:1];
    real cin_g [0:1], cin_c [0:1], cpi_g [0:1], cpi_c [0:1];
    real feed_a_g [0:1], feed_a_c [0:1], feed_b_g [0:1], feed_b_c [0:1];
    real cdc_in_g [0:1], cdc_in_c [0:1], feed_in_g [0:1], feed_in_c [0:1];
    real cg_in_g [0:1], cg_in_c [0:1], cm_in_g [0:1], cm_in_c [0:1];
    real cg_cpl_g [0:1], cg_cpl_c [0:1], wire_cpl_g [0:1], wire_cpl_c [0:1];
    real cm_out_g [0:1], cm_out_c [0:1], cg_thru_g [0:1], cg_thru_c [0:1];
    real wire_thru_g [0:1], wire_thru_c [0:1], feed_out_g [0:1], feed_out_c [0:1];
    real cg_out_g [0:1], cg_out_c [0:1], cdc_out_g [0:1], cdc_out_c [0:1];
    real hybrid_l1, hybrid_l2, hybrid_k, primary_l, secondary_l, transformer_k;
    real loss_a, loss_b;
    real wire_t, wire_n1, wire_p2, wire_n2, wire_s;
    real across_cin, across_cpi, across_primary;
    bit  loaded = 1'b0;

    // parameter file

    int file;

    task automatic fail(input string what);
        $fatal(1, "rtps_model: %s: %s", PARAMS, what);
    endtask

    task automatic expect_word(input string name);
        string word;
        if ($fscanf(file, " %s", word) != 1 || word != name)
            fail($sformatf("expected '%s', found '%s'", name, word));
    endtask

    function automatic real number(input string what);
        real value;
        if ($fscanf(file, " %g", value) != 1)
            $fatal(1, "rtps_model: %s: no number for %s", PARAMS, what);
        return value;
    endfunction

    task automatic read_pair(input string name, output real g28, output real c28, output real g39,
                             output real c39);
        real values [0:3];
        expect_word("element");
        expect_word(name);
        for (int k = 0; k < 4; k++)
            values[k] = number(name);
        g28 = values[0];
        c28 = values[1];
        g39 = values[2];
        c39 = values[3];
    endtask

    task automatic read_bank(input string name, output int points);
        real volts, count;
        expect_word("bank");
        expect_word(name);
        count = number("bank size");
        points = int'(count);
        if (points < 2 || points > MaxCv || real'(points) != count)
            fail($sformatf("bank %s has %g points", name, count));
        for (int k = 0; k < points; k++) begin
            volts = number("bank voltage");
            if (name == "c1") begin
                cv_volts[k] = volts;
                c1_c[0][k] = number("C1 at 28 GHz");
                c1_q[0][k] = number("C1 Q at 28 GHz");
                c1_c[1][k] = number("C1 at 39 GHz");
                c1_q[1][k] = number("C1 Q at 39 GHz");
            end else begin
                if (volts != cv_volts[k])
                    fail("the two banks are swept over different voltages");
                c2_c[0][k] = number("C2 at 28 GHz");
                c2_q[0][k] = number("C2 Q at 28 GHz");
                c2_c[1][k] = number("C2 at 39 GHz");
                c2_q[1][k] = number("C2 Q at 39 GHz");
            end
            if (k > 0 && cv_volts[k] <= cv_volts[k-1])
                fail("bank voltages do not rise");
        end
    endtask

    initial begin
        string word;
        real   count;
        int    points;

        file = $fopen(PARAMS, "r");
        if (file == 0)
            $fatal(1, "rtps_model: cannot open parameter file %s", PARAMS);

        expect_word("rigduo_model_parameters");
        expect_word("1");
        expect_word("corner");
        if ($fscanf(file, " %s", word) != 1)
            fail("no corner name");
        expect_word("frequencies");
        frequencies[0] = number("first frequency");
        frequencies[1] = number("second frequency");
        expect_word("vrf");
        vrf = number("vrf");

        // DAC levels
        expect_word("dac");
        count = number("DAC size");
        if (count != Codes)
            fail($sformatf("%g DAC levels, expected %0d", count, Codes));
        for (int code = 0; code < Codes; code++)
            dac_volts[code] = number("DAC level");

        // varactor banks
        read_bank("c1", cv_points);
        read_bank("c2", points);
        if (points != cv_points)
            fail("the two banks have different sweeps");

        // band switch
        expect_word("switch_on");
        ron[0] = number("Ron at 28 GHz");
        con[0] = number("Con at 28 GHz");
        ron[1] = number("Ron at 39 GHz");
        con[1] = number("Con at 39 GHz");
        expect_word("switch_off");
        coff[0] = number("Coff at 28 GHz");
        qoff[0] = number("Coff Q at 28 GHz");
        coff[1] = number("Coff at 39 GHz");
        qoff[1] = number("Coff Q at 39 GHz");

        // passives of the load and the coupler
        read_pair("cin", cin_g[0], cin_c[0], cin_g[1], cin_c[1]);
        read_pair("cpi", cpi_g[0], cpi_c[0], cpi_g[1], cpi_c[1]);
        read_pair("rfeed_a", feed_a_g[0], feed_a_c[0], feed_a_g[1], feed_a_c[1]);
        read_pair("rfeed_b", feed_b_g[0], feed_b_c[0], feed_b_g[1], feed_b_c[1]);
        read_pair("cdc_in", cdc_in_g[0], cdc_in_c[0], cdc_in_g[1], cdc_in_c[1]);
        read_pair("rfeed_in", feed_in_g[0], feed_in_c[0], feed_in_g[1], feed_in_c[1]);
        read_pair("cg_in", cg_in_g[0], cg_in_c[0], cg_in_g[1], cg_in_c[1]);
        read_pair("cm_in", cm_in_g[0], cm_in_c[0], cm_in_g[1], cm_in_c[1]);
        read_pair("cg_cpl", cg_cpl_g[0], cg_cpl_c[0], cg_cpl_g[1], cg_cpl_c[1]);
        read_pair("cwire_cpl", wire_cpl_g[0], wire_cpl_c[0], wire_cpl_g[1], wire_cpl_c[1]);
        read_pair("cm_out", cm_out_g[0], cm_out_c[0], cm_out_g[1], cm_out_c[1]);
        read_pair("cg_thru", cg_thru_g[0], cg_thru_c[0], cg_thru_g[1], cg_thru_c[1]);
        read_pair("cwire_thru", wire_thru_g[0], wire_thru_c[0], wire_thru_g[1], wire_thru_c[1]);
        read_pair("rfeed_out", feed_out_g[0], feed_out_c[0], feed_out_g[1], feed_out_c[1]);
        read_pair("cg_out", cg_out_g[0], cg_out_c[0], cg_out_g[1], cg_out_c[1]);
        read_pair("cdc_out", cdc_out_g[0], cdc_out_c[0], cdc_out_g[1], cdc_out_c[1]);

        // coils and wiring
        expect_word("coil");
        expect_word("hybrid");
        hybrid_l1 = number("hybrid coil");
        hybrid_l2 = number("hybrid coil");
        hybrid_k = number("hybrid coupling");
        expect_word("coil");
        expect_word("transformer");
        primary_l = number("primary");
        secondary_l = number("secondary");
        transformer_k = number("transformer coupling");
        expect_word("coil_loss");
        loss_a = number("coil loss a");
        loss_b = number("coil loss b");
        expect_word("wiring");
        wire_t = number("wiring at t");
        wire_n1 = number("wiring at n1");
        wire_p2 = number("wiring at p2");
        wire_n2 = number("wiring at n2");
        wire_s = number("wiring at s");
        expect_word("bridges");
        across_cin = number("wiring across Cin");
        across_cpi = number("wiring across Cpi");
        across_primary = number("wiring across the primary");
        expect_word("end");
        $fclose(file);
        loaded = 1'b1;
    end

    // complex arithmetic on (re, im) pairs

    task automatic c_mul(input real ar, input real ai, input real br, input real bi,
                         output real cr, output real ci);
        cr = ar * br - ai * bi;
        ci = ar * bi + ai * br;
    endtask

    task automatic c_div(input real ar, input real ai, input real br, input real bi,
                         output real cr, output real ci);
        real norm;
        norm = br * br + bi * bi;
        cr = (ar * br + ai * bi) / norm;
        ci = (ai * br - ar * bi) / norm;
    endtask

    task automatic c_inv(input real ar, input real ai, output real cr, output real ci);
        c_div(1.0, 0.0, ar, ai, cr, ci);
    endtask

    // elements

    // A capacitor's loss is a series resistance, so the admittance (G0, C0) measured at w0
    // becomes a series R and C and is taken to w from there.
    task automatic capacitor(input real g0, input real c0, input real w0, input real w,
                             output real yr, output real yi);
        real zr, zi, series_c;
        c_inv(g0, w0 * c0, zr, zi);
        series_c = -1.0 / (w0 * zi);
        c_inv(zr, -1.0 / (w * series_c), yr, yi);
    endtask

    task automatic resistor(input real g0, input real c0, input real w, output real yr, output real yi);
        yr = g0;
        yi = w * c0;
    endtask

    // C and Q of a bank at the control voltage, interpolated between the C-V points
    task automatic bank(input bit second, input int column, input real volts, input real w,
                        output real yr, output real yi);
        int  k;
        real share, c, q, w0;
        k = 0;
        while (k < cv_points - 2 && cv_volts[k+1] < volts)
            k++;
        share = (volts - cv_volts[k]) / (cv_volts[k+1] - cv_volts[k]);
        if (share < 0.0) share = 0.0;
        if (share > 1.0) share = 1.0;
        if (second) begin
            c = c2_c[column][k] + share * (c2_c[column][k+1] - c2_c[column][k]);
            q = c2_q[column][k] + share * (c2_q[column][k+1] - c2_q[column][k]);
        end else begin
            c = c1_c[column][k] + share * (c1_c[column][k+1] - c1_c[column][k]);
            q = c1_q[column][k] + share * (c1_q[column][k+1] - c1_q[column][k]);
        end
        w0 = 2.0 * Pi * frequencies[column];
        capacitor(w0 * c / q, c, w0, w, yr, yi);
    endtask

    // Two coupled windings, each L with Rs = a L in series and Rp = L / b across the L, as the
    // impedance matrix of the two branches.
    task automatic windings(input real l1, input real l2, input real k, input real w,
                            output real z11r, output real z11i, output real z12r, output real z12i,
                            output real z22r, output real z22i);
        real m, det, y11r, y11i, y12r, y12i, y22r, y22i, dr, di, tr, ti;
        m = k * $sqrt(l1 * l2);
        det = w * (l1 * l2 - m * m);
        // inverse of j w [[l1, m], [m, l2]], plus the parallel loss
        y11r = loss_b / l1;
        y11i = -l2 / det;
        y12r = 0.0;
        y12i = m / det;
        y22r = loss_b / l2;
        y22i = -l1 / det;
        // back to impedances, plus the series loss
        c_mul(y11r, y11i, y22r, y22i, dr, di);
        c_mul(y12r, y12i, y12r, y12i, tr, ti);
        dr = dr - tr;
        di = di - ti;
        c_div(y22r, y22i, dr, di, z11r, z11i);
        c_div(-y12r, -y12i, dr, di, z12r, z12i);
        c_div(y11r, y11i, dr, di, z22r, z22i);
        z11r = z11r + loss_a * l1;
        z22r = z22r + loss_a * l2;
    endtask

    // load

    // Impedance into Cin of one load: Cin, then the C1 node, the transformer's primary with the
    // switch across its secondary, the p2 node, Cpi and the C2 node.
    task automatic load_impedance(input bit switch_on, input int column, input real volts_a,
                                  input real volts_b, input real w, output real zr, output real zi);
        real w0, yr, yi, tr, ti, ur, ui;
        real z11r, z11i, z12r, z12i, z22r, z22i, termr, termi, lr, li;
        w0 = 2.0 * Pi * frequencies[column];

        // C2 node and Cpi
        bank(1'b1, column, volts_b, w, yr, yi);
        resistor(feed_b_g[column], feed_b_c[column], w, tr, ti);
        yr = yr + tr;
        yi = yi + ti + w * wire_n2;
        c_inv(yr, yi, zr, zi);
        capacitor(cpi_g[column], cpi_c[column], w0, w, tr, ti);
        c_inv(tr, ti + w * across_cpi, ur, ui);
        zr = zr + ur;
        zi = zi + ui;

        // p2 node
        c_inv(zr, zi, yr, yi);
        yi = yi + w * wire_p2;
        c_inv(yr, yi, zr, zi);

        // transformer, secondary shorted by the switch for n260
        windings(primary_l, secondary_l, transformer_k, w, z11r, z11i, z12r, z12i, z22r, z22i);
        if (switch_on)
            resistor(1.0 / ron[column], con[column], w, yr, yi);
        else
            capacitor(2.0 * Pi * frequencies[column] * coff[column] / qoff[column], coff[column], w0, w, yr, yi);
        yi = yi + w * wire_s;
        c_inv(yr, yi, termr, termi);
        c_mul(z12r, z12i, z12r, z12i, tr, ti);
        c_div(tr, ti, z22r + termr, z22i + termi, ur, ui);
        lr = z11r - ur;
        li = z11i - ui;
        c_inv(lr, li, tr, ti);
        c_inv(tr, ti + w * across_primary, lr, li);
        zr = zr + lr;
        zi = zi + li;

        // C1 node
        c_inv(zr, zi, yr, yi);
        bank(1'b0, column, volts_a, w, tr, ti);
        yr = yr + tr;
        yi = yi + ti + w * wire_n1;
        resistor(feed_a_g[column], feed_a_c[column], w, tr, ti);
        yr = yr + tr;
        yi = yi + ti;
        c_inv(yr, yi, zr, zi);

        // Cin
        capacitor(cin_g[column], cin_c[column], w0, w, tr, ti);
        c_inv(tr, ti + w * across_cin, ur, ui);
        zr = zr + ur;
        zi = zi + ui;
    endtask

    // coupler

    // nodes: rf_in, rf_out, thru, cpl are the ports, p_in and p_out the coil ends behind the DC blocks
    localparam int RfIn = 0, RfOut = 1, Thru = 2, Cpl = 3, PIn = 4, POut = 5;

    real nodal_r [0:5][0:5], nodal_i [0:5][0:5];
    real sr [0:3][0:3], si [0:3][0:3];
    real cached_frequency = -1.0;

    task automatic shunt(input int node, input real gr, input real gi);
        nodal_r[node][node] += gr;
        nodal_i[node][node] += gi;
    endtask

    task automatic series(input int from, input int to, input real gr, input real gi);
        shunt(from, gr, gi);
        shunt(to, gr, gi);
        nodal_r[from][to] -= gr;
        nodal_i[from][to] -= gi;
        nodal_r[to][from] -= gr;
        nodal_i[to][from] -= gi;
    endtask

    // a coil pair: a from a1 to a2, b from b1 to b2, branch currents Y (v_a1 - v_a2, v_b1 - v_b2)
    task automatic coil_pair(input int a1, input int a2, input int b1, input int b2, input real w);
        real z11r, z11i, z12r, z12i, z22r, z22i, dr, di, tr, ti;
        real br [0:1][0:1], bi [0:1][0:1];
        int  ends [0:1][0:1];
        windings(hybrid_l1, hybrid_l2, hybrid_k, w, z11r, z11i, z12r, z12i, z22r, z22i);
        c_mul(z11r, z11i, z22r, z22i, dr, di);
        c_mul(z12r, z12i, z12r, z12i, tr, ti);
        dr = dr - tr;
        di = di - ti;
        c_div(z22r, z22i, dr, di, br[0][0], bi[0][0]);
        c_div(-z12r, -z12i, dr, di, br[0][1], bi[0][1]);
        br[1][0] = br[0][1];
        bi[1][0] = bi[0][1];
        c_div(z11r, z11i, dr, di, br[1][1], bi[1][1]);
        ends[0][0] = a1;
        ends[0][1] = a2;
        ends[1][0] = b1;
        ends[1][1] = b2;
        for (int i = 0; i < 2; i++)
            for (int j = 0; j < 2; j++) begin
                nodal_r[ends[i][0]][ends[j][0]] += br[i][j];
                nodal_i[ends[i][0]][ends[j][0]] += bi[i][j];
                nodal_r[ends[i][0]][ends[j][1]] -= br[i][j];
                nodal_i[ends[i][0]][ends[j][1]] -= bi[i][j];
                nodal_r[ends[i][1]][ends[j][0]] -= br[i][j];
                nodal_i[ends[i][1]][ends[j][0]] -= bi[i][j];
                nodal_r[ends[i][1]][ends[j][1]] += br[i][j];
                nodal_i[ends[i][1]][ends[j][1]] += bi[i][j];
            end
    endtask

    // in-place inverse of the n x n complex matrix in work, Gauss-Jordan with pivoting
    real work_r [0:3][0:7], work_i [0:3][0:7];

    task automatic invert(input int n);
        int  pivot;
        real pr, pi_, fr, fi, tr, ti, best;
        for (int i = 0; i < n; i++)
            for (int j = 0; j < n; j++) begin
                work_r[i][n+j] = (i == j) ? 1.0 : 0.0;
                work_i[i][n+j] = 0.0;
            end
        for (int col = 0; col < n; col++) begin
            pivot = col;
            best = 0.0;
            for (int row = col; row < n; row++)
                if (work_r[row][col] * work_r[row][col] + work_i[row][col] * work_i[row][col] > best) begin
                    best = work_r[row][col] * work_r[row][col] + work_i[row][col] * work_i[row][col];
                    pivot = row;
                end
            if (best == 0.0)
                $fatal(1, "rtps_model: singular matrix at %g Hz", frequency);
            for (int j = 0; j < 2 * n; j++) begin
                tr = work_r[col][j];
                ti = work_i[col][j];
                work_r[col][j] = work_r[pivot][j];
                work_i[col][j] = work_i[pivot][j];
                work_r[pivot][j] = tr;
                work_i[pivot][j] = ti;
            end
            c_inv(work_r[col][col], work_i[col][col], pr, pi_);
            for (int j = 0; j < 2 * n; j++) begin
                c_mul(work_r[col][j], work_i[col][j], pr, pi_, tr, ti);
                work_r[col][j] = tr;
                work_i[col][j] = ti;
            end
            for (int row = 0; row < n; row++)
                if (row != col) begin
                    fr = work_r[row][col];
                    fi = work_i[row][col];
                    for (int j = 0; j < 2 * n; j++) begin
                        c_mul(fr, fi, work_r[col][j], work_i[col][j], tr, ti);
                        work_r[row][j] -= tr;
                        work_i[row][j] -= ti;
                    end
                end
        end
    endtask

    // The coupler's four-port S-parameters in 50 ohm: its nodal matrix, reduced to the ports,
    // then S = (I - Z0 Y)(I + Z0 Y)^-1.
    task automatic coupler_s(input int column, input real w);
        real w0, gr, gi, dr, di, tr, ti, er, ei;
        real kr [0:3][0:3], ki [0:3][0:3];
        w0 = 2.0 * Pi * frequencies[column];
        for (int i = 0; i < 6; i++)
            for (int j = 0; j < 6; j++) begin
                nodal_r[i][j] = 0.0;
                nodal_i[i][j] = 0.0;
            end

        // input side
        capacitor(cdc_in_g[column], cdc_in_c[column], w0, w, gr, gi);
        series(RfIn, PIn, gr, gi);
        resistor(feed_in_g[column], feed_in_c[column], w, gr, gi);
        shunt(PIn, gr, gi);
        capacitor(cg_in_g[column], cg_in_c[column], w0, w, gr, gi);
        shunt(PIn, gr, gi);
        capacitor(cm_in_g[column], cm_in_c[column], w0, w, gr, gi);
        series(PIn, Cpl, gr, gi);
        capacitor(cg_cpl_g[column], cg_cpl_c[column], w0, w, gr, gi);
        shunt(Cpl, gr, gi);
        capacitor(wire_cpl_g[column], wire_cpl_c[column], w0, w, gr, gi);
        shunt(Cpl, gr, gi);

        // coils, a from p_in to thru, b from cpl to p_out
        coil_pair(PIn, Thru, Cpl, POut, w);

        // output side
        capacitor(cm_out_g[column], cm_out_c[column], w0, w, gr, gi);
        series(Thru, POut, gr, gi);
        capacitor(cg_thru_g[column], cg_thru_c[column], w0, w, gr, gi);
        shunt(Thru, gr, gi);
        capacitor(wire_thru_g[column], wire_thru_c[column], w0, w, gr, gi);
        shunt(Thru, gr, gi);
        resistor(feed_out_g[column], feed_out_c[column], w, gr, gi);
        shunt(POut, gr, gi);
        capacitor(cg_out_g[column], cg_out_c[column], w0, w, gr, gi);
        shunt(POut, gr, gi);
        capacitor(cdc_out_g[column], cdc_out_c[column], w0, w, gr, gi);
        series(RfOut, POut, gr, gi);

        // reduce p_in and p_out away: Y_ports - Y_pi Y_ii^-1 Y_ip
        for (int i = 0; i < 2; i++)
            for (int j = 0; j < 2; j++) begin
                work_r[i][j] = nodal_r[PIn+i][PIn+j];
                work_i[i][j] = nodal_i[PIn+i][PIn+j];
            end
        invert(2);
        for (int i = 0; i < 4; i++)
            for (int j = 0; j < 4; j++) begin
                kr[i][j] = nodal_r[i][j];
                ki[i][j] = nodal_i[i][j];
                for (int m = 0; m < 2; m++)
                    for (int n = 0; n < 2; n++) begin
                        c_mul(nodal_r[i][PIn+m], nodal_i[i][PIn+m], work_r[m][2+n], work_i[m][2+n], dr, di);
                        c_mul(dr, di, nodal_r[PIn+n][j], nodal_i[PIn+n][j], tr, ti);
                        kr[i][j] -= tr;
                        ki[i][j] -= ti;
                    end
            end

        // S from Y
        for (int i = 0; i < 4; i++)
            for (int j = 0; j < 4; j++) begin
                work_r[i][j] = (i == j ? 1.0 : 0.0) + Z0 * kr[i][j];
                work_i[i][j] = Z0 * ki[i][j];
            end
        invert(4);
        for (int i = 0; i < 4; i++)
            for (int j = 0; j < 4; j++) begin
                sr[i][j] = 0.0;
                si[i][j] = 0.0;
                for (int m = 0; m < 4; m++) begin
                    er = (i == m ? 1.0 : 0.0) - Z0 * kr[i][m];
                    ei = -Z0 * ki[i][m];
                    c_mul(er, ei, work_r[m][4+j], work_i[m][4+j], tr, ti);
                    sr[i][j] += tr;
                    si[i][j] += ti;
                end
            end
    endtask

    // shifter

    // S21 = S_out,in + S_out,l G (I - S_ll G)^-1 S_l,in over the load ports l = thru, cpl, where
    // the two loads are equal, so G is their common reflection times the identity.
    task automatic evaluate();
        int  column;
        real w, zr, zi, yr_, yi_, gr, gi, dr, di;
        real m11r, m11i, m12r, m12i, m21r, m21i, m22r, m22i, detr, deti;
        real vr, vi, ur, ui, tr, ti, s21r, s21i;
        column = (frequency < BandEdge) ? 0 : 1;
        w = 2.0 * Pi * frequency;
        if (frequency != cached_frequency) begin
            coupler_s(column, w);
            cached_frequency = frequency;
        end

        // load reflection, with the wiring at t
        load_impedance(band, column, dac_volts[code_a], dac_volts[code_b], w, zr, zi);
        c_inv(zr, zi, yr_, yi_);
        yi_ = yi_ + w * wire_t;
        c_inv(yr_, yi_, zr, zi);
        c_div(zr - Z0, zi, zr + Z0, zi, gr, gi);

        // (I - S_ll G)^-1
        c_mul(sr[Thru][Thru], si[Thru][Thru], gr, gi, tr, ti);
        m11r = 1.0 - tr;
        m11i = -ti;
        c_mul(sr[Thru][Cpl], si[Thru][Cpl], gr, gi, m12r, m12i);
        m12r = -m12r;
        m12i = -m12i;
        c_mul(sr[Cpl][Thru], si[Cpl][Thru], gr, gi, m21r, m21i);
        m21r = -m21r;
        m21i = -m21i;
        c_mul(sr[Cpl][Cpl], si[Cpl][Cpl], gr, gi, tr, ti);
        m22r = 1.0 - tr;
        m22i = -ti;
        c_mul(m11r, m11i, m22r, m22i, detr, deti);
        c_mul(m12r, m12i, m21r, m21i, tr, ti);
        detr = detr - tr;
        deti = deti - ti;

        // v = (I - S_ll G)^-1 S_l,in
        c_mul(m22r, m22i, sr[Thru][RfIn], si[Thru][RfIn], vr, vi);
        c_mul(m12r, m12i, sr[Cpl][RfIn], si[Cpl][RfIn], tr, ti);
        c_div(vr - tr, vi - ti, detr, deti, vr, vi);
        c_mul(m11r, m11i, sr[Cpl][RfIn], si[Cpl][RfIn], ur, ui);
        c_mul(m21r, m21i, sr[Thru][RfIn], si[Thru][RfIn], tr, ti);
        c_div(ur - tr, ui - ti, detr, deti, ur, ui);

        // S21
        c_mul(sr[RfOut][Thru], si[RfOut][Thru], vr, vi, dr, di);
        c_mul(sr[RfOut][Cpl], si[RfOut][Cpl], ur, ui, tr, ti);
        c_mul(dr + tr, di + ti, gr, gi, s21r, s21i);
        s21r = s21r + sr[RfOut][RfIn];
        s21i = s21i + si[RfOut][RfIn];
        gain_db = 10.0 * $log10(s21r * s21r + s21i * s21i);
        phase_deg = $atan2(s21i, s21r) * 180.0 / Pi;
    endtask

    always @(band or code_a or code_b or frequency or loaded)
        if (loaded) begin
            if ((^{band, code_a, code_b}) === 1'bx || frequency <= 0.0) begin
                gain_db = 0.0 / 0.0;
                phase_deg = 0.0 / 0.0;
            end else
                evaluate();
        end

endmodule
