// Reset test of beam_state from power-up, counting unknown output bits
`timescale 1ns / 1ps

module reset_test;

    localparam int OutputBits = 11;

    // every input powers up unknown
    logic       sclk;
    logic       rst_n;
    logic       sdi;
    logic       load;
    logic       strobe;
    logic [3:0] sel_state;
    logic       sel_band;
    wire  [4:0] code_a;
    wire  [4:0] code_b;
    wire        band;

    logic [OutputBits-1:0] unknown = '0;

    beam_state dut (
        .sclk, .rst_n, .sdi, .load, .strobe, .sel_state, .sel_band,
        .code_a, .code_b, .band
    );

    task automatic read_outputs(input string moment);
        logic [OutputBits-1:0] outputs = {band, code_a, code_b};
        string names[OutputBits];
        for (int i = 0; i < 5; i++) begin
            names[i]     = $sformatf("code_b[%0d]", i);
            names[i + 5] = $sformatf("code_a[%0d]", i);
        end
        names[10] = "band";

        for (int i = 0; i < OutputBits; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown[i] = 1'b1;
                $display("reset fail at %0.1f ns, %s: %s is %b", $realtime, moment, names[i], outputs[i]);
            end
    endtask

    initial begin
        #10 rst_n = 1'b0;
        #1 read_outputs("reset asserted, every input unknown");

        // Clocks go idle while reset is held. sdi and the selects stay unknown, which is
        // legal because no clock edge follows.
        #9 sclk = 1'b0;
        load   = 1'b0;
        strobe = 1'b0;
        #10 read_outputs("reset held, clocks idle");

        #10 rst_n = 1'b1;
        #1 read_outputs("just after release");
        #100 read_outputs("100 ns after release");

        $display("reset.unknown_bits = %0d", $countones(unknown));
        $display("reset.outputs_checked = %0d", OutputBits);
        $finish;
    end

endmodule
