// Self-checking testbench of beam_state around the real-number model
`timescale 1ns / 1ps

// The model's parameter file comes in as a define, because Icarus cannot pass a
// bench parameter on to the string parameter of an instance.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "params.txt"
`endif

module logic_bench;

    localparam int  Entries         = 32;
    localparam int  States          = 16;
    localparam int  FrameBits       = 15;
    localparam real SclkPeriod      = 20.0;
    localparam real Half            = SclkPeriod / 2.0;
    localparam real StateStep       = 22.5;
    localparam real PhaseTolerance  = 0.01;
    localparam real GainTolerance   = 0.01;
    localparam real CentreN261      = 28e9;
    localparam real CentreN260      = 39e9;

    logic       sclk      = 1'b0;
    logic       rst_n     = 1'b1;
    logic       sdi       = 1'b0;
    logic       load      = 1'b0;
    logic       strobe    = 1'b0;
    logic [3:0] sel_state = '0;
    logic       sel_band  = 1'b0;
    wire  [4:0] code_a;
    wire  [4:0] code_b;
    wire        band;

    real frequency = CentreN261;
    real gain_db;
    real phase_deg;

    beam_state dut (
        .sclk, .rst_n, .sdi, .load, .strobe, .sel_state, .sel_band,
        .code_a, .code_b, .band
    );

    rtps_model #(.PARAMS(`MODEL_PARAMS)) model (
        .band, .code_a, .code_b, .frequency, .gain_db, .phase_deg
    );

    // Readable table and load file
    logic [4:0]  table_code_a[Entries];
    logic [4:0]  table_code_b[Entries];
    real         table_phase [Entries];
    real         table_gain  [Entries];
    real         table_error [Entries];
    real         table_centre[2];
    logic [14:0] load_frames [Entries];

    // What the register must hold now
    logic [9:0]  expected[Entries];
    real         applied_phase[Entries];

    int  failures = 0;
    int  entries_checked = 0;
    real last_write = -1e9;

    // Text helpers
    // Icarus has no ref arguments and no getc, so split fills a bench-wide queue and
    // characters are read by index.
    string tokens[$];

    // Icarus reads "\r" as a plain r, so tab, line feed and carriage return go by code
    function automatic bit is_space(input byte character);
        return character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    task automatic split(input string line);
        int start = -1;
        tokens.delete();
        for (int i = 0; i <= line.len(); i++) begin
            if (i == line.len() || is_space(line[i])) begin
                if (start >= 0) tokens.push_back(line.substr(start, i - 1));
                start = -1;
            end else if (start < 0) begin
                start = i;
            end
        end
    endtask

    function automatic bit is_count(input string token);
        if (token.len() == 0) return 0;
        for (int i = 0; i < token.len(); i++)
            if (!is_digit(token[i])) return 0;
        return 1;
    endfunction

    // A signed decimal number, with an optional fraction and exponent
    function automatic bit is_number(input string token);
        int i = 0;
        int digits = 0;
        if (token.len() == 0) return 0;
        if (token[0] == "+" || token[0] == "-") i++;
        while (i < token.len() && is_digit(token[i])) begin
            i++;
            digits++;
        end
        if (i < token.len() && token[i] == ".") begin
            i++;
            while (i < token.len() && is_digit(token[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0) return 0;
        if (i < token.len() && (token[i] == "e" || token[i] == "E")) begin
            int exponent_digits = 0;
            i++;
            if (i < token.len() && (token[i] == "+" || token[i] == "-")) i++;
            while (i < token.len() && is_digit(token[i])) begin
                i++;
                exponent_digits++;
            end
            if (exponent_digits == 0) return 0;
        end
        return i == token.len();
    endfunction

    function automatic string band_name(input int band_bit);
        return band_bit ? "n260" : "n261";
    endfunction

    function automatic real wrap(input real angle);
        real folded = angle - 360.0 * $floor(angle / 360.0);
        return folded > 180.0 ? folded - 360.0 : folded;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("logic fail at %0.1f ns: %s", $realtime, message);
    endtask

    // Table reading
    task automatic read_table(input string path);
        int      file;
        int      line_number = 0;
        int      count = 0;
        bit      centre_seen[2] = '{0, 0};
        string   line;
        string   first;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "logic: cannot open the table %s", path);

        while ($fgets(line, file) > 0) begin
            line_number++;
            split(line);
            if (tokens.size() == 0) continue;

            first = tokens[0];
            if (first[0] == "#") begin
                if (tokens.size() >= 2 && tokens[0] == "#" && tokens[1] == "centre_hz") begin
                    int band_bit;
                    if (tokens.size() != 4 || !is_number(tokens[3])
                            || (tokens[2] != "n261" && tokens[2] != "n260"))
                        $fatal(1, "logic: %s line %0d: garbled centre line", path, line_number);
                    band_bit = tokens[2] == "n260";
                    table_centre[band_bit] = tokens[3].atoreal();
                    centre_seen[band_bit] = 1;
                end
                continue;
            end

            if (tokens.size() != 8 || !is_count(tokens[0]) || !is_count(tokens[2])
                    || !is_count(tokens[3]) || !is_count(tokens[4]) || !is_number(tokens[5])
                    || !is_number(tokens[6]) || !is_number(tokens[7]))
                $fatal(1, "logic: %s line %0d: garbled entry", path, line_number);
            if (count >= Entries)
                $fatal(1, "logic: %s line %0d: more than %0d entries", path, line_number, Entries);
            if (tokens[0].atoi() != count || tokens[1] != band_name(count / States)
                    || tokens[2].atoi() != count % States)
                $fatal(1, "logic: %s line %0d: expected entry %0d (%s state %0d)", path, line_number,
                       count, band_name(count / States), count % States);
            if (tokens[3].atoi() > 31 || tokens[4].atoi() > 31)
                $fatal(1, "logic: %s line %0d: code out of range", path, line_number);

            table_code_a[count] = 5'(tokens[3].atoi());
            table_code_b[count] = 5'(tokens[4].atoi());
            table_phase[count]  = tokens[5].atoreal();
            table_gain[count]   = tokens[6].atoreal();
            table_error[count]  = tokens[7].atoreal();
            count++;
        end
        $fclose(file);

        if (count != Entries)
            $fatal(1, "logic: %s holds %0d entries, not %0d", path, count, Entries);
        if (!centre_seen[0] || !centre_seen[1])
            $fatal(1, "logic: %s lacks a centre_hz line for each band", path);
        if (table_centre[0] != CentreN261 || table_centre[1] != CentreN260)
            $fatal(1, "logic: %s gives band centres %g and %g Hz, not 28 and 39 GHz", path,
                   table_centre[0], table_centre[1]);
    endtask

    task automatic read_load_file(input string path);
        int    file;
        int    count = 0;
        string line;
        string frame_text;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "logic: cannot open the load file %s", path);

        while ($fgets(line, file) > 0) begin
            split(line);
            if (tokens.size() == 0) continue;
            if (tokens.size() != 1 || tokens[0].len() != FrameBits)
                $fatal(1, "logic: %s line %0d: not a frame of %0d bits", path, count + 1, FrameBits);
            if (count >= Entries)
                $fatal(1, "logic: %s holds more than %0d frames", path, Entries);
            frame_text = tokens[0];
            for (int i = 0; i < FrameBits; i++) begin
                if (frame_text[i] != "0" && frame_text[i] != "1")
                    $fatal(1, "logic: %s line %0d: not a frame of %0d bits", path, count + 1, FrameBits);
                load_frames[count][FrameBits - 1 - i] = frame_text[i] == "1";
            end
            count++;
        end
        $fclose(file);

        if (count != Entries)
            $fatal(1, "logic: %s holds %0d frames, not %0d", path, count, Entries);
    endtask

    // Serial interface
    // sdi changes half a period ahead of each rising sclk edge, and load falls one
    // full period after the last one, as in the channel bench.
    task automatic shift_bits(input logic [15:0] word, input int bits);
        load = 1'b1;
        for (int k = bits - 1; k >= 0; k--) begin
            sdi = word[k];
            #(Half) sclk = 1'b1;
            #(Half) sclk = 1'b0;
        end
    endtask

    task automatic close_frame();
        #(Half) load = 1'b0;
        last_write = $realtime;
        sdi = 1'b0;
    endtask

    task automatic send_frame(input logic [15:0] word, input int bits);
        shift_bits(word, bits);
        close_frame();
    endtask

    // The first strobe after a frame comes exactly one sclk period after the write.
    task automatic apply(input int address);
        #(Half);
        sel_band  = address[4];
        sel_state = address[3:0];
        #(Half) raise_strobe();
        #(Half) strobe = 1'b0;
    endtask

    // A strobe within one sclk period of a write would be a bench bug, because the
    // register promises nothing about it.
    task automatic raise_strobe();
        if ($realtime - last_write < SclkPeriod - 1e-3)
            $fatal(1, "logic: strobe %.1f ns after the write at %.1f ns", $realtime - last_write, last_write);
        strobe = 1'b1;
    endtask

    task automatic check_outputs(input string context_name, input int address, input logic [9:0] entry);
        if (code_a !== entry[9:5])
            fail($sformatf("%s: entry %0d code_a expected %0d, seen %0d", context_name, address,
                           entry[9:5], code_a));
        if (code_b !== entry[4:0])
            fail($sformatf("%s: entry %0d code_b expected %0d, seen %0d", context_name, address,
                           entry[4:0], code_b));
        if (band !== 1'(address >> 4))
            fail($sformatf("%s: entry %0d band expected %0d, seen %b", context_name, address,
                           address >> 4, band));
    endtask

    task automatic check_table(input string context_name);
        for (int address = 0; address < Entries; address++) begin
            apply(address);
            check_outputs(context_name, address, expected[address]);
        end
    endtask

    // Table sweep
    task automatic check_model(input int address);
        real phase_difference;
        frequency = table_centre[address / States];
        #1;
        applied_phase[address] = phase_deg;
        phase_difference = wrap(phase_deg - table_phase[address]);
        if (magnitude(phase_difference) > PhaseTolerance)
            fail($sformatf("entry %0d phase expected %.3f deg, seen %.3f deg", address,
                           table_phase[address], phase_deg));
        if (magnitude(gain_db - table_gain[address]) > GainTolerance)
            fail($sformatf("entry %0d gain expected %.3f dB, seen %.3f dB", address,
                           table_gain[address], gain_db));
    endtask

    // Each state's step from state 0, less k x 22.5 deg and less the band's mean of that,
    // must be the error that the table lists.
    task automatic check_steps();
        for (int band_bit = 0; band_bit < 2; band_bit++) begin
            real deviation[States];
            real mean = 0.0;
            int  first = band_bit * States;
            for (int k = 0; k < States; k++) begin
                deviation[k] = wrap(applied_phase[first + k] - applied_phase[first] - StateStep * k);
                mean += deviation[k] / States;
            end
            for (int k = 0; k < States; k++) begin
                real error = wrap(deviation[k] - mean);
                if (magnitude(error - table_error[first + k]) > PhaseTolerance)
                    fail($sformatf("entry %0d step error from state 0 expected %+.2f deg, seen %+.3f deg",
                                   first + k, table_error[first + k], error));
            end
        end
    endtask

    // Design review cases
    function automatic logic [9:0] changed(input logic [9:0] entry);
        return ~entry;
    endfunction

    task automatic strobe_around_write(input int address);
        logic [9:0] update = changed(expected[address]);

        // a strobe while load is still high applies the old entry
        shift_bits({1'b0, 5'(address), update}, FrameBits);
        sel_band  = address[4];
        sel_state = address[3:0];
        #(Half / 2) raise_strobe();
        #(Half / 2) load = 1'b0;
        last_write = $realtime;
        sdi = 1'b0;
        #(Half / 2) strobe = 1'b0;
        check_outputs("strobe while load is high", address, expected[address]);
        expected[address] = update;

        // a strobe exactly one sclk period after the write applies the new one
        #(SclkPeriod - Half / 2) raise_strobe();
        #(Half) strobe = 1'b0;
        check_outputs("strobe one sclk period after the write", address, expected[address]);
    endtask

    task automatic short_frame(input int address);
        logic [14:0] word = {5'(address), changed(expected[address])};
        send_frame(16'(word >> 1), FrameBits - 1);
        check_table($sformatf("after a frame of 14 bits to entry %0d", address));
        send_frame(16'(word), FrameBits - 1);
        check_table($sformatf("after a frame of 14 bits without the address MSB to entry %0d", address));
    endtask

    task automatic long_frame(input int address);
        logic [14:0] word = {5'(address), changed(expected[address])};
        send_frame({word, 1'b1}, FrameBits + 1);
        check_table($sformatf("after a frame of 16 bits with a trailing bit to entry %0d", address));
        send_frame({1'b1, word}, FrameBits + 1);
        check_table($sformatf("after a frame of 16 bits with a leading bit to entry %0d", address));
    endtask

    task automatic write_and_check(input string context_name, input int address);
        expected[address] = changed(expected[address]);
        send_frame({1'b0, 5'(address), expected[address]}, FrameBits);
        apply(address);
        check_outputs(context_name, address, expected[address]);
        check_table({context_name, ", whole table"});
    endtask

    task automatic load_without_sclk();
        #(Half) load = 1'b1;
        #(SclkPeriod) load = 1'b0;
        last_write = $realtime;
        check_table("after a load pulse without sclk");
    endtask

    task automatic reset_in_frame(input int address);
        logic [14:0] word = {5'(address), changed(expected[address])};

        // an n260 entry drives band high, so the reset has something to clear
        apply(Entries - 1);
        shift_bits(16'(word >> 8), FrameBits - 8);
        #(Half / 2) rst_n = 1'b0;
        #1;
        check_outputs("reset in mid-frame", 0, '0);
        #(SclkPeriod) load = 1'b0;
        sdi = 1'b0;
        #(SclkPeriod) rst_n = 1'b1;
        check_outputs("after reset, before any strobe", 0, '0);
        for (int i = 0; i < Entries; i++) expected[i] = '0;
        check_table("after reset in mid-frame");
    endtask

    // Sequence
    initial begin
        string table_path;
        string load_path;

        if (!$value$plusargs("table=%s", table_path)) $fatal(1, "logic: no +table=FILE");
        if (!$value$plusargs("load=%s", load_path)) $fatal(1, "logic: no +load=FILE");
        read_table(table_path);
        read_load_file(load_path);

        for (int address = 0; address < Entries; address++) begin
            if (load_frames[address][14:10] != 5'(address))
                fail($sformatf("load file line %0d addresses entry %0d", address + 1, load_frames[address][14:10]));
            if (load_frames[address][9:0] != {table_code_a[address], table_code_b[address]})
                fail($sformatf("load file line %0d codes expected %0d %0d, seen %0d %0d", address + 1,
                               table_code_a[address], table_code_b[address], load_frames[address][9:5],
                               load_frames[address][4:0]));
            expected[address] = {table_code_a[address], table_code_b[address]};
        end

        // reset
        #(SclkPeriod) rst_n = 1'b0;
        #(SclkPeriod) rst_n = 1'b1;
        #(SclkPeriod);

        // every entry written, then applied
        for (int address = 0; address < Entries; address++)
            send_frame({1'b0, load_frames[address]}, FrameBits);
        for (int address = 0; address < Entries; address++) begin
            apply(address);
            check_outputs("table sweep", address, expected[address]);
            check_model(address);
            entries_checked++;
        end
        check_steps();

        strobe_around_write(5);
        strobe_around_write(27);
        short_frame(9);
        write_and_check("whole frame after the short ones", 9);
        long_frame(22);
        write_and_check("whole frame after the long ones", 22);
        load_without_sclk();
        write_and_check("whole frame after the load pulse", 30);
        reset_in_frame(12);
        write_and_check("whole frame after the reset", 12);

        $display("logic.failures = %0d", failures);
        $display("logic.entries_checked = %0d", entries_checked);
        $finish;
    end

endmodule
